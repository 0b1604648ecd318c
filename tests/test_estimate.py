import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from enkolo import estimate as bank
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"
UNIT_SIGMA = 0.01 / 11.495


# STATISTICS

def test_offset_draw_recovers_its_sigma():
    rng = np.random.default_rng(7)
    offsets = bank.draw_offsets(rng, 200_000, -0.3e-3, 0.2e-3)
    mean, sigma = bank.mean_and_sigma(offsets)
    assert sigma == pytest.approx(0.2e-3, rel=0.01)
    assert mean == pytest.approx(-0.3e-3, abs=0.01 * 0.2e-3)


def test_sample_sigma_is_the_unbiased_one():
    samples = [1.0, 2.0, 3.0, 4.0]
    assert bank.mean_and_sigma(samples) == pytest.approx((2.5, math.sqrt(5 / 3)))


def test_unit_sigma_of_the_200ff_unit():
    assert bank.unit_sigma(11.495, 11.495) == pytest.approx(8.699e-4, rel=1e-3)
    assert bank.unit_sigma(4 * 11.495, 11.495) == pytest.approx(bank.unit_sigma(11.495, 11.495) / 2)


def test_gain_sigma_of_four_units_over_one():
    assert bank.gain_sigma(4, 1, UNIT_SIGMA) == pytest.approx(math.sqrt(1 / 4 + 1) * UNIT_SIGMA)

    rng = np.random.default_rng(7)
    gains = bank.draw_gains(rng, 200_000, 3.98905, UNIT_SIGMA)
    relative = gains / 3.98905
    assert np.std(relative) == pytest.approx(math.sqrt(1.25) * UNIT_SIGMA, rel=0.02)
    assert np.mean(relative) == pytest.approx(1, abs=1e-5)


def test_matched_units_give_the_nominal_gain():
    rng = np.random.default_rng(7)
    gains = bank.draw_gains(rng, 10, 3.98905, 0.0)
    assert np.all(gains == pytest.approx(3.98905, rel=1e-12))


def test_spread_is_max_minus_min_in_any_order():
    assert bank.spread([0.3, -0.1, 0.2]) == pytest.approx(0.4)
    assert bank.spread([0.2, -0.1, 0.3][::-1]) == pytest.approx(0.4)
    assert bank.spread([-0.5, -0.2]) == pytest.approx(0.3)


def test_full_scale_error_keeps_its_sign():
    errors = bank.full_scale_error([4.04, 3.96], 4.0)
    assert errors == pytest.approx([0.006, -0.006])


def test_ratio_is_fixed_pattern_over_temporal():
    assert bank.noise_ratio(2e-4, 1e-4) == pytest.approx(2)
    with pytest.raises(BenchError):
        bank.noise_ratio(2e-4, 0)

    rng = np.random.default_rng(7)
    columns = bank.draw_bank(rng, 100_000, 0.0, 2e-4, 4.0, UNIT_SIGMA, {27: 1e-4, 85: 4e-4})
    result = bank.figures(columns, 4.0)
    assert result["offset_to_noise_27c"] == pytest.approx(2, rel=0.02)
    assert result["offset_to_noise_85c"] == pytest.approx(0.5, rel=0.02)
    assert result["noise_85c_uv"] == pytest.approx(400)
    assert result["offset_spread_mv"] > 0


# INPUTS

def write_runs(folder, offsets_mv, temperatures=("27.0", "85.0")):
    for number, offset in enumerate(offsets_mv, start=1):
        sample = folder / "offset" / "spec" / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"read = 0.3\noffset_mv = {offset}\n")

    model = folder / "model" / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "command.log").write_text("cs_ff = 800.17\nclosed_loop_gain = 3.98905\n")

    for temperature in temperatures:
        noise = folder / "noise" / "spec" / "noise" / f"tt_temp_{temperature}"
        noise.mkdir(parents=True)
        (noise / "run.log").write_text(f"noise_temp_c = {float(temperature):g}\n")
        (noise / "post.log").write_text(f"noise_uv = {100 + float(temperature):.2f}\n")


def run_bank(folder, capsys):
    code = bank.main(["--runs", str(folder), "--picture", str(folder / "bank.png"),
                      "--network", str(CASES / "estimate_network.spice")])
    output = capsys.readouterr()
    return code, output


def test_bank_from_runs(tmp_path, capsys):
    offsets_mv = np.linspace(-0.5, 0.1, 40)
    write_runs(tmp_path, offsets_mv)
    code, output = run_bank(tmp_path, capsys)
    assert code == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(printed["offset_samples"]) == 40
    assert float(printed["offset_samples_sigma_mv"]) == pytest.approx(np.std(offsets_mv, ddof=1), abs=1e-4)
    assert float(printed["offset_samples_mean_mv"]) == pytest.approx(-0.2, abs=1e-4)
    assert float(printed["noise_27c_uv"]) == pytest.approx(127)
    assert float(printed["noise_85c_uv"]) == pytest.approx(185)
    assert float(printed["gain_nominal"]) == pytest.approx(3.98905)
    assert printed["capacitor_units"] == "4 sampling, 1 feedback"
    ratio = float(printed["offset_sigma_mv"]) * 1e3 / 127
    assert float(printed["offset_to_noise_27c"]) == pytest.approx(ratio, abs=1e-3)
    assert "rst and rst_b are aligned" in output.out
    assert (tmp_path / "bank.png").stat().st_size > 0


def test_units_come_from_the_sampling_and_feedback_capacitors():
    assert bank.read_units(CASES / "estimate_network.spice") == ((11.495, 11.495), 4, 1)


def test_units_of_unequal_size_are_refused(tmp_path):
    deck = tmp_path / "run.sp"
    text = (CASES / "estimate_network.spice").read_text()
    deck.write_text(text.replace("XCF inn out cap_cmim w=11.495u", "XCF inn out cap_cmim w=12u"))
    with pytest.raises(BenchError):
        bank.read_units(deck)


def break_third_sample(folder, how):
    log = folder / "offset" / "spec" / "offset" / "tt_sample_3" / "run.log"
    if how == "missing":
        log.unlink()
    elif how == "garbled":
        shutil.copy(CASES / "estimate_garbled_offset.log", log)
    elif how == "out_of_range":
        shutil.copy(CASES / "estimate_dark_out_of_range.log", log)
    elif how == "too_few":
        shutil.rmtree(log.parent.parent / "tt_sample_40")


@pytest.mark.parametrize("how", ["missing", "garbled", "out_of_range", "too_few"])
def test_a_bad_offset_log_fails(tmp_path, capsys, how):
    write_runs(tmp_path, np.linspace(-0.5, 0.1, 40))
    break_third_sample(tmp_path, how)
    code, output = run_bank(tmp_path, capsys)
    assert code != 0
    assert output.err.startswith("error:")
    assert not (tmp_path / "bank.png").exists()


def test_a_missing_temperature_fails(tmp_path, capsys):
    write_runs(tmp_path, np.linspace(-0.5, 0.1, 40), temperatures=("85.0",))
    code, output = run_bank(tmp_path, capsys)
    assert code != 0
    assert "27" in output.err


def test_no_runs_at_all_fails(tmp_path, capsys):
    code, output = run_bank(tmp_path, capsys)
    assert code != 0
    assert "at least 40" in output.err
