"""Bias start-up from a supply ramp, on the schematic or the extracted core.

Run as signoff's command bench: python3 -m enkolo.startup. benches/startup.spice
is the deck, with the probes of the tail current and of MT1 filled in from the
devices that the netlist connects to the tail and to vtrack.
"""

import sys
from pathlib import Path

from . import netlist
from .spice import BenchError, run_ngspice, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "startup.spice"
COLUMNS = ("xcolumn.xcore", "xreference.xcore")


def probes(netlist_path):
    devices, _ = netlist.flatten(netlist_path.read_text(), "core")
    tail = netlist.select(devices, "sg13_lv_pmos", "vbpc", netlist.inner_net(devices, "xota_tail"))
    if not tail:
        raise BenchError("no tail cascode between vbpc and the tail")
    stack = netlist.select(devices, "sg13_lv_pmos", netlist.inner_net(devices, "xlocal_bias_track_gate"), "vtrack")
    if not stack:
        raise BenchError("no MT1 between track_gate and vtrack")

    currents = [" + ".join(f"abs({device.probe(prefix)})" for device in tail) for prefix in COLUMNS]
    saved = [device.probe(prefix) for prefix in COLUMNS for device in tail]
    return {
        "@tail@": currents[0],
        "@tail_reference@": currents[1],
        "@stack_vdss@": stack[0].probe(COLUMNS[0], "vdss"),
        "@saves@": " ".join(saved + [stack[0].probe(COLUMNS[0], "vdss")]),
    }


def deck(netlist_path, header, tramp):
    text = TEMPLATE.read_text()
    fields = probes(netlist_path)
    fields.update({"@header@": str(header), "@netlist@": str(netlist_path), "@root@": str(ROOT), "@tramp@": tramp})
    for field, value in fields.items():
        text = text.replace(field, value)
    if "@" in text.replace("@n.", ""):
        raise BenchError(f"{TEMPLATE.name} has a field that was not filled in")
    return text


def main():
    try:
        folder, header, netlist_path, corner = signoff_environment("tramp")
        log = run_ngspice(folder, "startup", deck(netlist_path, header, corner["tramp"]))
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
