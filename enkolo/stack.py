"""Tracking-stack margin of one local_bias, fed by a bank_bias.

Run as signoff's command bench: python3 -m enkolo.stack. MT1 is found by its
nets in the schematic or the extracted local_bias, and the margin is what MT1
has across it beyond its saturation voltage, vdd - vtrack - vdss.
"""

import sys
from pathlib import Path

from . import netlist
from .spice import BenchError, read_figures, run_ngspice, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "xlocal_bias"

DECK = """tracking-stack margin of local_bias
.include {header}
.include {netlist}
.include {root}/cells/bank_bias.spice

Vdd vdd 0 PWL(0 0 1u {vdd})
Vcm vcm 0 {vcm}
Vrst rst_in 0 0
Xbank_bias vdd 0 vbp vbpc vbn 0 bank_bias
Xlocal_bias vdd 0 vbn 0 vcm rst_in rst rst_b vbp_out vtrack local_bias

.control
set num_threads=1
save v(vdd) v(vtrack) {vdss}
tran 0.1u 101u 0 0.1u
let margin = v(vdd) - v(vtrack) - {vdss}
meas tran stack_margin_v find margin at=100u
meas tran vtrack_v find v(vtrack) at=100u
.endc
.end
"""


def deck(netlist_path, header, vdd, vcm):
    devices, _ = netlist.flatten(netlist_path.read_text(), "local_bias")
    stack = netlist.select(devices, "sg13_lv_pmos", "track_gate", "vtrack")
    if not stack:
        raise BenchError("no MT1 between track_gate and vtrack")
    vdss = stack[0].probe(PREFIX, "vdss")
    return DECK.format(header=header, netlist=netlist_path, root=ROOT, vdd=vdd, vcm=vcm, vdss=vdss)


def main():
    try:
        folder, header, netlist_path, corner = signoff_environment("vdd", "vcm")
        run_ngspice(folder, "stack", deck(netlist_path, header, corner["vdd"], corner["vcm"]))
        figures = read_figures(folder / "stack.log", ["stack_margin_v", "vtrack_v"])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vtrack_v = {figures['vtrack_v']:.4f}")
    print(f"stack_margin_mv = {figures['stack_margin_v'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
