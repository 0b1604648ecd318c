from pathlib import Path

import numpy as np
import pytest

from enkolo import fit, model_bench, tracking
from enkolo.model import Column, agreement, readout_noise, settling_error, settling_time
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"

TRUE = {"gm1": 340e-6, "g1": 9e-6, "c1": 0.2e-12, "tau3": 1.0e-9, "gm6": 195e-6, "g2": 4e-6,
        "c2": 1.0e-12, "cc": 0.75e-12, "rz": 19e3, "cgd": 30e-15}
CAPACITORS = {"cf": 0.2e-12, "cs": 0.8e-12, "cin": 0.15e-12}
FREQUENCY = np.logspace(3, 10, 141)


def column(**changes):
    return Column(**CAPACITORS, **dict(TRUE, **changes))


# SETTLING MEASURES

def single_pole(tau, rising=True):
    time = np.linspace(0, 2e-6, 20001)
    step = 1 - np.exp(-time / tau)
    return time, (step if rising else 1 - step)


def test_settling_time_of_a_single_pole_matches_its_closed_form():
    time, signal = single_pole(10e-9)
    assert settling_time(time, signal, 0.0, 2e-6, 1e-3) == pytest.approx(10e-9 * np.log(1e3), rel=1e-3)
    time, signal = single_pole(20e-9)
    assert settling_time(time, signal, 0.0, 2e-6, 1e-3) == pytest.approx(20e-9 * np.log(1e3), rel=1e-3)


def test_settling_time_is_the_same_for_a_falling_step_and_counts_from_start():
    time, signal = single_pole(10e-9, rising=False)
    assert settling_time(time, signal, 0.0, 2e-6, 1e-3) == pytest.approx(69.08e-9, rel=1e-3)
    delayed = np.interp(time - 100e-9, time, signal, left=signal[0])
    assert settling_time(time, delayed, 100e-9, 2e-6, 1e-3) == pytest.approx(69.08e-9, rel=1e-3)


def test_settling_error_of_a_single_pole_matches_its_closed_form():
    time, signal = single_pole(50e-9)
    assert settling_error(time, signal, 250e-9, 2e-6) == pytest.approx(-np.exp(-5), rel=1e-3)
    time, signal = single_pole(50e-9, rising=False)
    assert settling_error(time, signal, 250e-9, 2e-6) == pytest.approx(np.exp(-5), rel=1e-3)


def test_agreement_compares_signed_errors():
    # a model 0.3 mV low against transistors 0.3 mV high is 0.6 mV apart, in either order
    assert agreement(0.3e-3, -0.3e-3) == pytest.approx(0.6e-3)
    assert agreement(-0.3e-3, 0.3e-3) == pytest.approx(0.6e-3)
    assert agreement(0.3e-3, 0.2e-3) == pytest.approx(0.1e-3)


def test_signal_still_outside_the_band_cannot_be_judged():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time / 1e-6
    with pytest.raises(BenchError):
        settling_time(time, ramp, 0.0, 1e-6 - 1e-9, 1e-6)
    with pytest.raises(BenchError):
        settling_error(time, ramp, 2e-6, 1e-6)


# MODEL EQUATIONS

def test_zero_and_gain_follow_their_equations():
    assert column(cgd=0.0).zero == pytest.approx(1 / (0.75e-12 * (19e3 - 1 / 195e-6)))
    model = column()
    s = -model.zero
    assert abs(model.gm6 - model.miller(s)) < 1e-9 * model.gm6
    assert model.beta == pytest.approx(0.2 / 1.15)
    loop = 340e-6 * 195e-6 * model.beta / (9e-6 * 4e-6)
    assert model.closed_loop_gain() == pytest.approx(4 * loop / (1 + loop))
    assert abs(model.loop_gain(FREQUENCY[:1])[0]) == pytest.approx(loop, rel=1e-3)


def test_loop_poles_are_where_the_loop_gain_has_them():
    model = column(tau3=1e-15)
    poles = model.poles()
    assert np.all(poles.real < 0)
    for pole in poles:
        # the loop gain's denominator vanishes there, so its inverse does
        s = pole
        yz = model.miller(s)
        y11 = model.g1 + s * model.c1 + yz
        y22 = model.g2 + s * (model.c2 + model.cf * (1 - model.beta)) + yz
        assert abs(y11 * y22 + yz * (model.gm6 - yz)) < 1e-9 * abs(y11 * y22)


def test_a_larger_rz_moves_the_zero_down_and_the_margin_up():
    low = column(rz=12e3).tracking(FREQUENCY)
    high = column(rz=24e3).tracking(FREQUENCY)
    assert high[2] < low[2]
    assert high[1] > low[1]


def step_response(model, size):
    time = np.linspace(0, 3e-6, 3001)
    pixel = 0.7 - size * np.clip((time - 0.1e-6) / 2e-9, 0, 1)
    state = model.start(0.3, 0.3, pixel[0])
    t, states = model.settle(time, pixel, state, 3e-6)
    return t, states[2]


def test_small_step_gains_the_closed_loop_gain():
    model = column(itail=45e-6, i7=23e-6, v1q=0.45, voq=0.3)
    t, output = step_response(model, 0.001)
    assert output[-1] - output[0] == pytest.approx(0.001 * model.closed_loop_gain(), rel=2e-3)


def test_large_step_slews_on_the_output_current():
    model = column(itail=45e-6, i7=23e-6, v1q=0.45, voq=0.3, vk=0.05)
    t, output = step_response(model, 0.15)
    series = model.cf * (model.cs + model.cin) / (model.cs + model.cin + model.cf)
    expected = model.i7 / (model.c2 + model.cc + series)
    middle = (output > 0.5) & (output < 0.7) & (t < 0.5e-6)
    assert np.median(np.gradient(output, t)[middle]) == pytest.approx(expected, rel=0.1)


def test_fully_unbalanced_stage_sinks_what_the_floor_run_measured():
    # a stage of 40 uA each way whose floor run sinks 40 uA at 0.45 V, 34 uA at 0.25 V
    # and 4 uA at 0.05 V; n1's own conductance G1 takes its part in the node equation
    inputs = np.linspace(-0.2, 0.2, 41)
    stage = (inputs, 40e-6 * np.tanh(inputs / 0.05))
    levels = np.array([0.05, 0.25, 0.45])
    floor = (levels, np.array([4.0, 34.0, 40.0]) / 40.0)
    for g1 in (10e-6, 20e-6):
        model = column(g1=g1, v1q=0.45, stage_curve=stage, floor_curve=floor, vos=0.0)
        for v1, sunk in ((0.25, 34e-6), (0.05, 4e-6)):
            into_n1 = model.first_stage(-0.2, 0.0, v1) - g1 * (v1 - model.v1q)
            assert into_n1 == pytest.approx(-sunk, rel=1e-3)
    # sourcing current is not cut by the floor
    assert model.first_stage(0.2, 0.0, 0.05) == pytest.approx(40e-6 * np.tanh(4), rel=1e-3)


# FIT

def synthetic(model):
    return model.loop_gain(FREQUENCY), model.open_loop(FREQUENCY, injected=True)


def test_fit_recovers_the_zero_and_second_pole_within_two_percent():
    truth = column()
    loop_gain, inject = synthetic(truth)
    elements, misfit_db, misfit_deg = fit.fit_ota(FREQUENCY, loop_gain, inject, CAPACITORS, TRUE["cc"])
    fitted = Column(**CAPACITORS, **elements)
    assert misfit_db < 0.01 and misfit_deg < 0.1
    assert fitted.zero == pytest.approx(truth.zero, rel=0.02)
    assert abs(fitted.poles()[1]) == pytest.approx(abs(truth.poles()[1]), rel=0.02)
    assert fitted.rz == pytest.approx(TRUE["rz"], rel=0.02)


def test_fit_with_gm1_held_recovers_the_rest():
    truth = column()
    loop_gain, inject = synthetic(truth)
    elements, _, _ = fit.fit_ota(FREQUENCY, loop_gain, inject, CAPACITORS, TRUE["cc"], gm1=TRUE["gm1"])
    assert elements["gm1"] == TRUE["gm1"]
    assert elements["rz"] == pytest.approx(TRUE["rz"], rel=0.02)
    assert elements["cgd"] == pytest.approx(TRUE["cgd"], rel=0.05)


def test_fit_tells_a_doubled_rz_apart():
    truth = column(rz=38e3)
    loop_gain, inject = synthetic(truth)
    elements, _, _ = fit.fit_ota(FREQUENCY, loop_gain, inject, CAPACITORS, TRUE["cc"])
    assert elements["rz"] == pytest.approx(38e3, rel=0.02)


def test_fit_refuses_a_garbled_response():
    loop_gain, inject = synthetic(column())
    loop_gain[5] = np.nan
    with pytest.raises(BenchError):
        fit.fit_ota(FREQUENCY, loop_gain, inject, CAPACITORS, TRUE["cc"])
    with pytest.raises(BenchError):
        fit.fit_ota(FREQUENCY[:10], loop_gain[:10], [r[:10] for r in inject], CAPACITORS, TRUE["cc"])


def test_capacitance_from_current_and_voltage():
    voltage = np.ones(FREQUENCY.size, dtype=complex)
    current = 2j * np.pi * FREQUENCY * 0.8e-12
    assert fit.capacitance(FREQUENCY, current, voltage) == pytest.approx(0.8e-12)
    assert fit.capacitance(FREQUENCY, -current, voltage) == pytest.approx(-0.8e-12)


# BENCH OUTPUTS

def test_missing_block_run_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.step_figures(tmp_path)
    with pytest.raises(BenchError):
        model_bench.fit_level(tmp_path, "090", 0.75e-12)


def test_step_that_never_swings_fails(tmp_path):
    (tmp_path / "model_step.txt").write_text(
        " time output n1 pull\n0 0.3 0.45 2e-5\n1e-9 0.31 0.4 1e-5\n2e-9 0.32 0.3 1e-6\n")
    with pytest.raises(BenchError):
        model_bench.step_figures(tmp_path)


def test_step_gives_slew_rate_and_floor(tmp_path):
    time = np.arange(0, 100e-9, 0.1e-9)
    output = np.clip(0.3 + 10e6 * np.maximum(time - 10e-9, 0), 0.3, 1.1)
    n1 = np.maximum(0.45 - 0.05e9 * np.maximum(time - 10e-9, 0), 0.03)
    pull = 20e-6 * np.exp((n1 - 0.45) / 0.04)
    rows = "\n".join(f"{t:.6e} {o:.6e} {v:.6e} {p:.6e}" for t, o, v, p in zip(time, output, n1, pull))
    (tmp_path / "model_step.txt").write_text(" time output n1 pull\n" + rows + "\n")
    slew, floor, curve = model_bench.step_figures(tmp_path)
    assert slew == pytest.approx(10e6, rel=1e-3)
    assert floor == pytest.approx(0.03)
    assert np.all(np.diff(curve[0]) >= 0)
    assert curve[1][-1] == pytest.approx(20e-6, rel=1e-3)


def test_tracking_table_needs_every_run(tmp_path):
    with pytest.raises(BenchError):
        tracking.rows(tmp_path)


def test_tracking_table_reads_the_printed_figures(tmp_path):
    for corner in tracking.CORNERS:
        for state, ratio in (("on", 1.2), ("off", 0.7)):
            folder = tmp_path / f"{state}.{corner}" / "spec" / "model" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                f"crossover_090_mhz = 12.5\nphase_margin_090_deg = 88\nzero_ratio_090 = {ratio}\n"
                "pole_ratio_090 = 2.6\n")
    table = tracking.rows(tmp_path)
    assert len(table) == 2 * len(tracking.CORNERS)
    assert table[0] == {"corner": "tt", "tracking": "on", "crossover_mhz": 12.5, "phase_margin_deg": 88.0,
                        "zero_ratio": 1.2, "pole_ratio": 2.6}
    assert table[1]["tracking"] == "off" and table[1]["zero_ratio"] == 0.7


# NOISE

def test_read_noise_of_a_flat_density_through_ideal_loops():
    model = column(cp=1.15e-12)
    frequency = np.linspace(1e3, 1e8, 100001)
    density = np.full(frequency.size, 10e-9)
    loops = np.full(frequency.size, 1e9, dtype=complex)
    parts = readout_noise(frequency, density, loops, loops, model, 27.0, 1e-12, 500e-9)
    band = 1e8 - 1 / (2 * np.pi * 500e-9)
    assert parts["amplify"] == pytest.approx(1.25 * 10e-9 * np.sqrt(band), rel=1e-3)
    assert parts["reset"] == pytest.approx(10e-9 * np.sqrt(band), rel=1e-3)
    kt = 1.380649e-23 * 300.15
    assert parts["switch"] == pytest.approx(np.sqrt(kt / 1.15e-12), rel=1e-6)
    assert parts["adc"] == pytest.approx(np.sqrt(kt / 1e-12) / 4, rel=1e-6)
    assert parts["replica"] == pytest.approx(np.sqrt(kt / 1.15e-12 * (1 + 1 / 16)), rel=1e-6)
    total = sum(parts[name] ** 2 for name in ("amplify", "reset", "switch", "replica", "adc"))
    assert parts["total"] == pytest.approx(np.sqrt(total))


def test_read_noise_refuses_a_falling_grid():
    frequency = np.array([1e6, 1e5])
    with pytest.raises(BenchError):
        readout_noise(frequency, np.ones(2), np.ones(2), np.ones(2), column(), 27.0, 1e-12, 500e-9)


# DECKS

ROOT = Path(__file__).parent.parent


def schematic_core(folder):
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("ota.spice", "bank_bias.spice", "local_bias.spice", "core.spice"))
    path = folder / "core.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".include")))
    return path


OPERATING = {"output": 0.9, "n1": 0.45, "inn": 0.2986, "inp": 0.3, "vtrack": 0.84}


@pytest.mark.parametrize("forced", [None, "0.84"])
def test_block_decks_are_filled_in_on_the_schematic_core(tmp_path, forced):
    netlist_path = schematic_core(tmp_path)
    found = model_bench.find_core(netlist_path.read_text())
    assert [d.path[-1] for d in found["amplify_rz"]] == ["xmz1"]
    held = (model_bench.forced_core(netlist_path.read_text(), found), forced) if forced else None
    decks = [
        model_bench.blocks_deck(netlist_path, tmp_path / "header.spice", found, held),
        model_bench.step_deck(netlist_path, tmp_path / "header.spice", found, OPERATING, held),
        model_bench.stage_deck(netlist_path, tmp_path / "header.spice", found, OPERATING, held),
        model_bench.hold_deck(netlist_path, tmp_path / "header.spice", OPERATING, held),
        model_bench.loop_deck(tmp_path / "header.spice", netlist_path, found, held),
        model_bench.settling_deck(tmp_path / "header.spice", netlist_path, found, held),
    ]
    for deck in decks:
        assert "@" not in deck.replace("@n.", "")
        assert ("Vforced vtrack_forced 0 dc 0.84" in deck) == bool(forced) or "core_probe" in deck
    assert "wrdata model_settling.txt v(out) v(pix) v(xcore.xota.n1) pull driver" in decks[-1]


def test_core_without_its_miller_branch_is_refused():
    with pytest.raises(BenchError):
        model_bench.find_core((CASES / "core_flat.spice").read_text())
