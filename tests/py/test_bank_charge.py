"""Tests of the per-phase charge image (benches/post/bank_charge.py) on sequences with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import bank_charge  # noqa: E402
from spectrum import MeasureError  # noqa: E402

T, N, FIN = 100e-9, 100, 100e3
K = np.arange(N)
AMPLITUDE = 186e-15


def charges(mismatch, skew=0.0, phase=0.3):
    """Set A (even phases) has gain 1 + e/2, set B (odd phases) 1 - e/2; set B samples skew late."""
    gain = 1 + mismatch / 2 * (-1.0) ** K
    late = skew * (K % 2)
    return AMPLITUDE * gain * np.sin(2 * math.pi * FIN * (K * T + late) + phase)


def test_one_percent_set_mismatch_gives_half_of_it_as_image():
    fig = bank_charge.bank_figures(charges(0.01), FIN, T, "A")
    assert fig["image_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.01)  # -46.02 dBc
    assert fig["tone_fc"] == pytest.approx(186.0, rel=1e-3)
    assert fig["mismatch_pct"] == pytest.approx(1.0, abs=1e-3)


def test_twice_the_mismatch_is_6_db_more_image():
    fig = bank_charge.bank_figures(charges(0.02), FIN, T, "A")
    assert fig["image_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.01)  # -40 dBc
    assert fig["mismatch_pct"] == pytest.approx(2.0, abs=1e-3)


def test_the_first_set_names_the_sign_of_the_mismatch():
    assert bank_charge.bank_figures(charges(0.01), FIN, T, "B")["mismatch_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert bank_charge.bank_figures(charges(-0.01), FIN, T, "A")["mismatch_pct"] == pytest.approx(-1.0, abs=1e-3)


def test_timing_skew_alone_makes_an_image_but_no_gain_mismatch():
    # A 1 ns skew between the sets' sampling instants: image pi f_in dt = -70.1 dBc.
    fig = bank_charge.bank_figures(charges(0.0, skew=1e-9), FIN, T, "A")
    assert fig["image_dbc"] == pytest.approx(20 * math.log10(math.pi * FIN * 1e-9), abs=0.05)
    assert abs(fig["mismatch_pct"]) < 1e-6


def test_matched_sets_give_no_image():
    assert bank_charge.bank_figures(charges(0.0), FIN, T, "A")["image_dbc"] < -200


def write_meters(path, sequence, t0=2e-6, meter=10e-12, common=0.3):
    """A wrdata file of two meters whose difference steps by each charge 10-30 ns after each read."""
    reads = t0 + np.arange(len(sequence) + 1) * T
    times, levels, total = [0.0], [0.0], 0.0
    for read, step in zip(reads, sequence):
        times += [read + 10e-9, read + 30e-9]
        levels += [total, total + step]
        total += step
    times.append(reads[-1] + 20e-9)
    levels.append(total)
    grid = np.arange(0, times[-1], 1e-9)
    charge = np.interp(grid, times, levels)
    positive, negative = common + charge / meter / 2, common - charge / meter / 2
    with open(path, "w") as stream:
        for t, p, n in zip(grid, positive, negative):
            stream.write(f" {t:.12e} {p:.12e} {t:.12e} {n:.12e}\n")


def test_whole_script_reads_the_meters_at_each_phase(tmp_path, capsys):
    write_meters(tmp_path / "bank.dat", charges(0.01))
    assert bank_charge.main(["--data", str(tmp_path / "bank.dat"), "--t0", "2e-6", "--first-set", "A"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["image_dbc"]) == pytest.approx(-46.02, abs=0.02)
    assert float(printed["tone_fc"]) == pytest.approx(186.0, rel=1e-3)
    assert float(printed["mismatch_pct"]) == pytest.approx(1.0, abs=0.01)


def test_a_missing_file_fails(tmp_path):
    assert bank_charge.main(["--data", str(tmp_path / "none.dat"), "--t0", "2e-6", "--first-set", "B"]) == 1


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "bank.dat"
    write_meters(path, charges(0.01))
    text = path.read_text().split("\n")
    text[500] = "nan-ish garbage 1 2"
    path.write_text("\n".join(text))
    assert bank_charge.main(["--data", str(path), "--t0", "2e-6", "--first-set", "B"]) == 1


def test_a_window_past_the_data_fails(tmp_path):
    write_meters(tmp_path / "bank.dat", charges(0.01)[:40])
    assert bank_charge.main(["--data", str(tmp_path / "bank.dat"), "--t0", "2e-6", "--first-set", "B"]) == 1


def test_a_tone_off_its_bin_fails():
    with pytest.raises(MeasureError):
        bank_charge.bank_figures(charges(0.01)[:90], FIN, T, "A")
