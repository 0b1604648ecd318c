"""The column's model fitted at one corner and set against the column's own settling run.

Run as signoff's command bench: python3 -m enkolo.model_bench. It runs
benches/model.spice (operating points, open-loop AC with the column's loads at
0.3, 0.6 and 0.9 V out, and a large step with M6 cut off) and
benches/settling.spice on the core that signoff hands over, fits the model and
prints both settling errors. With --track-forced the Rz devices' gates are
held at a given voltage instead of vtrack, for the tracking sweep.
"""

import argparse
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import fit, loop, netlist, post
from .model import Column, agreement, readout_noise, settling_error, settling_time
from .spice import BenchError, read_figures, read_table, run_ngspice, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model.spice"
STEP = ROOT / "benches" / "model_step.spice"
STAGE = ROOT / "benches" / "model_stage.spice"
HOLD = ROOT / "benches" / "model_hold.spice"
PROBE_CELL = "core_probe"
SETTLING = ROOT / "benches" / "settling.spice"
LOOP = ROOT / "benches" / "loop.spice"
PREFIX = "xcore"
LEVELS = {"030": 0.0, "060": 0.3, "090": 0.6}
FINAL_LEVEL = "090"
AMPLIFY = 1e-6          # rst falls in the settling deck
READ_TIMES = {"250ns": 1.25e-6, "500ns": 1.5e-6}
FINAL = 4e-6
BAND = 0.6e-3
FORCED_NET = "vtrack_forced"
FORCED_CELL = "core_forced"

LEVEL = """
* OUTPUT AT {volts}
alter vshift dc = {shift}
op
let output_{name}_v = v(out)
let n1_{name}_v = v({n1})
let offset_{name}_v = v(inn) - v(inp)
let inn_{name}_v = v(inn)
let vtrack_{name}_v = v({vtrack})
let inp_{name}_v = v(inp)
let driver_{name}_a = {driver}
let tail_{name}_a = {tail}
let leak_inn_{name}_a = i(vsense_inn_network) - i(vsense_inn)
let leak_inp_{name}_a = i(vsense_inp) - i(vsense_inp_core)
echo output_{name}_v = $&output_{name}_v
echo n1_{name}_v = $&n1_{name}_v
echo offset_{name}_v = $&offset_{name}_v
echo inn_{name}_v = $&inn_{name}_v
echo vtrack_{name}_v = $&vtrack_{name}_v
echo inp_{name}_v = $&inp_{name}_v
echo driver_{name}_a = $&driver_{name}_a
echo tail_{name}_a = $&tail_{name}_a
echo leak_inn_{name}_a = $&leak_inn_{name}_a
echo leak_inp_{name}_a = $&leak_inp_{name}_a
alter vdrive_inn acmag = 1
ac dec 20 1k 10g
let v_n1 = v({n1})
let v_out = v(out)
let v_inn = v(inn)
let v_pix = v(pix)
let i_pix = i(vsense_pix)
let i_network = i(vsense_out)
let i_adc = i(vsense_adc)
let i_inn = i(vsense_inn)
wrdata model_drive_{name}.txt v_n1 v_out v_inn v_pix i_pix i_network i_adc i_inn
alter vdrive_inn acmag = 0
alter iinject acmag = 1
ac dec 20 1k 10g
let v_n1 = v({n1})
let v_out = v(out)
let i_network = i(vsense_out)
wrdata model_inject_{name}.txt v_n1 v_out i_network
alter iinject acmag = 0
alter vdrive_inp acmag = 1
ac dec 20 1k 10g
let v_inp = v(inp)
let i_network = i(vsense_inp)
let i_core = i(vsense_inp_core)
wrdata model_inp_{name}.txt v_inp i_network i_core
alter vdrive_inp acmag = 0
"""

MILLER = """
* MILLER CAPACITOR ALONE
Vmiller miller 0 dc 0 ac 1
Xmiller miller 0 cap_cmim {params}
"""


# DECKS

def find_core(text):
    devices, nodes = netlist.flatten(text, "core")
    n1 = netlist.inner_net(devices, "xota_n1")
    vtrack = netlist.inner_net(devices, "vtrack")
    resistors = [d for d in devices if d.model == "sg13_lv_nmos" and d.nets["gate"] == vtrack and d.touches(n1)]
    if not resistors:
        raise BenchError("no Rz device between n1 and the Miller capacitors")
    far = {d.nets["source"] if d.nets["drain"] == n1 else d.nets["drain"] for d in resistors}
    miller = [d for d in devices if d.model == "cap_cmim" and "out" in d.nodes and set(d.nodes) & far]
    if not miller:
        raise BenchError("no Miller capacitor between an Rz device and out")
    miller_node = (set(miller[0].nodes) & far).pop()
    amplify_rz = [d for d in resistors if d.touches(miller_node)]
    driver = netlist.select(devices, "sg13_lv_pmos", netlist.inner_net(devices, "vbp_out"), "out")
    tail = netlist.select(devices, "sg13_lv_pmos", "vbpc", netlist.inner_net(devices, "xota_tail"))
    pull = [d for d in netlist.select(devices, "sg13_lv_nmos", n1, "out") if d.nets["gate"] == n1]
    if not driver or not tail or not pull:
        raise BenchError("no output-stage PMOS on out or no tail cascode")
    return {"devices": devices, "nodes": nodes, "n1": n1, "vtrack": vtrack, "resistors": resistors, "amplify_rz": amplify_rz, "miller": miller,
            "driver": driver, "tail": tail, "pull": pull}


def forced_core(text, found):
    """A flat copy of core whose Rz devices take their gate from a new last port."""
    ports = netlist.ports(text, "core")
    lines = [f".subckt {FORCED_CELL} {' '.join(ports)} {FORCED_NET}"]
    lines += [d.line({d.nets["gate"]: FORCED_NET} if d in found["resistors"] else None) for d in found["devices"]]
    lines.append(f".ends {FORCED_CELL}")
    return "\n".join(lines)


def probe_core(text, found, forced=None):
    """A flat copy of core with n1 as a new last port (and the forced Rz gates, if any)."""
    ports = netlist.ports(text, "core")
    extra = f" {FORCED_NET}" if forced is not None else ""
    lines = [f".subckt {PROBE_CELL} {' '.join(ports)} probe_n1{extra}"]
    for d in found["devices"]:
        renamed = {found["n1"]: "probe_n1"}
        if forced is not None and d in found["resistors"]:
            renamed[d.nets["gate"]] = FORCED_NET
        lines.append(d.line(renamed))
    lines.append(f".ends {PROBE_CELL}")
    return "\n".join(lines)


def stage_deck(netlist_path, header, found, operating, forced=None):
    text = STAGE.read_text()
    if forced is not None:
        text = text.replace("rst rst_b n1 @cell@", f"rst rst_b n1 {FORCED_NET} @cell@\nVforced {FORCED_NET} 0 dc {forced[1]}")
    inp = operating["inp"]
    fields = {"@header@": str(header), "@netlist@": str(netlist_path), "@probe@": probe_core(netlist_path.read_text(), found, forced),
              "@cell@": PROBE_CELL, "@inp@": f"{inp:.9g}", "@n1@": f"{operating['n1']:.9g}",
              "@low@": f"{inp - 0.2:.6g}", "@high@": f"{inp + 0.2:.6g}",
              "@vtrack@": f"{forced[1] if forced is not None else operating['vtrack']}",
              "@n1_top@": f"{operating['n1'] + 0.1:.4g}",
              "@rz_copy@": "\n".join(f"Xrz_copy{k} rz_drain rz_gate rz_source 0 sg13_lv_nmos {' '.join(d.params)}"
                                     for k, d in enumerate(found["amplify_rz"]))}
    for field, value in fields.items():
        text = text.replace(field, value)
    if "@" in text.replace("@n.", ""):
        raise BenchError(f"{STAGE.name} has a field that was not filled in")
    return text


def hold_deck(netlist_path, header, operating, forced=None):
    return fill(HOLD, header, netlist_path, forced, {
        "@out@": f"{operating['output']:.9g}", "@inn@": f"{operating['inn']:.9g}",
        "@inp@": f"{operating['inp']:.9g}"})


def stage_slope(stage_curve):
    """The first stage's transconductance where its current crosses zero."""
    inputs, currents = stage_curve
    zero = float(np.interp(0.0, currents, inputs))
    return float(np.interp(zero, inputs, np.gradient(currents, inputs)))


def stage_figures(folder, inp):
    """The first stage's current against inn - inp, and its sinking share against V(n1)."""
    swept, vectors = read_table(folder / "model_stage_input.txt")
    held, floor = read_table(folder / "model_stage_floor.txt")
    current, sink = vectors["stage"], floor["stage"]
    if current[0] >= 0 or current[-1] <= 0 or np.any(np.diff(current) < 0):
        raise BenchError("the first stage's current does not rise through zero with inn")
    if sink[-1] >= 0:
        raise BenchError("the first stage does not sink from n1 with inn low")
    source, rz = read_table(folder / "model_stage_rz.txt")
    if np.any(rz["resistance"] <= 0):
        raise BenchError("the Rz copy does not conduct")
    return (swept - inp, current), (held, np.clip(sink / sink[-1], 0.0, 1.0)), (source, rz["resistance"])


def blocks_deck(netlist_path, header, found, forced=None):
    n1 = f"{PREFIX}.{found['nodes'].get(found['n1'], found['n1'])}"
    vtrack = FORCED_NET if forced is not None else f"{PREFIX}.{found['nodes'].get(found['vtrack'], found['vtrack'])}"
    levels = "".join(LEVEL.format(name=name, shift=shift, volts=f"{0.3 + shift:.2f}", n1=n1, vtrack=vtrack,
                                  driver=total(found["driver"]), tail=total(found["tail"]))
                     for name, shift in LEVELS.items())
    miller = [p for p in found["miller"][0].params if p.split("=")[0] in ("w", "l")]
    text = fill(BLOCKS, header, netlist_path, forced, {"@levels@": levels + MILLER_RUN + NOISE_RUN, "@n1@": n1},
                core="Xcore vdd 0 vcm rst_in inp_core inn_core out rst rst_b core")
    return text.replace(".control", MILLER.format(params=" ".join(miller)) + "\n.control", 1)


def total(devices):
    return " + ".join(f"abs({d.probe(PREFIX)})" for d in devices)


def fill(template, header, netlist_path, forced, fields, core="Xcore vdd 0 vcm rst_in inp inn out rst rst_b core"):
    """A block deck from its template, on the core as handed over or with the Rz gates held."""
    text = template.read_text()
    if forced is not None:
        if core not in text:
            raise BenchError(f"{template.name} has no line {core}")
        text = text.replace(core, f"{core[:-len('core')]}{FORCED_NET} {FORCED_CELL}\n"
                                  f"Vforced {FORCED_NET} 0 dc {forced[1]}")
        text = text.replace("@netlist@", "@netlist@\n" + forced[0])
    fields = {"@header@": str(header), "@netlist@": str(netlist_path), "@root@": str(ROOT), **fields}
    for field, value in fields.items():
        text = text.replace(field, value)
    if "@" in text.replace("@n.", ""):
        raise BenchError(f"{template.name} has a field that was not filled in")
    return text


def step_deck(netlist_path, header, found, operating, forced=None):
    n1 = f"{PREFIX}.{found['nodes'].get(found['n1'], found['n1'])}"
    return fill(STEP, header, netlist_path, forced, {
        "@n1@": n1, "@inn@": f"{operating['inn']:.9g}", "@inp@": f"{operating['inp']:.9g}",
        "@pull@": total(found["pull"]), "@pull_saves@": " ".join(d.probe(PREFIX) for d in found["pull"])})


NOISE_RUN = """
* NOISE IN AMPLIFY, OUTPUT AT 0.90 V
alter vshift dc = 0.6
op
let noise_temp_c = v(temperature)
echo noise_temp_c = $&noise_temp_c
alter vdrive_inn acmag = 1
noise v(out) vdrive_inn dec 20 1k 1g
setplot previous
wrdata model_noise.txt inoise_spectrum
"""

MILLER_RUN = """
* MILLER CAPACITOR
ac dec 20 1k 10g
let i_miller = i(vmiller)
let v_miller = v(miller)
wrdata model_miller.txt v_miller i_miller
"""


def column_deck(deck, header, netlist_path, found, forced=None):
    """One of the column's own decks on this core, with its includes made absolute."""
    n1 = f"{PREFIX}.{found['nodes'].get(found['n1'], found['n1'])}"
    title, body = deck.read_text().split("\n", 1)
    for include, path in ((".include ../cells/column.spice", ROOT / "cells" / "column.spice"),
                          (".include pixel.spice", ROOT / "benches" / "pixel.spice")):
        if include not in body:
            raise BenchError(f"{deck.name} no longer has the line {include}")
        body = body.replace(include, f".include {path}")
    body = body.replace("xcore.xota.n1", n1)
    head = f".include {header}\n.include {netlist_path}\n"
    if forced is not None:
        cores = re.findall(r"^(Xcore .* )core$", body, re.MULTILINE)
        if len(cores) != 1:
            raise BenchError(f"{deck.name} has no single Xcore line")
        body = body.replace(f"{cores[0]}core", f"{cores[0]}{FORCED_NET} {FORCED_CELL}\n"
                                                f"Vforced {FORCED_NET} 0 dc {forced[1]}")
        head += forced[0] + "\n"
    return f"{title}\n{head}{body}"


def loop_deck(header, netlist_path, found, forced=None):
    """The loop deck, also writing out inn and inp in amplify."""
    text = column_deck(LOOP, header, netlist_path, found, forced)
    runs = ".include loop_runs.inc"
    if runs not in text:
        raise BenchError(f"{LOOP.name} no longer has the line {runs}")
    text = text.replace(runs, (LOOP.parent / "loop_runs.inc").read_text())
    for name in LEVELS:
        line = f"wrdata loop_amplify_{name}_v.txt v_driver v_load"
        if line not in text:
            raise BenchError(f"{LOOP.name} no longer has the line {line}")
        text = text.replace(line, f"let v_inn = v(inn)\nlet v_inp = v(inp)\n{line} v_inn v_inp")
    return text


def settling_deck(header, netlist_path, found, forced=None):
    """The settling deck, also writing out the output and the column line."""
    text = column_deck(SETTLING, header, netlist_path, found, forced)
    n1 = f"{PREFIX}.{found['nodes'].get(found['n1'], found['n1'])}"
    vtrack = f"{PREFIX}.{found['nodes'].get(found['vtrack'], found['vtrack'])}"
    currents = " ".join(d.probe(PREFIX) for d in found["pull"] + found["driver"])
    text = text.replace("save v(out)", f"save v(out) v(pix) {currents}", 1)
    marker = "meas tran final find v(out) at=4u"
    if marker not in text:
        raise BenchError(f"{SETTLING.name} no longer has the line {marker}")
    written = (f"let pull = {total(found['pull'])}\nlet driver = {total(found['driver'])}\n"
               f"set wr_singlescale\nset wr_vecnames\nwrdata model_settling.txt v(out) v(pix) v({n1}) pull driver v({vtrack})")
    return text.replace(marker, f"{written}\n{marker}", 1)


# FITS

OPERATING = {"output": "v", "n1": "v", "offset": "v", "inn": "v", "inp": "v", "vtrack": "v", "driver": "a", "tail": "a",
             "leak_inn": "a", "leak_inp": "a"}


def level_figures(folder, name):
    names = {quantity: f"{quantity}_{name}_{unit}" for quantity, unit in OPERATING.items()}
    figures = read_figures(folder / "model_blocks.log", list(names.values()))
    return {quantity: figures[printed] for quantity, printed in names.items()}


def fit_level(folder, name, miller_cap, gm1=None):
    frequency, drive = read_table(folder / f"model_drive_{name}.txt")
    inject_frequency, inject = read_table(folder / f"model_inject_{name}.txt")
    inp_frequency, inp = read_table(folder / f"model_inp_{name}.txt")
    loop_frequency, loop_gain = post.loop_gain(folder, f"amplify_{name}")
    _, voltages = read_table(folder / f"loop_amplify_{name}_v.txt")
    for other in (inject_frequency, inp_frequency, loop_frequency):
        if other.shape != frequency.shape or np.any(other != frequency):
            raise BenchError(f"level {name}: the AC runs are on different grids")
    coupling = fit.coupling(frequency, voltages["v_inp"], voltages["v_inn"])

    # capacitances from the currents into each port
    cs = fit.capacitance(frequency, drive["i_pix"], drive["v_pix"] - drive["v_inn"])
    network_out = fit.capacitance(frequency, inject["i_network"], inject["v_out"], at=1e8)
    # Cf from where the output moves little against inn, so Cf is no small difference of large terms
    k = int(np.argmin(np.abs(np.log(frequency / 1e8))))
    omega = 2 * np.pi * frequency[k]
    cf = float(np.real((1j * omega * network_out * drive["v_out"][k] - drive["i_network"][k])
                       / (1j * omega * drive["v_inn"][k])))
    cin = fit.capacitance(frequency, drive["i_inn"], drive["v_inn"])
    # the loop holds n1 while inp drifts, so the core's inp pin is taken as its inn pin
    cp = fit.capacitance(frequency, -inp["i_network"], inp["v_inp"]) + cin
    capacitors = {"cf": cf, "cs": cs, "cin": cin, "coupling": coupling}

    elements, misfit_db, misfit_deg = fit.fit_ota(frequency, loop_gain, (inject["v_n1"], inject["v_out"]),
                                                  capacitors, miller_cap, gm1)
    operating = level_figures(folder, name)
    column = Column(**capacitors, cp=cp, itail=operating["tail"], i7=operating["driver"],
                    v1q=operating["n1"], voq=operating["output"], vos=operating["offset"],
                    iinn=operating["leak_inn"], iinp=operating["leak_inp"], **elements)
    measured = loop.phase_margin(frequency, loop_gain)
    return column, (misfit_db, misfit_deg), operating, measured


def model_noise(folder, column):
    """The model's read noise at this corner's temperature, from the OTA's .noise and both loops."""
    frequency, spectra = read_table(folder / "model_noise.txt")
    temp_c = read_figures(folder / "model_blocks.log", ["noise_temp_c"])["noise_temp_c"]
    loop_frequency, reset = post.loop_gain(folder, "reset")
    reset = np.interp(np.log(frequency), np.log(loop_frequency), reset.real) \
        + 1j * np.interp(np.log(frequency), np.log(loop_frequency), reset.imag)
    adc = fit.capacitance(*adc_run(folder))
    return readout_noise(frequency, spectra["inoise_spectrum"], column.loop_gain(frequency), reset,
                         column, temp_c, adc, READ_TIMES["500ns"] - AMPLIFY)


def adc_run(folder):
    frequency, drive = read_table(folder / f"model_drive_{FINAL_LEVEL}.txt")
    return frequency, drive["i_adc"], drive["v_out"]


def step_figures(folder):
    """Slew rate, lowest V(n1) and the driver's current against V(n1) as n1 falls."""
    time, vectors = read_table(folder / "model_step.txt")
    output, n1, pull = vectors["output"], vectors["n1"], vectors["pull"]
    low, high = 0.45, 0.75
    peak = int(np.argmax(output))
    if output[peak] < high or output[0] > low:
        raise BenchError("the large step did not carry the output through 0.45 to 0.75 V")
    rise = [float(np.interp(level, output[: peak + 1], time[: peak + 1])) for level in (low, high)]
    falling = slice(0, int(np.argmin(n1)) + 1)
    curve = (n1[falling][::-1], pull[falling][::-1])
    if np.any(np.diff(curve[0]) < 0):
        order = np.argsort(curve[0])
        curve = (curve[0][order], curve[1][order])
    return (high - low) / (rise[1] - rise[0]), float(n1.min()), curve


def print_levels(levels, frequency):
    """The fit at each output level, printed before the transient runs so that a failed one still leaves it."""
    for name, (column, misfit, operating, measured) in levels.items():
        crossover, margin, zero_ratio, pole_ratio = column.tracking(frequency)
        print(f"fit_misfit_{name}_db = {misfit[0]:.3f}")
        print(f"fit_misfit_{name}_deg = {misfit[1]:.2f}")
        print(f"transistor_phase_margin_{name}_deg = {measured[0]:.2f}")
        print(f"transistor_crossover_{name}_mhz = {measured[1] / 1e6:.3f}")
        print(f"open_loop_gain_{name}_db = {20 * np.log10(column.dc_loop_gain() / column.beta):.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.3f}")
        print(f"phase_margin_{name}_deg = {margin:.2f}")
        print(f"zero_ratio_{name} = {zero_ratio:.3f}")
        print(f"pole_ratio_{name} = {pole_ratio:.3f}")
        print(f"rz_{name}_kohm = {column.rz / 1e3:.3f}")
        print(f"vtrack_{name}_v = {operating['vtrack']:.5f}")
        print(f"inp_coupling_{name} = {column.coupling:.4f}")
        print(f"gm6_{name}_us = {column.gm6 * 1e6:.2f}")
        print(f"gm1_{name}_us = {column.gm1 * 1e6:.2f}")
        print(f"cgd_{name}_ff = {column.cgd * 1e15:.2f}")


def print_column(column, noise, slew, n1_floor):
    print(f"closed_loop_gain = {column.closed_loop_gain():.5f}")
    for name, value in noise.items():
        print(f"model_noise_{name}_uv = {value * 1e6:.2f}")
    print(f"cs_ff = {column.cs * 1e15:.2f}")
    print(f"cf_ff = {column.cf * 1e15:.2f}")
    print(f"cin_ff = {column.cin * 1e15:.2f}")
    print(f"slew_rate_v_per_us = {slew * 1e-6:.3f}")
    print(f"n1_floor_v = {n1_floor:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enkolo.model_bench")
    parser.add_argument("--track-forced", metavar="VOLTS", default=os.environ.get("SIGNOFF_VTRACK_FORCED"),
                        help="hold the Rz gates at this voltage (or the corner parameter vtrack_forced)")
    options = parser.parse_args(argv)
    try:
        folder, header, netlist_path, corner = signoff_environment("vdd", "vcm")
        text = netlist_path.read_text()
        found = find_core(text)
        forced = (forced_core(text, found), options.track_forced) if options.track_forced else None

        run_ngspice(folder, "model_blocks", blocks_deck(netlist_path, header, found, forced))
        run_ngspice(folder, "model_loop", loop_deck(header, netlist_path, found, forced))
        frequency, miller = read_table(folder / "model_miller.txt")
        miller_cap = fit.capacitance(frequency, -miller["i_miller"], miller["v_miller"])
        opening = level_figures(folder, "030")
        run_ngspice(folder, "model_step", step_deck(netlist_path, header, found, opening, forced))
        slew, n1_floor, driver_curve = step_figures(folder)
        run_ngspice(folder, "model_stage", stage_deck(netlist_path, header, found, opening, forced))
        stage_curve, floor_curve, rz_curve = stage_figures(folder, opening["inp"])
        levels = {name: fit_level(folder, name, miller_cap, stage_slope(stage_curve)) for name in LEVELS}
        print_levels(levels, frequency)
        print_column(levels[FINAL_LEVEL][0], model_noise(folder, levels[FINAL_LEVEL][0]), slew, n1_floor)
        run_ngspice(folder, "model_hold", hold_deck(netlist_path, header, levels[FINAL_LEVEL][2], forced))
        drift = read_figures(folder / "model_hold.log", ["drift_v_per_s"])["drift_v_per_s"]

        run_ngspice(folder, "model_settling", settling_deck(header, netlist_path, found, forced))
        transistor = read_figures(folder / "model_settling.log", ["error_500ns_mv"])
        time, waves = read_table(folder / "model_settling.txt")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    column = levels[FINAL_LEVEL][0]

    # LARGE SIGNAL
    # the inputs' leakage is taken as the current on inn that gives the held output its drift
    print(f"hold_drift_mv_per_us = {drift * 1e-3:.4f}")
    column = replace(column, iinn=-drift * column.cf, iinp=0.0, driver_curve=driver_curve,
                     stage_curve=stage_curve, floor_curve=floor_curve, rz_curve=rz_curve)
    output, pixel = waves["v(out)"], waves["v(pix)"]
    n1_name = f"v({PREFIX}.{found['nodes'].get(found['n1'], found['n1'])})"
    if n1_name not in waves:
        print(f"error: {n1_name} not in the settling run's table", file=sys.stderr)
        return 1
    try:
        state = column.start(opening["output"], float(corner["vcm"]), np.interp(AMPLIFY, time, pixel))
        window = time >= AMPLIFY
        model_time, model_states = column.settle(time[window], pixel[window], state, FINAL)
        model_output = model_states[2]
        errors = {}
        for label, at in READ_TIMES.items():
            errors[label] = (settling_error(time, output, at, FINAL), settling_error(model_time, model_output, at, FINAL))
        np.savetxt(folder / "model_waveform.txt",
                   np.column_stack([model_time, model_output, np.interp(model_time, time, output), model_states[0],
                                    np.interp(model_time, time, waves[n1_name])]),
                   header="time model transistor model_n1 transistor_n1")
        times = (settling_time(time, output, AMPLIFY, FINAL, BAND),
                 settling_time(model_time, model_output, AMPLIFY, FINAL, BAND))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label, (measured, modelled) in errors.items():
        print(f"transistor_error_{label}_mv = {measured * 1e3:.4f}")
        print(f"model_error_{label}_mv = {modelled * 1e3:.4f}")
    print(f"deck_error_500ns_mv = {transistor['error_500ns_mv']:.4f}")
    print(f"agreement_250ns_mv = {agreement(*errors['250ns']) * 1e3:.4f}")
    print(f"transistor_settling_ns = {times[0] * 1e9:.2f}")
    print(f"model_settling_ns = {times[1] * 1e9:.2f}")
    print(f"settling_time_error_pct = {(times[1] / times[0] - 1) * 100:.2f}")
    print(f"agreement_mv = {agreement(*errors['500ns']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
