"""Loop gain of the bias's regulation amplifier, by Tian's method.

The loop can't be broken from outside the bias, so this bench flattens the cell
from the netlist that signoff hands over (schematic or extracted), moves the
drains of the amplifier's output devices from vbp onto a net of their own, and
puts the probe between that net and vbp. Run as signoff's command bench:
python3 -m enkolo.bias_loop for the single core, --bank 64 for bank_bias with 64
OTAs and their local_bias on vbp, or --load 48.3p for bank_bias alone with that
capacitance from vbp to vdd.
"""

import argparse
import sys

import numpy as np

from . import loop, netlist
from .spice import BenchError, read_table, run_ngspice, signoff_environment
from .startup import bank_columns

NET = "vbp"
DRIVE_NET = "vbp_drive"
SPLIT_NAME = "bias_split"


def split_cell(text, cell):
    """A flat copy of cell with the regulation amplifier's outputs moved from vbp to vbp_drive.

    The outputs are the NMOS whose gate is tap_a and the PMOS whose gate is the
    amplifier's mirror node, each with a drain or source on vbp. The copy keeps
    the cell's ports, then vbp if it is inner, then vbp_drive.
    """
    devices, _ = netlist.flatten(text, cell)
    drivers = []
    for model, names in (("sg13_lv_nmos", ("xbank_bias_tap_a", "tap_a")),
                         ("sg13_lv_pmos", ("xbank_bias_mirror", "mirror"))):
        found = netlist.select(devices, model, netlist.inner_net(devices, *names), NET)
        if not found:
            raise BenchError(f"no {model} with its gate on {names[-1]} drives {NET}")
        drivers += found
    ports = netlist.ports(text, cell)
    if DRIVE_NET in ports:
        raise BenchError(f"{DRIVE_NET} is already a port of {cell}")
    extra = [DRIVE_NET] if NET in ports else [NET, DRIVE_NET]
    lines = [f".subckt {SPLIT_NAME} {' '.join(ports + extra)}"]
    lines += [device.line({NET: DRIVE_NET} if device in drivers else None) for device in devices]
    lines.append(f".ends {SPLIT_NAME}")
    return "\n".join(lines)


def split_core(text):
    """The single core split at vbp; its last two ports are vbp and vbp_drive."""
    if NET in netlist.ports(text, "core"):
        raise BenchError(f"{NET} is already a port of core")
    return split_cell(text, "core")


CORE = """Xcore vdd 0 vcm vdd vcm out out rst rst_b vbp {drive} {split}
Xadc out 0 cap_cmim w=25.7u l=25.7u
"""

BANK = """.include {netlist}
Xbias vdd 0 vbp vbpc vbn 0 {drive} {split}
{columns}
"""

ALONE = """Xbias vdd 0 vbp vbpc vbn 0 {drive} {split}
Cload vbp vdd {load}
"""

DECK = """regulation loop of the bias
.include {header}
{split_text}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
{circuit}
Vprobe {drive} vbp dc 0 ac 1
Iprobe 0 {drive} dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10 10g
let v_driver = v({drive})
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


def deck(netlist_path, header, vdd, vcm, bank=0, load=None):
    """The loop deck for the core, for bank_bias with bank columns, or for bank_bias with a load."""
    text = netlist_path.read_text()
    fields = {"drive": DRIVE_NET, "split": SPLIT_NAME}
    if bank:
        split = split_cell(text, "bank_bias")
        circuit = BANK.format(netlist=netlist_path, columns=bank_columns(bank), **fields)
    elif load:
        netlist.value(load)
        split = split_cell(text, "bank_bias")
        circuit = ALONE.format(load=load, **fields)
    else:
        split = split_core(text)
        circuit = CORE.format(**fields)
    return DECK.format(header=header, split_text=split, vdd=vdd, vcm=vcm, circuit=circuit, **fields)


def margin(folder):
    """Loop gain at the lowest frequency, crossover and phase margin from the two wrdata files."""
    frequency, voltages = read_table(folder / "bias_loop_v.txt")
    current_frequency, currents = read_table(folder / "bias_loop_i.txt")
    if frequency.shape != current_frequency.shape or np.any(frequency != current_frequency):
        raise BenchError("the two injections are on different grids")
    try:
        gain = loop.tian_loop_gain(voltages["v_driver"], voltages["v_load"], currents["i_load"])
    except KeyError as error:
        raise BenchError(f"a probe vector is missing ({error})") from None
    phase, crossover = loop.phase_margin(frequency, gain)
    return abs(gain[0]), crossover, phase


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enkolo.bias_loop")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--bank", type=int, default=0, metavar="COLUMNS",
                       help="bank_bias with that many OTAs and their local_bias")
    group.add_argument("--load", metavar="FARAD", help="bank_bias alone with this capacitance on vbp")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist_path, corner = signoff_environment("vdd", "vcm")
        if arguments.bank and arguments.bank < 1:
            raise BenchError("a bank needs at least one column")
        run_ngspice(folder, "bias_loop", deck(netlist_path, header, corner["vdd"], corner["vcm"],
                                              arguments.bank, arguments.load))
        dc_gain, crossover, phase = margin(folder)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # the sweep's lowest point, 10 Hz
    print(f"loop_gain_10hz_db = {20 * np.log10(dc_gain):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_deg = {phase:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
