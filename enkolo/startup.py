"""Bias start-up from a supply ramp, on the single core or on a bank of columns.

Run as signoff's command bench: python3 -m enkolo.startup for the core, whose deck
is benches/startup.spice, or python3 -m enkolo.startup --bank 64 for a bank of 64
OTAs with their own local_bias on one bank_bias (benches/bank_startup.spice). The
probes of the tail current and of MT1 are filled in from the devices that the
netlist connects to the tail and to vtrack, in a schematic or an extracted one.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import netlist
from .spice import BenchError, read_table, run_ngspice, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
CORE_TEMPLATE = ROOT / "benches" / "startup.spice"
BANK_TEMPLATE = ROOT / "benches" / "bank_startup.spice"
COLUMNS = ("xcolumn.xcore", "xreference.xcore")
READING = 5e-6    # after vdd crosses 1.08 V
SETTLED = 12e-6   # after the ramp ends


def tail_devices(devices, tail):
    found = netlist.select(devices, "sg13_lv_pmos", "vbpc", tail)
    if not found:
        raise BenchError("no tail cascode between vbpc and the tail")
    return found


def stack_device(devices, gate):
    found = netlist.select(devices, "sg13_lv_pmos", gate, "vtrack")
    if not found:
        raise BenchError("no MT1 between track_gate and vtrack")
    return found[0]


def current(devices, prefix):
    return " + ".join(f"abs({device.probe(prefix)})" for device in devices)


def probes(netlist_path):
    devices, _ = netlist.flatten(netlist_path.read_text(), "core")
    tail = tail_devices(devices, netlist.inner_net(devices, "xota_tail"))
    stack = stack_device(devices, netlist.inner_net(devices, "xlocal_bias_track_gate"))
    saved = [device.probe(prefix) for prefix in COLUMNS for device in tail]
    return {
        "@tail@": current(tail, COLUMNS[0]),
        "@tail_reference@": current(tail, COLUMNS[1]),
        "@stack_vdss@": stack.probe(COLUMNS[0], "vdss"),
        "@saves@": " ".join(saved + [stack.probe(COLUMNS[0], "vdss")]),
    }


def bank_columns(count):
    """Instance lines of count columns: local_bias, an OTA in reset and its ADC load."""
    lines = []
    for index in range(count):
        lines += [
            f"Xlocal_{index} vdd 0 vbn 0 vcm vdd rst_{index} rst_b_{index} vbp_out_{index} vtrack_{index} local_bias",
            f"Xota_{index} vdd 0 vcm out_{index} out_{index} rst_{index} rst_b_{index} vbp vbpc "
            f"vbp_out_{index} vtrack_{index} ota",
            f"Xadc_{index} out_{index} 0 cap_cmim w=25.7u l=25.7u",
        ]
    return "\n".join(lines)


def bank_probes(netlist_path, count):
    text = netlist_path.read_text()
    ota, _ = netlist.flatten(text, "ota")
    local, _ = netlist.flatten(text, "local_bias")
    tail = tail_devices(ota, netlist.inner_net(ota, "tail"))
    stack = stack_device(local, netlist.inner_net(local, "track_gate"))
    first, last = 0, count - 1
    prefixes = (f"xota_{first}", f"xota_{last}", "xreference")
    saved = [device.probe(prefix) for prefix in prefixes for device in tail]
    vdss = stack.probe(f"xlocal_{first}", "vdss")
    return {
        "@columns@": bank_columns(count),
        "@first@": str(first),
        "@last@": str(last),
        "@tail_first@": current(tail, prefixes[0]),
        "@tail_last@": current(tail, prefixes[1]),
        "@tail_reference@": current(tail, prefixes[2]),
        "@stack_vdss@": vdss,
        "@saves@": " ".join(saved + [vdss]),
    }


def reading_times(tramp, vdd):
    """When the bank is read and when it counts as settled, s."""
    return tramp * 1.08 / vdd + READING, tramp + SETTLED


def bank_errors(table, reading, settled):
    """Errors of the first and last column in percent, from the deck's wrdata table.

    Each column's tail current and vtrack at the reading against their settled
    values, and the settled values against the forced-start reference. A column
    that never starts reads its dead state at both times, which the reference
    catches. bias_error_pct is the worst of them.
    """
    time, vectors = read_table(table)
    if time[0] > reading or time[-1] < settled:
        raise BenchError(f"{table}: the run does not cover {reading:.3g} to {settled:.3g} s")
    try:
        def at(name, when):
            return float(np.interp(when, time, vectors[name]))

        figures = {}
        for quantity in ("tail", "vtrack"):
            forced = at(f"{quantity}_reference", settled)
            for column in ("first", "last"):
                final = at(f"{quantity}_{column}", settled)
                if final <= 0 or forced <= 0:
                    raise BenchError(f"{table}: {quantity} of the {column} column or the reference is not positive")
                figures[f"{column}_{quantity}_error_pct"] = abs(at(f"{quantity}_{column}", reading) / final - 1) * 100
                figures[f"{column}_{quantity}_mismatch_pct"] = abs(final / forced - 1) * 100
        figures["tail_settled_ua"] = at("tail_first", settled) * 1e6
        figures["stack_margin_v"] = at("stack_margin", settled)
    except KeyError as error:
        raise BenchError(f"{table}: vector {error} is missing") from None
    figures["bias_error_pct"] = max(value for name, value in figures.items() if name.endswith("_pct"))
    return figures


def deck(netlist_path, header, tramp, bank=0, vdd=None):
    """The start-up deck for the core, or for a bank of that many columns."""
    if bank:
        if bank < 2:
            raise BenchError("a bank needs at least two columns")
        template, fields = BANK_TEMPLATE, bank_probes(netlist_path, bank)
        fields["@settled@"] = f"{reading_times(netlist.value(tramp), float(vdd))[1]:.6g}"
    else:
        template, fields = CORE_TEMPLATE, probes(netlist_path)
    deck_text = template.read_text()
    fields.update({"@header@": str(header), "@netlist@": str(netlist_path), "@root@": str(ROOT), "@tramp@": tramp})
    for field, value in fields.items():
        deck_text = deck_text.replace(field, value)
    if "@" in deck_text.replace("@n.", ""):
        raise BenchError(f"{template.name} has a field that was not filled in")
    return deck_text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enkolo.startup")
    parser.add_argument("--bank", type=int, default=0, metavar="COLUMNS",
                        help="OTAs with their own local_bias on one bank_bias")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist_path, corner = signoff_environment("tramp", "vdd")
        if not arguments.bank:
            print(run_ngspice(folder, "startup", deck(netlist_path, header, corner["tramp"])))
            return 0
        run_ngspice(folder, "bank_startup", deck(netlist_path, header, corner["tramp"], arguments.bank, corner["vdd"]))
        reading, settled = reading_times(netlist.value(corner["tramp"]), float(corner["vdd"]))
        figures = bank_errors(folder / "bank_startup_wave.txt", reading, settled)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
