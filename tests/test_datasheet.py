import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from enkolo.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plot_datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


def at(outputs, deviation, level):
    return float(np.interp(level, outputs, deviation))


# LINEARITY

def test_flat_gain_is_a_straight_line():
    outputs, deviation = datasheet.static_deviation({0.3: 70.0, 0.6: 70.0, 0.9: 70.0}, beta=0.2, ratio=4)
    assert outputs[0] == pytest.approx(0.3) and outputs[-1] == pytest.approx(0.9)
    assert np.max(np.abs(deviation)) < 1e-12


def test_known_gain_gives_the_closed_form_deviation():
    beta, ratio, low, high = 0.2, 4.0, 40.0, 20.0
    inverse_low = 10 ** (-low / 20)
    inverse_high = 10 ** (-high / 20)
    # 1/A is constant up to 0.6 V and exponential in V from there, so the input integrates in closed form
    first = 0.3 / ratio * (1 + inverse_low / beta)
    second = (0.3 + 0.3 / beta * (inverse_low - inverse_high) / ((high - low) * math.log(10) / 20)) / ratio
    expected = 0.6 - (0.3 + 0.6 * first / (first + second))

    outputs, deviation = datasheet.static_deviation({0.3: low, 0.6: low, 0.9: high}, beta, ratio)
    assert expected == pytest.approx(19.43e-3, rel=1e-3)
    assert at(outputs, deviation, 0.6) == pytest.approx(expected, rel=1e-4)
    assert deviation[0] == pytest.approx(0, abs=1e-15) and deviation[-1] == pytest.approx(0, abs=1e-15)


def test_order_of_levels_does_not_matter():
    forward = datasheet.static_deviation({0.3: 62.0, 0.6: 66.0, 0.9: 55.0}, beta=0.19, ratio=4)
    reverse = datasheet.static_deviation({0.9: 55.0, 0.6: 66.0, 0.3: 62.0}, beta=0.19, ratio=4)
    assert np.array_equal(forward[0], reverse[0])
    assert np.array_equal(forward[1], reverse[1])


def test_missing_level_fails():
    with pytest.raises(BenchError, match="0.6 V"):
        datasheet.static_deviation({0.3: 62.0, 0.9: 55.0}, beta=0.19, ratio=4)


def test_stray_level_or_bad_beta_fails():
    with pytest.raises(BenchError):
        datasheet.static_deviation({0.3: 62.0, 0.6: 60.0, 0.9: 55.0, 1.0: 40.0}, beta=0.19, ratio=4)
    with pytest.raises(BenchError):
        datasheet.static_deviation({0.3: 62.0, 0.6: 60.0, 0.9: 55.0}, beta=0.0, ratio=4)
    with pytest.raises(BenchError):
        datasheet.static_deviation({0.3: 62.0, 0.6: float("nan"), 0.9: 55.0}, beta=0.19, ratio=4)


def model_log(folder, corner, lines):
    path = folder / f"model.{corner}" / "spec" / "model" / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")


MODEL_LINES = [
    "open_loop_gain_030_db = 62.00",
    "open_loop_gain_060_db = 66.00",
    "open_loop_gain_090_db = 55.00",
    "closed_loop_gain = 3.98900",
    "cs_ff = 800.00",
    "cf_ff = 200.00",
    "cin_ff = 50.00",
]


def test_model_log_gives_the_deviation(tmp_path):
    for corner in datasheet.CORNERS:
        model_log(tmp_path, corner, MODEL_LINES)
    curves = datasheet.read_linearity(tmp_path)
    direct = datasheet.static_deviation({0.3: 62.0, 0.6: 66.0, 0.9: 55.0}, beta=200 / 1050, ratio=4)
    assert np.array_equal(curves["slow"][1], direct[1])


def test_model_log_without_a_level_fails(tmp_path):
    for corner in datasheet.CORNERS:
        lines = [line for line in MODEL_LINES if not (corner == "fast" and "_090_" in line)]
        model_log(tmp_path, corner, lines)
    with pytest.raises(BenchError, match="open_loop_gain_090_db"):
        datasheet.read_linearity(tmp_path)


# TRACKING TABLE

def test_tracking_table_reads_every_corner():
    table, corners = datasheet.read_tracking(CASES / "datasheet_tracking.csv")
    assert corners == list(datasheet.TRACKING_CORNERS)
    assert len(table) == 16
    assert table["fast_hot_low", "off"] == {
        "crossover_mhz": 10.5, "phase_margin_deg": 61.0, "zero_ratio": 1.7, "pole_ratio": 3.9,
    }


def test_missing_tracking_table_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        datasheet.read_tracking(tmp_path / "tracking.csv")


def edited(tmp_path, change):
    lines = (CASES / "datasheet_tracking.csv").read_text().splitlines()
    path = tmp_path / "tracking.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "header"),
    (lambda lines: ["corner,tracking,crossover,phase_margin_deg,zero_ratio,pole_ratio"] + lines[1:], "header"),
    (lambda lines: lines[:3] + ["tt,on,12.0,70.0,3.0"] + lines[4:], "fields"),
    (lambda lines: lines + ["tt,on,12.0,70.0,3.0,4.0"], "twice"),
    (lambda lines: [line.replace("slow,off", "slow,maybe") for line in lines], "not on or off"),
    (lambda lines: [line.replace("13.0,75.0", "13.0,seventy") for line in lines], "not a number"),
    (lambda lines: [line.replace("62.0", "nan") for line in lines], "not finite"),
    (lambda lines: [line for line in lines if not line.startswith("fast_cold,on")], "fast_cold"),
    (lambda lines: lines + ["typical,on,12.0,70.0,3.0,4.0"], "typical"),
])
def test_garbled_tracking_table_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        datasheet.read_tracking(edited(tmp_path, change))


# MAIN

def test_missing_runs_draw_nothing(tmp_path, capsys):
    code = datasheet.main(["--runs", str(tmp_path), "--only", "loop_gain", "noise", "startup", "step"])
    err = capsys.readouterr().err
    assert code == 1
    assert "no plot drawn" in err
    assert err.count("error:") == 4
