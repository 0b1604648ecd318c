import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from enkolo import loop, noise, post, transfer
from enkolo.spice import BenchError, read_figures, read_table

CASES = Path(__file__).parent / "cases"


# READERS

def test_table_reads_complex_vectors():
    frequency, vectors = read_table(CASES / "loop_table.txt")
    assert frequency[0] == 1.0
    assert vectors["v_driver"][0] == pytest.approx(0.962264151 - 1.67201175e-06j)
    assert vectors["i_load"][0].real == pytest.approx(1.88679245e-02)


def test_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(BenchError):
        read_table(CASES / "garbled_table.txt")
    short = tmp_path / "short.txt"
    short.write_text(" frequency v\n 1 2 3\n 2 3 4\n")
    with pytest.raises(BenchError):
        read_table(short)


def test_figures_take_last_value_and_reject_garbage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain = 3.9\nnoise\ngain              =  4.01e+00\n")
    assert read_figures(log, ["gain"]) == {"gain": 4.01}
    with pytest.raises(BenchError):
        read_figures(log, ["gain", "offset_mv"])
    with pytest.raises(BenchError):
        read_figures(CASES / "garbled_log.txt", ["read_1"])


# LOOP

def two_injections(frequency, open_gain, driver_impedance, load_impedance):
    """Node voltages and probe current of both injections for a known loop."""
    v_load = -1 / (1 + open_gain + driver_impedance / load_impedance)
    v_driver = 1 + v_load
    node = 1 / (1 / load_impedance + (1 + open_gain) / driver_impedance)
    return v_driver, v_load, node / load_impedance


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_tian_recovers_a_resistive_loop_from_ngspice():
    frequency, vectors = read_table(CASES / "loop_table.txt")
    gain = loop.tian_loop_gain(vectors["v_driver"], vectors["v_load"], vectors["i_load"])
    # 100 x 1/4 x 2k / (2k + 1k)
    assert gain[0].real == pytest.approx(100 / 4 * 2 / 3, rel=1e-3)


def test_tian_recovers_a_loaded_two_pole_loop():
    frequency = np.logspace(2, 10, 400)
    open_gain = two_pole(frequency, 1000, 1e4, 3e7)
    driver = 2e3 * np.ones_like(frequency)
    load = 1 / (1 / 5e3 + 2j * np.pi * frequency * 1e-12)
    expected = open_gain * load / (load + driver)
    gain = loop.tian_loop_gain(*two_injections(frequency, open_gain, driver, load))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 2000)
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    margin, crossover = loop.phase_margin(frequency, gain)
    # |T| = 1 where f^2 (1 + f^2 / 1e14) = 1e14, so f = 7.86 MHz
    exact = math.sqrt(1e14 * (math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(exact, rel=2e-3)
    expected = 180 - math.degrees(math.atan(exact / 1e4) + math.atan(exact / 1e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 51 < margin < 53


def test_phase_margin_refuses_the_negated_loop():
    # the same loop with its sign turned would read 231.9 deg from its phase alone
    frequency = np.logspace(2, 10, 2000)
    gain = two_pole(frequency, 1000, 1e4, 1e7)
    with pytest.raises(BenchError, match="not positive"):
        loop.phase_margin(frequency, -gain)


def test_phase_margin_refuses_a_loop_it_cannot_judge():
    frequency = np.logspace(2, 4, 20)
    with pytest.raises(BenchError):
        loop.phase_margin(frequency, 10 * np.ones(20))
    with pytest.raises(BenchError):
        loop.phase_margin(frequency, 0.5 * np.ones(20))
    with pytest.raises(BenchError):
        loop.phase_margin(frequency[::-1], two_pole(frequency, 1000, 10, 1e3))


def write_loop_state(folder, state, dc_gain, second_pole):
    frequency = np.logspace(2, 10, 400)
    open_gain = two_pole(frequency, dc_gain, 1e3, second_pole)
    driver = 1e3 * np.ones_like(frequency)
    load = 1 / (1 / 1e4 + 2j * np.pi * frequency * 1e-12)
    v_driver, v_load, i_load = two_injections(frequency, open_gain, driver, load)
    rows = np.column_stack([frequency, v_driver.real, v_driver.imag, v_load.real, v_load.imag])
    header = " frequency v_driver v_driver v_load v_load"
    np.savetxt(folder / f"loop_{state}_v.txt", rows, header=header, comments="")
    rows = np.column_stack([frequency, i_load.real, i_load.imag])
    np.savetxt(folder / f"loop_{state}_i.txt", rows, header=" frequency i_load i_load", comments="")


@pytest.mark.parametrize("weak", ["amplify_030", "reset"])
def test_loop_post_reports_the_smallest_margin(tmp_path, monkeypatch, capsys, weak):
    for state in post.LOOP_STATES:
        write_loop_state(tmp_path, state, 3000, 3e6 if state == weak else 3e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margins = {state: float(figures[f"phase_margin_{state}_deg"]) for state in post.LOOP_STATES}
    assert float(figures["phase_margin_deg"]) == min(margins.values())
    assert margins[weak] == min(margins.values())
    assert max(margins.values()) - min(margins.values()) > 10


def test_loop_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    for state in post.LOOP_STATES[:-1]:
        write_loop_state(tmp_path, state, 3000, 3e7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 1


# TRANSFER

def test_transfer_errors_against_four_times_the_step():
    steps = [0.15, 0.0, 0.075]
    outputs = [0.31 + 4 * 0.15 + 0.002, 0.31, 0.31 + 4 * 0.075 - 0.003]
    errors = transfer.transfer_errors(outputs, steps, dark=1)
    assert errors == pytest.approx([0.002, 0.0, -0.003])
    assert transfer.worst(errors) == (pytest.approx(0.003), 2)
    assert transfer.worst(errors[::-1]) == (pytest.approx(0.003), 0)
    assert transfer.worst([0.001, 0.05, -0.002], skip=(1,)) == (pytest.approx(0.002), 2)


def test_transfer_rejects_bad_input():
    with pytest.raises(BenchError):
        transfer.transfer_errors([0.3], [0.1, 0.2], dark=0)
    with pytest.raises(BenchError):
        transfer.transfer_errors([0.3, 0.4], [0.1, 0.2], dark=5)


def write_column_log(folder, errors):
    steps = [0.15, 0, 0.075, 0.15, 0.03, 0.5, 0]
    lines = []
    for k, (step, error) in enumerate(zip(steps, errors), start=1):
        output = min(0.3 + 4 * step, 1.1) + error
        lines += [f"step_{k} = {step}", f"read_{k}              =  {output:.6e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_cycle", [1, 7])
def test_column_post_picks_the_worst_cycle(tmp_path, monkeypatch, capsys, worst_cycle):
    errors = [0.001, 0, -0.002, 0.0005, 0.001, 0, 0.0015]
    errors[worst_cycle - 1] = -0.006
    write_column_log(tmp_path, errors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["column"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["transfer_error_mv"]) == pytest.approx(6.0, abs=1e-3)
    assert int(figures["worst_cycle"]) == worst_cycle


def test_column_post_fails_on_a_garbled_log(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled_log.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["column"]) == 1


# NOISE

KT_300 = 1.380649e-23 * 300.15
BENCH_SWEEP = np.logspace(0, 11, 221)  # dec 20 from 1 Hz to 100 GHz, as the bench


def switch_on_capacitor(frequency, resistance=1e3, capacitance=1e-12):
    """Density of a resistor's noise on a capacitor, whose whole integral is kT/C."""
    return np.sqrt(4 * KT_300 * resistance / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2))


def parts_of(frozen=None, amplify=None, reset=None, held=None, ratio=1.25, delay=500e-9, frequency=BENCH_SWEEP):
    zero = np.zeros_like(frequency)
    return noise.readout_noise(frequency, zero if reset is None else reset, zero if held is None else held,
                               zero if frozen is None else frozen, zero if amplify is None else amplify,
                               ratio=ratio, gain=4, delay=delay, temp_c=27, adc_cap=1e3)


def test_frozen_switch_noise_integrates_to_kt_over_c():
    parts = parts_of(frozen=switch_on_capacitor(BENCH_SWEEP))
    assert parts["frozen"] == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=0.005)
    assert parts["total"] == pytest.approx(parts["frozen"], rel=1e-6)
    assert parts["slow"] == 0 and parts["amplify"] == 0


def test_adc_kt_over_c_is_referred_by_the_gain():
    frequency = BENCH_SWEEP
    zero = np.zeros_like(frequency)
    parts = noise.readout_noise(frequency, zero, zero, zero, zero, ratio=1.25, gain=4, delay=500e-9,
                                temp_c=85, adc_cap=1e-12)
    assert parts["adc"] == pytest.approx(math.sqrt(1.380649e-23 * 358.15 / 1e-12) / 4, rel=1e-6)
    assert parts["adc"] == pytest.approx(17.58e-6, rel=1e-3)


def test_tail_above_the_sweep_stands_in_for_a_longer_sweep():
    # 25 fF on 1 kOhm has its corner at 6.4 GHz, so about 4% of its kT/C lies above 100 GHz
    longer = np.logspace(0, 13, 261)
    short = parts_of(frozen=switch_on_capacitor(BENCH_SWEEP, capacitance=25e-15))
    long = parts_of(frozen=switch_on_capacitor(longer, capacitance=25e-15), frequency=longer)
    assert short["tail"] == pytest.approx(0.04, abs=0.005)
    assert short["frozen"] == pytest.approx(long["frozen"], rel=0.005)
    assert short["frozen"] == pytest.approx(math.sqrt(KT_300 / 25e-15), rel=0.005)


def test_sweep_that_stops_before_the_noise_falls_fails():
    with pytest.raises(BenchError, match="above the sweep's end"):
        parts_of(amplify=switch_on_capacitor(BENCH_SWEEP, capacitance=0.5e-15))
    with pytest.raises(BenchError, match="1 / \\(2 pi dt\\)"):
        parts_of(frozen=switch_on_capacitor(BENCH_SWEEP), delay=1e-13)


def test_slow_noise_is_left_at_a_quarter_by_the_double_sample():
    # far below 1 / (2 pi dt) r d(t2) - (r - 1/4) d(t1) is d / 4, whatever the noise gain
    frequency = np.append(np.linspace(1, 1e3, 2001), [1e9, 1e12])
    density = 1e-6 * np.ones_like(frequency)
    amplify = np.where(frequency < 1e6, 1e-3, 0.0)
    for ratio in (1.25, 1.5):
        parts = parts_of(reset=density, amplify=amplify, ratio=ratio, delay=1e-7, frequency=frequency)
        assert parts["slow"] == pytest.approx(1e-6 * math.sqrt(1e3 - 1) / 4, rel=1e-3)
        assert parts["amplify"] == 0


def test_slow_noise_near_the_sample_rate_rises_with_the_noise_gain():
    # at 2 pi f dt = 1 the weight is |r - (r - 1/4) exp(-j)|^2
    delay = 1e-7
    frequency = np.append(np.linspace(0.98, 0.99, 3) / (2 * np.pi * delay), [1e9, 1e12])
    density = np.ones_like(frequency)
    width = frequency[2] - frequency[0]
    for ratio in (1.25, 1.5):
        weight = abs(ratio - (ratio - 0.25) * np.exp(-1j)) ** 2
        parts = parts_of(reset=density, ratio=ratio, delay=delay, frequency=frequency)
        assert parts["slow"] ** 2 == pytest.approx(weight * width, rel=0.03)


def test_held_noise_counts_below_the_sample_rate_only():
    # above 1 / (2 pi dt) held is inside the frozen run, so it is not summed again
    density = switch_on_capacitor(BENCH_SWEEP)
    parts = parts_of(held=density)
    below = noise.integrate(BENCH_SWEEP[BENCH_SWEEP < 1 / (2 * np.pi * 500e-9)],
                            density[BENCH_SWEEP < 1 / (2 * np.pi * 500e-9)] ** 2)
    assert parts["held"] == pytest.approx(math.sqrt(below), rel=1e-6)
    assert parts["frozen"] == 0


def test_cross_term_bound_in_both_orders():
    # frozen a L(f) and amplify b L(f) on out: the bound's upper end is (a + b/4) |L|,
    # the sum as independent sqrt(a^2 + (b/4)^2) |L|
    shape = switch_on_capacitor(BENCH_SWEEP)
    size = math.sqrt(KT_300 / 1e-12)
    for frozen_scale, amplify_scale in ((1, 8), (2, 4)):
        parts = parts_of(frozen=frozen_scale * shape, amplify=amplify_scale * shape)
        assert parts["total"] == pytest.approx(math.hypot(frozen_scale, amplify_scale / 4) * size, rel=0.005)
        assert parts["upper"] == pytest.approx(3 * size, rel=0.005)


def test_noise_gain_below_one_plus_g_fails():
    with pytest.raises(BenchError, match="below 1 \\+ G"):
        parts_of(frozen=switch_on_capacitor(BENCH_SWEEP), ratio=1.0)
    with pytest.raises(BenchError):
        parts_of(frozen=switch_on_capacitor(BENCH_SWEEP), ratio=float("nan"))


def known_noise(folder):
    """The noise bench's runs and sum on an ideal column (tests/cases/noise_known.spice)."""
    run = subprocess.run(["ngspice", "-b", str(CASES / "noise_known.spice")], cwd=folder,
                         capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    return post.noise_parts(folder)


def test_ideal_column_reads_the_kt_over_c_of_its_switches(tmp_path):
    # inn follows inp in reset, so the output keeps v(out) when the switches open: kT/Cf
    # from S_rst, and S_cm's noise on Cp through (1 + s R Ctot) / (1 + s R Cf)
    resistance, cs, cf, cpar, cp = 1e3, 0.8e-12, 0.2e-12, 0.1e-12, 1e-12
    tau_p, tau_f, tau_total = resistance * cp, resistance * cf, resistance * (cs + cf + cpar)
    replica = KT_300 * (tau_p * tau_f + tau_total**2) / (cp * tau_f * (tau_p + tau_f))
    output = KT_300 / cf + replica
    adc = KT_300 / 0.9e-12
    parts = known_noise(tmp_path)
    assert parts["ratio"] == pytest.approx((cs + cf + cpar) / cf / 4, rel=1e-3)
    assert parts["total"] == pytest.approx(math.sqrt((output + adc) / 16), rel=0.01)


def test_noise_rejects_bad_input():
    frequency = np.linspace(1, 10, 5)
    with pytest.raises(BenchError):
        noise.readout_noise(frequency, np.ones(4), np.ones(5), np.ones(5), np.ones(5), 1.25, 4, 1e-7, 27, 1e-12)
    with pytest.raises(BenchError):
        noise.readout_noise(frequency, np.ones(5), np.ones(5), np.ones(5), np.ones(5), 1.25, 4, -1e-7, 27, 1e-12)
    with pytest.raises(BenchError):
        noise.readout_noise(frequency[::-1], *[np.ones(5)] * 4, 1.25, 4, 1e-7, 27, 1e-12)


def test_noise_post_fails_without_spectra_or_noise_gain(tmp_path, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text("read_delay_s = 5e-7\nnoise_temp_c = 85\nadc_cap_f = 1e-12\ncolumn_gain = 4\n"
                   "noise_gain_ratio = 1.38\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    known_noise(tmp_path)
    assert post.main(["noise"]) == 0
    spectrum = tmp_path / "noise_frozen.txt"
    kept = spectrum.read_text()
    lines = kept.splitlines()
    spectrum.write_text("\n".join([lines[0]] + [line.split()[0] + " 0" for line in lines[1:]]) + "\n")
    assert post.main(["noise"]) == 1
    spectrum.write_text(kept)
    log.write_text(log.read_text().replace("noise_gain_ratio", "noise_gain_rate"))
    assert post.main(["noise"]) == 1


def test_post_refuses_an_unknown_bench():
    assert post.main(["nokit"]) == 2
