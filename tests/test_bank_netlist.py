import re
from pathlib import Path

import numpy as np
import pytest

from enkolo import bank_figures, bank_gradient, bank_netlist, netlist
from enkolo.bank_netlist import COLUMNS, FINAL_AT, READ_AT, RESET_FALLS, STEP_AT
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"


# GENERATED FILES

@pytest.mark.parametrize("path", sorted(bank_netlist.outputs()), ids=lambda path: path.name)
def test_committed_file_is_the_generators_output(path):
    assert path.read_text() == bank_netlist.outputs()[path]


def test_bank_has_every_column_on_its_own_taps():
    text = bank_netlist.bank_netlist()
    columns = re.findall(r"^Xcolumn(\d+) vdd_(\d+) vss_(\d+) pix(\d+) .* bank_column$", text, re.MULTILINE)
    assert len(columns) == COLUMNS
    assert all(len(set(numbers)) == 1 for numbers in columns)
    assert text.count(" bank_bias\n") == 1


def test_rail_adds_up_to_the_bank_length():
    text = bank_netlist.bank_netlist()
    values = re.findall(r"^Rvdd_\w+ \S+ \S+ (\S+)m$", text, re.MULTILINE)
    # 64 column strips and bank_bias's strip, 10 um wide at 15 mOhm/sq
    assert sum(float(value) for value in values) * 1e-3 == pytest.approx(65 * 3 * 0.015)


# WAVEFORMS

def test_value_between_samples_is_interpolated():
    assert bank_figures.value_at([0, 1e-6], [0.3, 0.9], 0.5e-6) == pytest.approx(0.6)
    with pytest.raises(BenchError):
        bank_figures.value_at([0, 1e-6], [0.3, 0.9], 2e-6)


def test_peak_excursion_keeps_size_and_sign():
    time = np.linspace(0, 4e-6, 4001)
    level = 0.5
    dip = -2e-3 * np.exp(-((time - 1.2e-6) / 50e-9) ** 2)
    bump = 1e-3 * np.exp(-((time - 2e-6) / 50e-9) ** 2)
    excursion = bank_figures.peak_excursion(time, level + dip + bump, 1e-6, 3e-6, 0.9e-6)
    assert excursion == pytest.approx(-2e-3, rel=1e-3)

    # the same bump larger than the dip wins with its own sign
    excursion = bank_figures.peak_excursion(time, level + dip + 3 * bump, 1e-6, 3e-6, 0.9e-6)
    assert excursion == pytest.approx(3e-3, rel=1e-3)


def test_peak_excursion_sees_nothing_outside_its_window():
    time = np.linspace(0, 4e-6, 4001)
    values = 0.5 + 5e-3 * (time > 3.5e-6)
    assert bank_figures.peak_excursion(time, values, 1e-6, 3e-6, 0.9e-6) == pytest.approx(0)
    with pytest.raises(BenchError):
        bank_figures.peak_excursion(time, values, 3e-6, 1e-6, 0.9e-6)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert bank_figures.worst({3: 0.2e-3, 7: -0.5e-3, 9: 0.4e-3}) == (7, -0.5e-3)
    assert bank_figures.worst({9: 0.4e-3, 7: -0.5e-3, 3: 0.2e-3}) == (7, -0.5e-3)
    assert bank_figures.worst({1: -0.1e-3, 2: 0.3e-3}) == (2, 0.3e-3)
    with pytest.raises(BenchError):
        bank_figures.worst({})


def test_relative_spread_is_over_the_mean():
    assert bank_figures.relative_spread_pct([1.0, 1.02, 0.98]) == pytest.approx(4.0)
    assert bank_figures.relative_spread_pct([0.98, 1.02, 1.0]) == pytest.approx(4.0)
    with pytest.raises(BenchError):
        bank_figures.relative_spread_pct([1.0, 0.0, 1.0])


# THE KICK FROM A WRITTEN TABLE

def kick_table(folder, dark=32, late_column=5, late_mv=0.4, dark_mv=-0.2, vbp_kick_mv=1.5):
    """A bank_kick.txt whose columns settle as a first-order step, with one late column."""
    time = np.linspace(0, FINAL_AT, 3501)
    after = np.clip(time - STEP_AT, 0, None)
    vectors = {}
    for k in range(COLUMNS):
        if k == dark:
            out = 0.3 + dark_mv * 1e-3 * np.exp(-after / 200e-9) * (time > STEP_AT)
        else:
            tau = 60e-9 if k != late_column else (READ_AT - STEP_AT) / np.log(0.6 / (late_mv * 1e-3))
            out = 0.3 + 0.6 * (1 - np.exp(-after / tau))
        vectors[f"v(out{k})"] = out
    for node in bank_figures_nodes():
        vectors[f"v({node})"] = np.full_like(time, 0.8)
    kick = vbp_kick_mv * 1e-3 * np.exp(-((time - 0.6e-6) / 40e-9) ** 2)
    for k in (0, 32, 63):
        vectors[f"v(xbank.vbp_{k})"] = 0.8 + kick * (k + 1) / 64
    vectors["v(xbank.rst_in_0)"] = np.where(time < RESET_FALLS, 1.2, 0.0)
    names = list(vectors)
    with open(folder / "bank_kick.txt", "w") as table:
        table.write(" ".join(["time", *names]) + "\n")
        for row, moment in enumerate(time):
            table.write(" ".join(f"{value:.9e}" for value in [moment, *(vectors[name][row] for name in names)]) + "\n")
    (folder / "run.log").write_text(f"power_per_column_mw = 0.094\ndark_column = {dark}\n")


def bank_figures_nodes():
    nodes = ["xbank.vdd_32", "xbank.vss_32"]
    for name in (*bank_netlist.LINES, bank_netlist.RETURN):
        nodes += [f"xbank.{name}_{k}" for k in bank_netlist.TAPS]
    return nodes


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_kick_finds_the_late_column_and_the_dark_one(tmp_path, capsys):
    kick_table(tmp_path)
    bank_figures.kick(tmp_path)
    figures = printed(capsys)
    assert figures["stepping_worst_column"] == 5
    assert figures["stepping_error_mv"] == pytest.approx(0.4, rel=0.01)
    # read below the final value: negative
    assert figures["column_0_error_mv"] < 0
    assert figures["dark_worst_column"] == 32
    assert figures["dark_error_mv"] == pytest.approx(0.2 * np.exp(-490 / 200), rel=0.01)
    assert figures["dark_32_error_mv"] < 0
    assert figures["vbp_excursion_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["vcm_excursion_mv"] == pytest.approx(0)
    # rst_in's own edge is not a kick
    assert figures["rst_in_excursion_mv"] == pytest.approx(0)
    # the vbp kick comes after the pixel step, so both windows see it
    assert figures["vbp_step_kick_mv"] == pytest.approx(1.5, rel=0.01)


def test_kick_refuses_a_column_that_did_not_step(tmp_path):
    kick_table(tmp_path, dark=32)
    (tmp_path / "run.log").write_text("dark_column = 40\n")
    with pytest.raises(BenchError, match="out32"):
        bank_figures.kick(tmp_path)


def test_kick_fails_without_its_table_or_its_dark_column(tmp_path):
    (tmp_path / "run.log").write_text("dark_column = 32\n")
    with pytest.raises(BenchError):
        bank_figures.kick(tmp_path)
    kick_table(tmp_path)
    (tmp_path / "run.log").write_text("power_per_column_mw = 0.094\n")
    with pytest.raises(BenchError, match="no dark column"):
        bank_figures.kick(tmp_path)
    (tmp_path / "run.log").write_text("dark_column = 64\n")
    with pytest.raises(BenchError):
        bank_figures.kick(tmp_path)


def test_kick_fails_on_a_garbled_or_short_table(tmp_path):
    kick_table(tmp_path)
    table = tmp_path / "bank_kick.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(BenchError, match="outside the run"):
        bank_figures.kick(tmp_path)
    table.write_text("\n".join([lines[0].replace("v(out17)", "v(out71)")] + lines[1:]) + "\n")
    with pytest.raises(BenchError, match="out17"):
        bank_figures.kick(tmp_path)
    table.write_text("\n".join(lines[:10] + ["0.5 nan"] + lines[11:]) + "\n")
    with pytest.raises(BenchError):
        bank_figures.kick(tmp_path)


# THE GRADIENT

def gradient_log(path, **changed):
    values = {"local_0_ua": 1.25, "local_32_ua": 1.24, "local_63_ua": 1.26,
              "vtrack_0_v": 0.84, "vtrack_32_v": 0.842, "vtrack_63_v": 0.835,
              "dark_0_mv": 1.1, "dark_32_mv": 1.4, "dark_63_mv": 0.9}
    values.update(changed)
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_gradient_spreads_in_either_order(tmp_path):
    figures = bank_gradient.figures(gradient_log(tmp_path / "bank_gradient.log"))
    assert figures["local_current_spread_pct"] == pytest.approx(0.02 / 1.25 * 100, rel=1e-3)
    assert figures["vtrack_spread_mv"] == pytest.approx(7.0, rel=1e-6)
    assert figures["dark_spread_mv"] == pytest.approx(0.5)
    assert figures["local_32_ua"] == pytest.approx(1.24)

    swapped = gradient_log(tmp_path / "swapped.log", local_0_ua=1.26, local_63_ua=1.25, dark_0_mv=0.9, dark_63_mv=1.1)
    assert bank_gradient.figures(swapped)["local_current_spread_pct"] == pytest.approx(0.02 / 1.25 * 100, rel=1e-3)
    assert bank_gradient.figures(swapped)["dark_spread_mv"] == pytest.approx(0.5)


def test_gradient_fails_on_missing_or_garbled_figures(tmp_path):
    with pytest.raises(BenchError):
        bank_gradient.figures(gradient_log(tmp_path / "garbled.log", vtrack_63_v="garbled"))
    with pytest.raises(BenchError):
        bank_gradient.figures(gradient_log(tmp_path / "reversed.log", local_32_ua=-1.24))
    (tmp_path / "short.log").write_text("local_0_ua = 1.25\n")
    with pytest.raises(BenchError):
        bank_gradient.figures(tmp_path / "short.log")
    with pytest.raises(BenchError):
        bank_gradient.figures(tmp_path / "missing.log")


@pytest.mark.parametrize("case, probes", [
    ("core_hierarchy.spice", ["@n.xbank.xcolumn32.xlocal_bias.xm35.nsg13_lv_nmos[ids]"]),
    ("local_bias_flat.spice", ["@n.xbank.xcolumn32.xlocal_bias.x3.nsg13_lv_nmos[ids]",
                               "@n.xbank.xcolumn32.xlocal_bias.x7.nsg13_lv_nmos[ids]"]),
])
def test_gradient_deck_probes_every_finger_of_xm35(case, probes):
    deck = bank_gradient.deck(CASES / case, Path("header.spice"), Path("column.spice"))
    assert f"let local_32 = {' + '.join(f'abs({probe})' for probe in probes)}" in deck
    assert "xlocal_bias.x12." not in deck and "xlocal_bias.x9." not in deck
    assert ".include column.spice" in deck
    assert "@" not in deck.replace("@n.", "")


def test_gradient_deck_fails_without_xm35():
    text = (CASES / "local_bias_flat.spice").read_text()
    with pytest.raises(BenchError, match="no NMOS on vbn"):
        bank_gradient.feed_devices(netlist.flatten(text.replace("vbp_out vbn vsn", "vbp_out vbn vss")
                                                   .replace("vsn vbn vbp_out", "vss vbn vbp_out"), "local_bias")[0])


def test_gradient_network_leaves_the_leaves_to_the_netlist():
    text = bank_gradient.column_without_includes()
    assert ".include" not in text
    assert ".subckt bank_column" in text and ".subckt network" in text
