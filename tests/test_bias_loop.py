from pathlib import Path

import pytest

from enkolo.bias_loop import split_core
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


@pytest.mark.parametrize("case", ["core_hierarchy.spice", "core_flat.spice"])
def test_only_the_amplifier_outputs_move_to_the_drive_net(case):
    split = split_core((CASES / case).read_text())
    lines = lines_of(split)
    header = split.splitlines()[0].split()
    assert header[:2] == [".subckt", "core_split"] and header[-2:] == ["vbp", "vbp_drive"]
    moved = sorted(name for name, tokens in lines.items() if "vbp_drive" in tokens[1:5])
    kept = sorted(name for name, tokens in lines.items() if "vbp" in tokens[1:5])
    if case == "core_hierarchy.spice":
        assert moved == ["xbank_bias_xm10", "xbank_bias_xm8"]
        assert kept == ["xbank_bias_xm12", "xbank_bias_xm33"]
    else:
        assert moved == ["x0", "x3", "x4", "x7"]
        assert kept == ["cw1", "x9"]


def test_split_keeps_every_device_and_its_sizes():
    split = split_core((CASES / "core_hierarchy.spice").read_text())
    lines = lines_of(split)
    assert lines["xbank_bias_xm12"][-3:] == ["w=10u", "l=10u", "ng=2"]
    assert lines["xbank_bias_xr1"][1:5] == ["xbank_bias_drain_a", "xbank_bias_tap_a", "vss", "rppd"]
    assert lines["xota_xcc1"][1:3] == ["xota_nz1", "out"]
    assert len(lines) == 18


def test_split_refuses_what_it_cannot_do():
    text = (CASES / "core_hierarchy.spice").read_text()
    with pytest.raises(BenchError):
        split_core(text.replace("XM8 vbp tap_a", "XM8 other tap_a"))
    with pytest.raises(BenchError):
        split_core(text.replace("mirror", "nokit"))
    with pytest.raises(BenchError):
        split_core(text.replace(".ends core", ""))
    with pytest.raises(BenchError):
        split_core(text.replace(".subckt core vdd vss", ".subckt core vbp vss"))
