"""Loop gain of the bias block's regulation amplifier, by Tian's method.

The loop can't be broken from outside the cell, so this bench copies the bias
subcircuit from the netlist that signoff hands over, moves the drains of the
amplifier's output devices onto a net of their own, and puts the probe between
that net and vbp. Run as signoff's command bench: python3 -m enkolo.bias_loop.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop
from .spice import BenchError, read_table

SUBCIRCUIT = "bias"
NET = "vbp"
DRIVERS = ("xm8", "xm10")
SPLIT_NAME = "bias_split"
DRIVE_NET = "vbp_drive"


def split_subcircuit(netlist, subcircuit=SUBCIRCUIT, net=NET, drivers=DRIVERS,
                     new_name=SPLIT_NAME, drive_net=DRIVE_NET):
    """Copy of one subcircuit with the drivers' drains moved from net to drive_net.

    The copy is named new_name and has drive_net as its last port.
    """
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{subcircuit}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"subcircuit {subcircuit} not in the netlist")
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"subcircuit {subcircuit} has no .ends")

    header = lines[start].split()
    if net not in [port.lower() for port in header[2:]]:
        raise BenchError(f"{net} is not a port of {subcircuit}")
    body = [f".subckt {new_name} {' '.join(header[2:])} {drive_net}"]
    moved = set()
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0].lower() in drivers:
            if len(tokens) < 3 or tokens[1].lower() != net:
                raise BenchError(f"{tokens[0]} does not drive {net} with its drain")
            tokens[1] = drive_net
            moved.add(tokens[0].lower())
            line = " ".join(tokens)
        body.append(line)
    missing = set(drivers) - moved
    if missing:
        raise BenchError(f"drivers not found in {subcircuit}: {', '.join(sorted(missing))}")
    body.append(f".ends {new_name}")
    return "\n".join(body)


DECK = """regulation loop of the bias
.include {header}
.include {netlist}
{split}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xbias vdd 0 vbp vbpc vtrack {drive_net} {split_name}
Vprobe {drive_net} vbp dc 0 ac 1
Iprobe 0 {drive_net} dc 0 ac 0
Xota vdd 0 vcm out out vdd 0 vbp vbpc vtrack ota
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
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcm = float(os.environ["SIGNOFF_VCM"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        split = split_subcircuit(netlist.read_text())
        deck = folder / "bias_loop.spice"
        deck.write_text(DECK.format(header=header, netlist=netlist, split=split, vdd=vdd, vcm=vcm,
                                    drive_net=DRIVE_NET, split_name=SPLIT_NAME))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "bias_loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
            raise BenchError("ngspice failed; see bias_loop.log")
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
