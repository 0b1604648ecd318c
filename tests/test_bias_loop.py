from pathlib import Path

import numpy as np
import pytest

from enkolo.bias_loop import deck, margin, split_cell, split_core
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


@pytest.mark.parametrize("case", ["core_hierarchy.spice", "core_flat.spice"])
def test_only_the_amplifier_outputs_move_to_the_drive_net(case):
    split = split_core((CASES / case).read_text())
    lines = lines_of(split)
    header = split.splitlines()[0].split()
    assert header[:2] == [".subckt", "bias_split"] and header[-2:] == ["vbp", "vbp_drive"]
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


# BANK BIAS

ROOT = Path(__file__).resolve().parent.parent


def test_bank_bias_split_moves_only_the_amplifier_outputs():
    split = split_cell((ROOT / "cells" / "bank_bias.spice").read_text(), "bank_bias")
    header = split.splitlines()[0].split()
    assert header == [".subckt", "bias_split", "vdd", "vss", "vbp", "vbpc", "vbn", "vsn", "vbp_drive"]
    lines = lines_of(split)
    moved = sorted(name for name, tokens in lines.items() if "vbp_drive" in tokens[1:5])
    assert moved == ["xm10", "xm8"]
    assert lines["xm45"][1] == "vbp" and lines["xm41"][1] == "boost_sense"


def test_loaded_deck_puts_the_load_on_vbp(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "cells" / "bank_bias.spice").read_text())
    text = deck(path, tmp_path / "header.spice", "1.2", "0.3", load="48.3p")
    assert "Cload vbp vdd 48.3p" in text
    assert "Xbias vdd 0 vbp vbpc vbn 0 vbp_drive bias_split" in text
    with pytest.raises(BenchError):
        deck(path, tmp_path / "header.spice", "1.2", "0.3", load="lots")


def write_injections(folder, open_gain, frequency, swap=False):
    """The two wrdata tables of a loop with a resistive driver and load at the break."""
    driver, load = 1e3, 10e3
    v_load = -1 / (1 + open_gain + driver / load)
    v_driver = 1 + v_load
    node = 1 / (1 / load + (1 + open_gain) / driver)
    i_load = -node / load if swap else node / load

    def table(name, vectors):
        lines = [" frequency " + " ".join(f"{label} {label}" for label in vectors)]
        for index, value in enumerate(frequency):
            parts = [f"{value:.9e}"]
            for vector in vectors.values():
                parts += [f"{vector[index].real:.9e}", f"{vector[index].imag:.9e}"]
            lines.append(" ".join(parts))
        (folder / name).write_text("\n".join(lines) + "\n")

    table("bias_loop_v.txt", {"v_driver": v_driver, "v_load": v_load})
    table("bias_loop_i.txt", {"i_load": i_load})


def test_margin_of_a_known_two_pole_loop(tmp_path):
    # 40 dB, poles at 10 kHz and 10 MHz, seen through a 1k driver into 10k
    frequency = np.logspace(1, 10, 181)
    s = 2j * np.pi * frequency
    open_gain = 110 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    write_injections(tmp_path, open_gain, frequency)
    dc_gain, crossover, phase = margin(tmp_path)
    assert dc_gain == pytest.approx(100, rel=1e-3)
    # |T| = 1 where (f / 10 kHz)^2 (1 + (f / 10 MHz)^2) = 1e4
    assert crossover == pytest.approx(0.995e6, rel=0.01)
    assert phase == pytest.approx(84.9, abs=0.3)

    # a probe current read with the wrong sign must not pass for the same loop
    write_injections(tmp_path, open_gain, frequency, swap=True)
    try:
        swapped = margin(tmp_path)
    except BenchError:
        return
    assert swapped[0] != pytest.approx(100, rel=0.1) or swapped[2] != pytest.approx(84.9, abs=5)


def test_margin_refuses_missing_or_garbled_tables(tmp_path):
    with pytest.raises(BenchError):
        margin(tmp_path)
    frequency = np.logspace(1, 10, 181)
    write_injections(tmp_path, 100 / (1 + 2j * np.pi * frequency / 1e5), frequency)
    (tmp_path / "bias_loop_i.txt").write_text((tmp_path / "bias_loop_i.txt").read_text().replace("i_load", "i_other"))
    with pytest.raises(BenchError):
        margin(tmp_path)
