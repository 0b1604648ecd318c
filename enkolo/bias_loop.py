"""Loop gain of the bias block's regulation amplifier, by Tian's method.

The loop can't be broken from outside the core, so this bench flattens the core
from the netlist that signoff hands over (schematic or extracted), moves the
drains of the amplifier's output devices from vbp onto a net of their own, and
puts the probe between that net and vbp. Run as signoff's command bench:
python3 -m enkolo.bias_loop.
"""

import sys

import numpy as np

from . import loop, netlist
from .spice import BenchError, read_table, run_ngspice, signoff_environment

NET = "vbp"
DRIVE_NET = "vbp_drive"
SPLIT_NAME = "core_split"


def split_core(text):
    """A flat copy of core with the regulation amplifier's outputs moved from vbp to vbp_drive.

    The outputs are the NMOS whose gate is tap_a and the PMOS whose gate is the
    amplifier's mirror node, each with a drain or source on vbp. The copy has vbp
    and vbp_drive as its last two ports.
    """
    devices, _ = netlist.flatten(text, "core")
    drivers = []
    for model, gate in (("sg13_lv_nmos", "xbank_bias_tap_a"), ("sg13_lv_pmos", "xbank_bias_mirror")):
        found = netlist.select(devices, model, netlist.inner_net(devices, gate), NET)
        if not found:
            raise BenchError(f"no {model} with its gate on {gate} drives {NET}")
        drivers += found
    ports = netlist.ports(text, "core")
    if NET in ports or DRIVE_NET in ports:
        raise BenchError(f"{NET} or {DRIVE_NET} is already a port of core")
    lines = [f".subckt {SPLIT_NAME} {' '.join(ports)} {NET} {DRIVE_NET}"]
    lines += [device.line({NET: DRIVE_NET} if device in drivers else None) for device in devices]
    lines.append(f".ends {SPLIT_NAME}")
    return "\n".join(lines)


DECK = """regulation loop of the bias
.include {header}
{split}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xcore vdd 0 vcm vdd vcm out out rst rst_b vbp {drive_net} {split_name}
Vprobe {drive_net} vbp dc 0 ac 1
Iprobe 0 {drive_net} dc 0 ac 0
Xadc out 0 cap_cmim w=25.7u l=25.7u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10 10g
let v_driver = v({drive_net})
let v_load = v(vbp)
wrdata bias_loop_v.txt v_driver v_load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
let i_load = i(vprobe)
wrdata bias_loop_i.txt i_load
.endc
.end
"""


def main():
    try:
        folder, header, netlist_path, corner = signoff_environment("vdd", "vcm")
        split = split_core(netlist_path.read_text())
        run_ngspice(folder, "bias_loop", DECK.format(header=header, split=split, vdd=corner["vdd"],
                                                      vcm=corner["vcm"], drive_net=DRIVE_NET,
                                                      split_name=SPLIT_NAME))
        frequency, voltages = read_table(folder / "bias_loop_v.txt")
        current_frequency, currents = read_table(folder / "bias_loop_i.txt")
        if frequency.shape != current_frequency.shape or np.any(frequency != current_frequency):
            raise BenchError("the two injections are on different grids")
        gain = loop.tian_loop_gain(voltages["v_driver"], voltages["v_load"], currents["i_load"])
        margin, crossover = loop.phase_margin(frequency, gain)
    except (BenchError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dc_loop_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
