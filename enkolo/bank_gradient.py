"""Dark output and local currents along the 64-column bank.

Run as signoff's command bench: python3 -m enkolo.bank_gradient. It fills in
benches/bank_gradient.spice, which enkolo/bank_netlist.py writes, with the
devices of XM35 in local_bias, found by their nets in the schematic or the
extracted netlist, and prints each probed column's figures and their spreads.
"""

import sys
from pathlib import Path

from . import netlist
from .bank_figures import relative_spread_pct, spread
from .bank_netlist import TAPS
from .spice import BenchError, read_figures, run_ngspice, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "bank_gradient.spice"
COLUMN = ROOT / "cells" / "column.spice"


def feed_devices(devices):
    """XM35: the NMOS on the gate line vbn between vbp_out and the return vsn."""
    found = [device for device in netlist.select(devices, "sg13_lv_nmos", "vbn", "vsn")
             if device.touches("vbp_out")]
    if not found:
        raise BenchError("no NMOS on vbn between vbp_out and vsn in local_bias")
    return found


def column_without_includes():
    """cells/column.spice without its .include lines, since the leaves come from signoff's netlist."""
    lines = [line for line in COLUMN.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def deck(netlist_path, header, column_path):
    devices, _ = netlist.flatten(netlist_path.read_text(), "local_bias")
    feed = feed_devices(devices)
    fields = {"@header@": str(header), "@netlist@": str(netlist_path), "@column@": str(column_path),
              "@root@": str(ROOT)}
    for k in TAPS:
        probes = [device.probe(f"xbank.xcolumn{k}.xlocal_bias") for device in feed]
        fields[f"@local_{k}@"] = " + ".join(f"abs({probe})" for probe in probes)
        fields[f"@saves_{k}@"] = " ".join(probes)
    text = TEMPLATE.read_text()
    for field, value in fields.items():
        text = text.replace(field, value)
    if "@" in text.replace("@n.", ""):
        raise BenchError(f"{TEMPLATE.name} has a field that was not filled in")
    return text


def figures(log):
    """Each probed column's local current, vtrack and dark output, and their spreads."""
    names = [f"{kind}_{k}_{unit}" for k in TAPS for kind, unit in (("local", "ua"), ("vtrack", "v"), ("dark", "mv"))]
    found = read_figures(log, names)
    found["local_current_spread_pct"] = relative_spread_pct([found[f"local_{k}_ua"] for k in TAPS])
    found["vtrack_spread_mv"] = spread([found[f"vtrack_{k}_v"] for k in TAPS]) * 1e3
    found["dark_spread_mv"] = spread([found[f"dark_{k}_mv"] for k in TAPS])
    return found


def main():
    try:
        folder, header, netlist_path, _ = signoff_environment()
        column_path = folder / "column.spice"
        column_path.write_text(column_without_includes())
        run_ngspice(folder, "bank_gradient", deck(netlist_path, header, column_path))
        results = figures(folder / "bank_gradient.log")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
