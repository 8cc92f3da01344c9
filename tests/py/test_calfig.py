"""Tests of the cal bench's measurement (benches/post/calfig.py) on waveforms with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import calfig  # noqa: E402
from spectrum import MeasureError  # noqa: E402

T = np.linspace(0, 31e-6, 31001)


def step(at, high=1.8):
    return np.where(T >= at, high, 0.0)


def waves(done_at=25e-6, trimmed=0.4e-3, bias_settle=1.5e-6, code1=0b101101, code2=0b010011):
    col = {}
    col["vdd"] = np.clip(T / 1e-6, 0, 1) * 1.8                      # 90% at 0.9 us
    col["rst_n"] = step(2e-6)
    col["cal_done"] = step(done_at) if done_at else np.zeros_like(T)
    searching = T < (done_at or np.inf)
    vout = np.where(searching, 5e-3, trimmed)
    col["vout"] = vout + 1e-4 * np.sin(2 * np.pi * 5e6 * T)          # ripple averages out
    col["vbn"] = 0.7 - 0.05 * (T < bias_settle)
    col["vbp"] = np.full_like(T, 1.1)
    col["vbd"] = np.full_like(T, 0.45)
    col["cm1"] = 0.9 + 0.2 * (T < 1.2e-6)
    col["cm2"] = np.full_like(T, 0.9)
    # every bit is inverted while the search runs
    for k in range(6):
        for name, code in (("t1", code1), ("t2", code2)):
            bit = 1.8 * ((code >> k) & 1)
            col[f"{name}{k}"] = np.where(searching, 1.8 - bit, bit)
    return col


def run(col, **kw):
    return calfig.figures(T, col, 200e-9, 3e-6, 400e-9, 6.5e-6, 1e-3, **kw)


def write(path, col, columns=calfig.COLUMNS):
    with open(path, "w") as stream:
        for i, t in enumerate(T[::10]):
            stream.write(" ".join(f"{t:.9e} {col[name][10 * i]:.9e}" for name in columns) + "\n")


def test_known_answers():
    figs = run(waves())
    assert figs["cycles"] == pytest.approx((25e-6 - 2e-6) / 200e-9, abs=0.05)
    assert figs["offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figs["startup_us"] == pytest.approx(1.5 - 0.9, abs=0.01)
    assert (figs["code1"], figs["code2"]) == (0b101101, 0b010011)
    assert "offset_untrimmed_mv" not in figs


def test_signs_and_scale_are_kept():
    figs = run(waves(trimmed=-0.8e-3, code1=0b010011, code2=0b101101))
    assert figs["offset_mv"] == pytest.approx(-0.8, abs=0.01)
    assert (figs["code1"], figs["code2"]) == (0b010011, 0b101101)


def test_startup_takes_the_slowest_signal_in_either_order():
    a = waves()
    a["cm2"] = 0.9 + 0.1 * (T < 3.0e-6)
    b = waves()
    b["cm1"], b["cm2"] = a["cm2"], b["cm1"]
    assert run(a)["startup_us"] == pytest.approx(2.1, abs=0.01)
    assert run(b)["startup_us"] == pytest.approx(2.1, abs=0.01)


def test_startup_waits_for_the_dac_gate_line():
    col = waves()
    col["vbd"] = 0.45 - 0.002 * (T < 4.0e-6)                      # 2 mV low until 4 us
    assert run(col)["startup_us"] == pytest.approx(4.0 - 0.9, abs=0.01)
    col["vbd"] = 0.45 - 0.0003 * (T < 4.0e-6)                     # inside the 0.5 mV tolerance
    assert run(col)["startup_us"] == pytest.approx(1.5 - 0.9, abs=0.01)


def test_calibration_that_never_ends_prints_failing_figures():
    figs = run(waves(done_at=None))
    assert figs["cycles"] == 1e9 and figs["offset_mv"] == 999.0


def test_late_end_short_data_and_no_release_fail():
    with pytest.raises(MeasureError):
        run(waves(done_at=28e-6))                                  # window ends at 31.4 us
    with pytest.raises(MeasureError):
        calfig.figures(T, waves(), 200e-9, 30e-6, 400e-9, 6.5e-6, 1e-3)  # window past the data
    col = waves()
    col["rst_n"] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        run(col)


def test_file_gives_the_known_answers(tmp_path, capsys):
    write(tmp_path / "cal.dat", waves())
    assert calfig.main(["--data", str(tmp_path / "cal.dat"), "--final-at", "6.5e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(0.4, abs=0.01)
    assert float(printed["cycles"]) == pytest.approx(115, abs=0.05)
    assert (int(printed["code1"]), int(printed["code2"])) == (0b101101, 0b010011)


def test_missing_garbled_and_short_files_fail(tmp_path):
    assert calfig.main(["--data", str(tmp_path / "none.dat"), "--final-at", "6.5e-6"]) == 1
    write(tmp_path / "narrow.dat", waves(), calfig.COLUMNS[:-1])
    assert calfig.main(["--data", str(tmp_path / "narrow.dat"), "--final-at", "6.5e-6"]) == 1
    garbled = tmp_path / "garbled.dat"
    write(garbled, waves())
    lines = garbled.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    garbled.write_text("\n".join(lines) + "\n")
    assert calfig.main(["--data", str(garbled), "--final-at", "6.5e-6"]) == 1


def test_search_file_gives_cycles_and_codes_in_either_code_order(tmp_path, capsys):
    for code1, code2 in ((0b101101, 0b010011), (0b010011, 0b101101)):
        write(tmp_path / "search.dat", waves(code1=code1, code2=code2), calfig.SEARCH_COLUMNS)
        assert calfig.main(["--search", "--data", str(tmp_path / "search.dat")]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["cycles"]) == pytest.approx(115, abs=0.05)
        assert (int(printed["code1"]), int(printed["code2"])) == (code1, code2)


def test_search_that_never_ends_prints_failing_cycles(tmp_path, capsys):
    write(tmp_path / "search.dat", waves(done_at=None), calfig.SEARCH_COLUMNS)
    assert calfig.main(["--search", "--data", str(tmp_path / "search.dat")]) == 0
    assert capsys.readouterr().out.split() == ["cycles", "=", "1e+09"]


def test_search_with_short_or_missing_data_fails(tmp_path):
    write(tmp_path / "narrow.dat", waves(), calfig.SEARCH_COLUMNS[:-1])
    assert calfig.main(["--search", "--data", str(tmp_path / "narrow.dat")]) == 1
    assert calfig.main(["--search", "--data", str(tmp_path / "none.dat")]) == 1
    write(tmp_path / "late.dat", waves(done_at=29e-6), calfig.SEARCH_COLUMNS)
    assert calfig.main(["--search", "--data", str(tmp_path / "late.dat")]) == 1
