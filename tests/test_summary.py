import io
import re
from pathlib import Path

import pytest

from enkolo import summary
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"


def run(capsys, *names):
    code = summary.main([str(CASES / name) for name in names])
    out, err = capsys.readouterr()
    return code, out, err


# ROWS

def test_known_log_gives_its_row_exactly(capsys):
    rows = summary.read_log(CASES / "summary_gain.log")
    assert [summary.cells(row) for row in rows] == [
        ("gain", "at least 3.94, at most 4.06", "3.98905 V/V", "met on the schematic", "extracted core"),
    ]
    code, out, err = run(capsys, "summary_gain.log")
    assert code == 0 and err == ""
    assert out == (
        "Rows at tt. The source is the core simulated, and tgate is always its schematic.\n"
        "\n"
        "row   limit                        figure       status                source\n"
        "----  ---------------------------  -----------  --------------------  --------------\n"
        "gain  at least 3.94, at most 4.06  3.98905 V/V  met on the schematic  extracted core\n"
        "\n"
        "Every row was met (1 of 1).\n"
    )


@pytest.mark.parametrize("name, source", [
    ("summary_gain.log", "extracted core"),
    ("summary_gain_schematic.log", "schematic core"),
    ("summary_startup.log", "extracted core"),
])
def test_source_follows_the_closing_line(name, source):
    assert [row["source"] for row in summary.read_log(CASES / name)] == [source]


def test_conditions_and_samples_go_with_the_name():
    startup = summary.cells(summary.read_log(CASES / "summary_startup.log")[0])
    assert startup == ("startup (tramp=1m)", "at most 2", "0.36173 %", "met", "extracted core")
    offset = [summary.cells(row) for row in summary.read_log(CASES / "summary_offset.log")]
    assert [cells[0] for cells in offset] == ["offset (sigma of 40 samples)", "offset_stretch (sigma of 40 samples)"]
    assert [cells[1] for cells in offset] == ["at most 2.5", "at most 1.2"]


# TABLE

def test_rows_keep_the_order_of_the_logs(capsys):
    code, out, _ = run(capsys, "summary_startup.log", "summary_gain.log", "summary_offset.log")
    assert code == 0
    names = [line.split()[0] for line in out.splitlines()[4:-2]]
    assert names == ["startup", "gain", "offset", "offset_stretch"]
    assert out.splitlines()[-1] == "Every row was met (4 of 4)."


def test_missed_row_is_listed(capsys):
    code, out, _ = run(capsys, "summary_gain.log", "summary_power_missed.log")
    assert code == 0
    power = re.split(r"\s{2,}", out.splitlines()[5])
    assert power == ["power (vdd=1.6)", "at most 0.15", "0.156238 mW", "missed on the schematic", "extracted core"]
    assert out.splitlines()[-1] == "Not every row was met (1 of 2 not met: power (vdd=1.6))."


def test_standard_input(monkeypatch, capsys):
    monkeypatch.setattr("sys.stdin", io.StringIO((CASES / "summary_gain_schematic.log").read_text()))
    assert summary.main([]) == 0
    assert "3.98857 V/V  met on the schematic  schematic core" in capsys.readouterr().out


# FAILURES

@pytest.mark.parametrize("name, words", [
    ("summary_garbled.log", "row line not understood"),
    ("summary_not_measured.log", "row line not understood"),
    ("summary_empty.log", "no row printed"),
    ("summary_no_row.log", "no row printed"),
    ("summary_error.log", "signoff sim failed"),
    ("summary_unfinished.log", "did not finish"),
])
def test_bad_log_fails(capsys, name, words):
    with pytest.raises(BenchError, match=words):
        summary.read_log(CASES / name)
    code, out, err = run(capsys, "summary_gain.log", name)
    assert code == 1 and out == ""
    assert err.startswith("error: ") and name in err


def test_missing_log_fails(tmp_path, capsys):
    code = summary.main([str(CASES / "summary_gain.log"), str(tmp_path / "gain.log")])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert err == f"error: {tmp_path / 'gain.log'}: missing\n"
