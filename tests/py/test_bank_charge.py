"""Tests of the bank bench's figures (benches/post/bank_charge.py) on sequences and netlists with known
answers."""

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


# 20 phases with the input at VCM from 2 us: set A delivers 0.5 fC, set B 0.1 fC
ZERO = np.tile([0.5e-15, 0.1e-15], 10)

NETLIST = """* two sides of a small bank
.subckt sampbank INP INN VGP VGN VCM VSS
X0 rap lc1ap sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 ran lc1an sky130_fd_pr__cap_mim_m3_1
+ l=5 w=5
C0 lcqbp lc1bn 10.2f
C1 lcqbn lc1bp 0.8f
C2 rap VSS 3.21e-14
C3 ran VSS 2.54e-14
C4 VCM VGP 1f
C5 VGN VCM 1e-15
C6 lc1ap lc1an 5f
C7 rbp rbn 2f
C8 INP INN 0.1f
C9 VSS VSS 4f
.ends
"""


def arguments(tmp_path):
    return ["--data", str(tmp_path / "bank.dat"), "--t0", "2e-6", "--zero-data", str(tmp_path / "zero.dat"),
            "--zero-t0", "2e-6", "--first-set", "A"]


def run_main(tmp_path, netlist=NETLIST, data=True, extra=()):
    if data:
        write_meters(tmp_path / "bank.dat", charges(0.01))
        write_meters(tmp_path / "zero.dat", ZERO)
    (tmp_path / "bank.spice").write_text(netlist)
    return bank_charge.main([*arguments(tmp_path), "--netlist", str(tmp_path / "bank.spice"), *extra])


def test_whole_script_reads_the_meters_at_each_phase(tmp_path, capsys):
    assert run_main(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["image_dbc"]) == pytest.approx(-46.02, abs=0.02)
    assert float(printed["tone_fc"]) == pytest.approx(186.0, rel=1e-3)
    assert float(printed["mismatch_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["q_zero_diff_fc"]) == pytest.approx(0.3, abs=1e-3)
    assert float(printed["side_cap_diff_ff"]) == pytest.approx(9.4, abs=1e-6)


def test_zero_input_charge_is_the_mean_of_both_sets_with_its_sign():
    assert bank_charge.zero_charge(ZERO) == pytest.approx(0.3, rel=1e-9)
    assert bank_charge.zero_charge(-ZERO[::-1]) == pytest.approx(-0.3, rel=1e-9)


def test_a_zero_window_of_one_set_alone_fails():
    with pytest.raises(MeasureError):
        bank_charge.zero_charge(ZERO[:5])


def capacitors(text):
    return bank_charge.cell_capacitors(text, "sampbank")


def test_largest_side_difference_and_its_pair():
    difference, pair, twin = bank_charge.side_difference(capacitors(NETLIST))
    assert difference == pytest.approx(9.4, abs=1e-9)
    assert {pair, twin} == {frozenset({"lcqbp", "lc1bn"}), frozenset({"lcqbn", "lc1bp"})}


def test_the_worst_pair_wins_in_either_order():
    # rap-VSS 32.1 fF against ran-VSS 25.4 (6.7) and VCM-VGP against VCM-VGN, larger on either side
    for first, second in ((32.1, 25.4), (25.4, 32.1)):
        for gp, gn in ((8.0, 1.0), (1.0, 8.0)):
            text = (f".subckt sampbank VCM VGP VGN VSS\nC0 rap VSS {first}f\nC1 ran VSS {second}f\n"
                    f"C2 VCM VGP {gp}f\nC3 VCM VGN {gn}f\n.ends\n")
            assert bank_charge.side_difference(capacitors(text))[0] == pytest.approx(7.0, abs=1e-9)
            text = text.replace(f"{gp}f", "3.3f").replace(f"{gn}f", "3.3f")
            assert bank_charge.side_difference(capacitors(text))[0] == pytest.approx(6.7, abs=1e-9)


def test_a_mim_unit_more_on_one_side_counts_its_whole_value():
    text = NETLIST.replace("C0 ", "X9 rap lc1ap sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\nC0 ")
    # 2 fF/um^2 x 5.15 um x 5.15 um
    assert bank_charge.side_difference(capacitors(text))[0] == pytest.approx(53.045, abs=1e-6)


def test_parallel_capacitors_add_and_shared_pairs_match_themselves():
    pairs = capacitors(NETLIST + ".subckt other a b\nC0 a b 1p\n.ends\n")
    assert pairs[frozenset({"lc1ap", "lc1an"})] == pytest.approx(5e-15)
    assert frozenset({"VSS"}) not in pairs
    assert bank_charge.mirror_net("INP") == "INN" and bank_charge.mirror_net("rbn") == "rbp"
    assert bank_charge.mirror_net("VCM") == "VCM" and bank_charge.mirror_net("P1E") == "P1E"


@pytest.mark.parametrize("text", [
    NETLIST.replace("10.2f", "ten"),
    NETLIST.replace("C0 lcqbp lc1bn 10.2f", "C0 lcqbp lc1bn"),
    NETLIST.replace(".subckt sampbank", ".subckt sampbank2"),
    NETLIST.replace(".ends", ""),
    NETLIST.replace("lc1an", "lc1ax"),
    NETLIST.replace("l=5 w=5", "l=5"),
    ".subckt sampbank a b\nR0 a b 1k\n.ends\n",
])
def test_a_garbled_netlist_fails(tmp_path, text):
    assert run_main(tmp_path, text) == 1


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_meters(tmp_path / "bank.dat", charges(0.01))
    write_meters(tmp_path / "zero.dat", ZERO)
    assert bank_charge.main(arguments(tmp_path)) == 1
    assert run_main(tmp_path, extra=["--netlist", str(tmp_path / "none.spice")]) == 1


@pytest.mark.parametrize("name", ["bank.dat", "zero.dat"])
def test_a_missing_file_fails(tmp_path, name):
    write_meters(tmp_path / "bank.dat", charges(0.01))
    write_meters(tmp_path / "zero.dat", ZERO)
    (tmp_path / name).unlink()
    assert run_main(tmp_path, data=False) == 1


@pytest.mark.parametrize("name", ["bank.dat", "zero.dat"])
def test_a_garbled_file_fails(tmp_path, name):
    write_meters(tmp_path / "bank.dat", charges(0.01))
    write_meters(tmp_path / "zero.dat", ZERO)
    text = (tmp_path / name).read_text().split("\n")
    text[500] = "nan-ish garbage 1 2"
    (tmp_path / name).write_text("\n".join(text))
    assert run_main(tmp_path, data=False) == 1


@pytest.mark.parametrize("tone, zero", [(40, 20), (100, 12)])
def test_a_window_past_the_data_fails(tmp_path, tone, zero):
    write_meters(tmp_path / "bank.dat", charges(0.01)[:tone])
    write_meters(tmp_path / "zero.dat", ZERO[:zero])
    assert run_main(tmp_path, data=False) == 1


def test_a_tone_off_its_bin_fails():
    with pytest.raises(MeasureError):
        bank_charge.bank_figures(charges(0.01)[:90], FIN, T, "A")
