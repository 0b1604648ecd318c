from pathlib import Path

import pytest

from enkolo.bias_loop import split_subcircuit
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_only_the_drivers_move_to_the_drive_net():
    split = lines_of(split_subcircuit((CASES / "split_bias.spice").read_text()))
    assert split[0] == [".subckt", "bias_split", "vdd", "vss", "vbp", "vbpc", "vtrack", "vbp_drive"]
    drains = {tokens[0]: tokens[1] for tokens in split[1:-1] if not tokens[0].startswith("+")}
    assert drains == {"XM1": "inner", "XM8": "vbp_drive", "XM10": "vbp_drive", "XM12": "vdd", "XM32": "vbp"}
    gates = {tokens[0]: tokens[2] for tokens in split[1:-1] if not tokens[0].startswith("+")}
    assert gates["XM1"] == "vbp" and gates["XM12"] == "vbp"
    assert ["+", "ng=4"] in split
    assert split[-1] == [".ends", "bias_split"]


def test_the_other_subcircuit_is_left_alone():
    split = split_subcircuit((CASES / "split_bias.spice").read_text())
    assert "other" not in split


def test_split_refuses_what_it_cannot_do():
    text = (CASES / "split_bias.spice").read_text()
    with pytest.raises(BenchError):
        split_subcircuit(text, subcircuit="nokit")
    with pytest.raises(BenchError):
        split_subcircuit(text, drivers=("xm8", "xm99"))
    with pytest.raises(BenchError):
        split_subcircuit(text, drivers=("xm1",))
    with pytest.raises(BenchError):
        split_subcircuit(text.replace(".ends\n", ""))
