from pathlib import Path

import numpy as np
import pytest

from enkolo import startup
from enkolo.spice import BenchError

ROOT = Path(__file__).resolve().parent.parent
VECTORS = ["tail_first", "tail_last", "tail_reference", "vtrack_first", "vtrack_last", "vtrack_reference",
           "stack_margin"]


def write_wave(path, values, stop=22e-6):
    """A wrdata table whose vectors are straight lines through (time, value) points."""
    time = np.linspace(0, stop, 2201)
    columns = [np.interp(time, *zip(*values[name])) for name in VECTORS]
    lines = [" time " + " ".join(VECTORS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def settled_bank(**changes):
    values = {
        "tail_first": [(0, 0), (6e-6, 30e-6), (22e-6, 30e-6)],
        "tail_last": [(0, 0), (6e-6, 30e-6), (22e-6, 30e-6)],
        "tail_reference": [(0, 30e-6), (22e-6, 30e-6)],
        "vtrack_first": [(0, 0), (6e-6, 0.9), (22e-6, 0.9)],
        "vtrack_last": [(0, 0), (6e-6, 0.9), (22e-6, 0.9)],
        "vtrack_reference": [(0, 0.9), (22e-6, 0.9)],
        "stack_margin": [(0, 0), (22e-6, 0.07)],
    }
    values.update(changes)
    return values


# READING

def test_reading_is_5_us_after_the_crossing():
    reading, settled = startup.reading_times(1e-6, 1.08)
    assert reading == pytest.approx(6e-6)
    assert settled == pytest.approx(13e-6)
    assert startup.reading_times(1e-6, 1.32)[0] == pytest.approx(1.08 / 1.32 * 1e-6 + 5e-6)


def test_errors_of_a_late_column_known_answer(tmp_path):
    # first column 3% high at 6 us, last column 2% low
    table = tmp_path / "wave.txt"
    write_wave(table, settled_bank(tail_first=[(0, 0), (6e-6, 30.9e-6), (10e-6, 30e-6), (22e-6, 30e-6)],
                                   tail_last=[(0, 0), (6e-6, 29.4e-6), (10e-6, 30e-6), (22e-6, 30e-6)]))
    figures = startup.bank_errors(table, 6e-6, 21e-6)
    assert figures["first_tail_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["last_tail_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["first_vtrack_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["bias_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["tail_settled_ua"] == pytest.approx(30, abs=1e-6)
    assert figures["stack_margin_v"] == pytest.approx(0.07 * 21 / 22, abs=1e-4)


def test_a_dead_bank_fails_against_the_reference(tmp_path):
    # a bank stuck at 1% of its current reads no change between the two times
    table = tmp_path / "wave.txt"
    dead = [(0, 0), (2e-6, 0.3e-6), (22e-6, 0.3e-6)]
    write_wave(table, settled_bank(tail_first=dead, tail_last=dead))
    figures = startup.bank_errors(table, 6e-6, 21e-6)
    assert figures["first_tail_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["bias_error_pct"] == pytest.approx(99, abs=0.01)


def test_errors_refuse_a_short_missing_or_garbled_table(tmp_path):
    table = tmp_path / "wave.txt"
    with pytest.raises(BenchError):
        startup.bank_errors(table, 6e-6, 21e-6)
    write_wave(table, settled_bank(), stop=15e-6)
    with pytest.raises(BenchError):
        startup.bank_errors(table, 6e-6, 21e-6)
    write_wave(table, settled_bank())
    table.write_text(table.read_text().replace("vtrack_last", "vtrack_other"))
    with pytest.raises(BenchError):
        startup.bank_errors(table, 6e-6, 21e-6)
    write_wave(table, settled_bank(tail_reference=[(0, 0), (22e-6, 0)]))
    with pytest.raises(BenchError):
        startup.bank_errors(table, 6e-6, 21e-6)
    write_wave(table, settled_bank())
    table.write_text(table.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(BenchError):
        startup.bank_errors(table, 6e-6, 21e-6)


# DECK

def leaves(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                              for cell in ("ota", "local_bias", "bank_bias")))
    return path


def test_bank_deck_has_every_column_and_probes_the_first_and_last(tmp_path):
    text = startup.deck(leaves(tmp_path), tmp_path / "header.spice", "1u", bank=4, vdd="1.08")
    assert len([line for line in text.splitlines() if line.startswith("Xota_")]) == 4
    assert len([line for line in text.splitlines() if line.startswith("Xlocal_")]) == 4
    tail_first = next(line for line in text.splitlines() if line.startswith("let tail_first"))
    assert tail_first.count("@n.xota_0.xmtc") == 6
    assert "@n.xota_3.xmtc1.nsg13_lv_pmos[ids]" in text
    assert "v(vtrack_3)" in text and "@n.xlocal_0.xmt1.nsg13_lv_pmos[vdss]" in text
    assert ".csparam settled = {1.3e-05}" in text


def test_bank_deck_refuses_a_netlist_without_tails(tmp_path):
    path = leaves(tmp_path)
    path.write_text(path.read_text().replace("tail vbpc", "other vbpc"))
    with pytest.raises(BenchError):
        startup.deck(path, tmp_path / "header.spice", "1u", bank=4, vdd="1.08")
    with pytest.raises(BenchError):
        startup.deck(leaves(tmp_path), tmp_path / "header.spice", "1u", bank=1, vdd="1.08")
