"""Current density of the tracking replica MT2 against the driver M6.

Run as signoff's command bench: python3 -m enkolo.replica. The OTA is held in
amplify by a DC loop with its output at 0.3, 0.6 and 0.9 V, and each figure is
I(M6) / I(MT2) over W(M6) / W(MT2), so 1 means equal density.
"""

import sys

from . import netlist
from .spice import BenchError, read_figures, run_ngspice, signoff_environment

PREFIX = "xcore"
LEVELS = {"030": 0.0, "060": 0.3, "090": 0.6}

DECK = """replica density against the driver
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xcore vdd 0 vcm 0 vcm inn out rst rst_b core
Vshift out inn dc 0

.control
set num_threads=1
{levels}
.endc
.end
"""

LEVEL = """alter vshift dc = {shift}
op
let driver = {driver}
let replica = {replica}
let ratio_{name} = driver / replica / {widths}
let n1_mt2_{name}_mv = (v({n1}) - v({mt2})) * 1e3
let output_{name}_v = v(out)
echo output_{name}_v = $&output_{name}_v
echo ratio_{name} = $&ratio_{name}
echo n1_mt2_{name}_mv = $&n1_mt2_{name}_mv
"""


def current_sum(devices):
    return " + ".join(f"abs({device.probe(PREFIX)})" for device in devices)


def lower_devices(devices, gate):
    """The grounded devices of a self-cascode whose gate is on gate."""
    found = netlist.select(devices, "sg13_lv_nmos", gate, "vss")
    if not found:
        raise BenchError(f"no NMOS with its gate on {gate} and a terminal on vss")
    return found


def deck(netlist_path, header, vdd, vcm):
    devices, nodes = netlist.flatten(netlist_path.read_text(), "core")
    n1 = netlist.inner_net(devices, "xota_n1")
    mt2 = netlist.inner_net(devices, "xlocal_bias_mt2")
    driver = lower_devices(devices, n1)
    replica = lower_devices(devices, mt2)
    widths = sum(device.width for device in driver) / sum(device.width for device in replica)
    levels = "".join(
        LEVEL.format(name=name, shift=shift, driver=current_sum(driver), replica=current_sum(replica),
                     widths=f"{widths:.6g}", n1=f"{PREFIX}.{nodes.get(n1, n1)}",
                     mt2=f"{PREFIX}.{nodes.get(mt2, mt2)}")
        for name, shift in LEVELS.items())
    return DECK.format(header=header, netlist=netlist_path, vdd=vdd, vcm=vcm, levels=levels)


def main():
    try:
        folder, header, netlist_path, corner = signoff_environment("vdd", "vcm")
        run_ngspice(folder, "replica", deck(netlist_path, header, corner["vdd"], corner["vcm"]))
        names = [pattern.format(name) for name in LEVELS
                 for pattern in ("ratio_{}", "n1_mt2_{}_mv", "output_{}_v")]
        figures = read_figures(folder / "replica.log", names)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in LEVELS:
        print(f"output_{name}_v = {figures[f'output_{name}_v']:.4f}")
        print(f"n1_mt2_{name}_mv = {figures[f'n1_mt2_{name}_mv']:.2f}")
        print(f"replica_error_{name}_pct = {(figures[f'ratio_{name}'] - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
