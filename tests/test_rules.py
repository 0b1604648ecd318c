import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from enkolo import rules
from enkolo.rules import RuleError

ROOT = Path(__file__).parent.parent

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)
UPPER_METALS = [(30, 0), (50, 0), (67, 0)]


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def found(tmp_path, check, boxes):
    return check(*rules.load(write(tmp_path / "case.gds", boxes)))


# LATCH-UP

TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.5, -0.5, 2.5, 2.5))]


def n_active(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def far_corner(x, y):
    """A small N+ square whose corner farthest from the tie is at x, y."""
    return n_active(x - 0.5, y - 0.5, width=0.5, height=0.5)


@pytest.mark.parametrize("gap, count", [(19.5, 0), (20.5, 1)])
def test_tie_distance_along_an_axis(tmp_path, gap, count):
    assert len(found(tmp_path, rules.latchup, TIE + far_corner(2 + gap, 2))) == count


@pytest.mark.parametrize(
    "x, y, count",
    [(14.0, 14.0, 0), (14.6, 14.6, 1), (18.0, 7.5, 0), (18.9, 7.8, 1)],
)
def test_tie_distance_off_the_axes(tmp_path, x, y, count):
    # 19.80, 20.65, 19.50 and 20.45 um from the tie corner
    assert len(found(tmp_path, rules.latchup, TIE + far_corner(2 + x, 2 + y))) == count


@pytest.mark.parametrize("length, count", [(9.5, 0), (12.0, 1)])
def test_every_part_of_the_n_area_is_checked(tmp_path, length, count):
    # the strip starts 10 um from the tie, so its centre is always within reach
    assert len(found(tmp_path, rules.latchup, TIE + n_active(12, 0, width=length))) == count


def test_n_area_in_nwell_is_not_checked(tmp_path):
    nwell = [(NWELL, (30, -2, 36, 4))]
    assert len(found(tmp_path, rules.latchup, TIE + n_active(32, 0))) == 1
    assert found(tmp_path, rules.latchup, TIE + n_active(32, 0) + nwell) == []


def test_tie_in_nwell_does_not_count(tmp_path):
    nwell = [(NWELL, (-2, -2, 4, 4))]
    assert len(found(tmp_path, rules.latchup, TIE + nwell + n_active(10, 0))) == 1


def test_blocked_activ_is_not_n_plus(tmp_path):
    assert found(tmp_path, rules.latchup, TIE + n_active(30, 0) + [(NSD_BLOCK, (29, -1, 33, 3))]) == []
    assert found(tmp_path, rules.latchup, TIE + n_active(30, 0) + [(PWELL_BLOCK, (29, -1, 33, 3))]) == []


def test_n_area_without_any_tie_fails(tmp_path):
    assert len(found(tmp_path, rules.latchup, n_active(0, 0))) == 1


# WIDE-METAL SPACING

def lines(layer, width, space, run, length=None, other=0.2):
    """A wide line and a line beside it, facing each other over the run."""
    length = length or max(run, 2.0)
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + other, run))]


@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 1)])
def test_metal2_space_beside_a_wide_line(tmp_path, space, count):
    assert len(found(tmp_path, rules.wide_metal, lines(METAL2, 0.5, space, 2.0))) == count


@pytest.mark.parametrize("width, count", [(0.38, 0), (0.40, 1)])
def test_metal2_width_limit(tmp_path, width, count):
    assert len(found(tmp_path, rules.wide_metal, lines(METAL2, width, 0.23, 2.0))) == count


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_metal2_short_run_is_not_the_wide_rule(tmp_path, run, count):
    assert len(found(tmp_path, rules.wide_metal, lines(METAL2, 0.5, 0.23, run, length=2.0))) == count


@pytest.mark.parametrize("layer", UPPER_METALS)
def test_upper_metals_follow_metal2(tmp_path, layer):
    assert found(tmp_path, rules.wide_metal, lines(layer, 0.5, 0.25, 2.0)) == []
    assert len(found(tmp_path, rules.wide_metal, lines(layer, 0.5, 0.23, 2.0))) == 1


@pytest.mark.parametrize(
    "layer, width, space, count",
    [(METAL1, 0.5, 0.23, 0), (METAL1, 0.5, 0.21, 1), (METAL1, 0.28, 0.21, 0), (METAL1, 0.32, 0.21, 1),
     (METAL2, 0.32, 0.21, 0)],
)
def test_metal1_has_its_own_limits(tmp_path, layer, width, space, count):
    assert len(found(tmp_path, rules.wide_metal, lines(layer, width, space, 2.0))) == count


def test_other_layers_are_not_checked(tmp_path):
    assert found(tmp_path, rules.wide_metal, lines((10, 2), 0.5, 0.1, 2.0)) == []
    assert found(tmp_path, rules.wide_metal, lines((11, 0), 0.5, 0.1, 2.0)) == []


def test_two_wide_lines_count_once(tmp_path):
    violations = found(tmp_path, rules.wide_metal, lines(METAL2, 0.5, 0.23, 2.0, other=0.5))
    assert len(violations) == 1
    assert "M2.e Metal2" in violations[0]


@pytest.mark.parametrize("layer", [METAL1, METAL2, *UPPER_METALS])
@pytest.mark.parametrize(
    "width, space, run, count",
    [(10.5, 0.65, 10.5, 0), (10.5, 0.55, 10.5, 1), (9.5, 0.55, 10.5, 0), (10.5, 0.55, 9.5, 0)],
)
def test_very_wide_lines(tmp_path, layer, width, space, run, count):
    violations = found(tmp_path, rules.wide_metal, lines(layer, width, space, run, length=12.0, other=1.0))
    assert len(violations) == count
    assert all(".f Metal" in line for line in violations)


@pytest.mark.parametrize(
    "width, space, run, count",
    [(5.5, 5.2, 55.0, 0), (5.5, 4.8, 55.0, 1), (4.8, 4.8, 55.0, 0), (5.5, 4.8, 45.0, 0)],
)
def test_topmetal2(tmp_path, width, space, run, count):
    violations = found(tmp_path, rules.wide_metal, lines(TOPMETAL2, width, space, run, length=60.0, other=2.0))
    assert len(violations) == count
    assert all("TM2.bR TopMetal2" in line for line in violations)


def test_topmetal2_under_an_inductor_is_not_wide(tmp_path):
    boxes = lines(TOPMETAL2, 5.5, 4.8, 55.0, length=60.0, other=2.0) + [(INDUCTOR, (-1, -1, 6.5, 61))]
    assert found(tmp_path, rules.wide_metal, boxes) == []


# COMMAND LINE

def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "enkolo.rules", *map(str, args)], cwd=ROOT, capture_output=True, text=True
    )


def test_command_prints_violations_and_counts(tmp_path):
    path = write(tmp_path / "column.gds", TIE + n_active(22.5, 0) + lines(METAL2, 0.5, 0.23, 2.0))
    result = run(path)
    assert result.returncode == 0, result.stderr
    output = result.stdout.splitlines()
    assert output[-3:] == ["lu_b_violations = 1", "wide_metal_violations = 1", "violations = 2"]
    assert any("LU.b" in line and "N+ Activ" in line for line in output[:-3])
    assert any("M2.e Metal2" in line for line in output[:-3])


def test_command_on_a_clean_layout(tmp_path):
    path = write(tmp_path / "column.gds", TIE + n_active(10, 0) + lines(METAL2, 0.5, 0.25, 2.0))
    result = run(path, "TOP")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lu_b_violations = 0", "wide_metal_violations = 0", "violations = 0"]


def test_command_fails_on_bad_input(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    (tmp_path / "blank.gds").write_bytes(b"")
    write(tmp_path / "empty.gds", [])
    layout = db.Layout()
    layout.write(str(tmp_path / "nocells.gds"))
    write(tmp_path / "column.gds", TIE)
    layout = db.Layout()
    layout.create_cell("A").shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 100, 100))
    layout.create_cell("B").shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "two_tops.gds"))
    layout = db.Layout()
    layout.dbu = 0.01
    layout.create_cell("TOP").shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 50, 200))
    layout.write(str(tmp_path / "coarse.gds"))

    for name, *top in [
        ("absent.gds",),
        ("garbled.gds",),
        ("blank.gds",),
        ("empty.gds",),
        ("nocells.gds",),
        ("column.gds", "NOPE"),
        ("two_tops.gds",),
        ("coarse.gds",),
    ]:
        result = run(tmp_path / name, *top)
        assert result.returncode != 0, name
        assert "rules:" in result.stderr, name
        assert "violations =" not in result.stdout, name

    assert run(tmp_path / "two_tops.gds", "B").returncode == 0


def test_command_checks_the_layout_against_the_netlist(tmp_path):
    path = write(tmp_path / "column.gds", TIE + n_active(10, 0))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for text, (x, y) in (("vdd", (0, 0)), ("OUT", (1, 1))):
        top.shapes(layout.layer(*METAL2)).insert(db.Text(text, x, y))
    layout.write(str(path))
    good = tmp_path / "good.spice"
    good.write_text("* cell\n.subckt TOP vdd out\n.ends\n")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt TOP vdd out inp\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit vdd out\n.ends\n")

    assert run(path, "--netlist", good).returncode == 0
    for netlist in (wrong, other, tmp_path / "absent.spice"):
        result = run(path, "--netlist", netlist)
        assert result.returncode == 1 and "rules:" in result.stderr, netlist
        assert "violations =" not in result.stdout
    assert run(path, "--netlist").returncode == 2


def test_load_raises_on_a_missing_layout(tmp_path):
    with pytest.raises(RuleError):
        rules.load(tmp_path / "absent.gds")
