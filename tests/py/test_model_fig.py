"""Tests of the model bench's measurements (benches/post/model_fig.py) on signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import model_fig  # noqa: E402
from spectrum import MeasureError  # noqa: E402

FS = 10e6
TONES = [250e3, 500e3, 750e3, 1e6]
CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def loop_gain(f, k1=7 / 13, k2=4 / 26, k3=7 / 13, kq=6 / 13):
    z = np.exp(2j * np.pi * np.asarray(f) / FS)
    return np.abs(k1 * k2 / ((z - 1 + kq) * (z - 1) + k2 * k3))


def test_equations_give_the_documented_points():
    assert model_fig.equations_f3db(7 / 13, 4 / 26, 7 / 13, 6 / 13) == pytest.approx(500.36e3, abs=20)
    assert model_fig.equations_f3db(1, 0.0979, 1, 0.4425) == pytest.approx(637.7e3, abs=100)


def test_fit_is_exact_for_the_loop_and_finds_its_dc_gain():
    for k1 in (7 / 13, 14 / 13):
        f3db, dc = model_fig.fit_f3db(TONES, loop_gain(TONES, k1=k1))
        assert f3db == pytest.approx(500.358e3, rel=1e-6)
        assert dc == pytest.approx(k1 / (7 / 13), rel=1e-9)  # a factor of 2 in gain moves DC, not f3db


def test_fit_follows_the_corner_frequency():
    # halving k2 k3 moves the point well down; the equations and the fit agree
    f3db, _ = model_fig.fit_f3db(TONES, loop_gain(TONES, k2=2 / 26))
    assert f3db == pytest.approx(model_fig.equations_f3db(7 / 13, 2 / 26, 7 / 13, 6 / 13), rel=1e-6)
    assert f3db < 400e3


def test_fit_does_not_depend_on_the_order_of_the_tones():
    gains = loop_gain(TONES)
    forward, _ = model_fig.fit_f3db(TONES, gains)
    backward, _ = model_fig.fit_f3db(TONES[::-1], gains[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_fit_refuses_a_response_that_is_not_second_order():
    gains = loop_gain(TONES) * np.array([1, 1, 1.1, 1])
    with pytest.raises(MeasureError):
        model_fig.fit_f3db(TONES, gains)


def test_fit_refuses_too_few_tones_and_bad_gains():
    with pytest.raises(MeasureError):
        model_fig.fit_f3db(TONES[:2], loop_gain(TONES[:2]))
    with pytest.raises(MeasureError):
        model_fig.fit_f3db(TONES, [1, 0.7, float("nan"), 0.2])
    with pytest.raises(MeasureError):
        model_fig.fit_f3db(TONES, [1, 0.7, -0.4, 0.2])


def test_fit_refuses_a_response_with_no_crossing():
    with pytest.raises(MeasureError):
        model_fig.fit_f3db(TONES, [1.0, 1.0, 1.0, 1.0])


def test_fit_from_sampled_tones():
    # the tones post reads gains from a 40-sample window; the loop's response comes back
    n = 40
    k = np.arange(n)
    vin = sum(0.05 * np.sin(2 * np.pi * f * k / FS + i) for i, f in enumerate(TONES))
    gains = loop_gain(TONES)
    vout = sum(0.05 * g * np.sin(2 * np.pi * f * k / FS + i - 0.4) for i, (f, g) in enumerate(zip(TONES, gains)))
    measured = model_fig.tone_gains(vin, vout, TONES, FS)
    f3db, _ = model_fig.fit_f3db(TONES, [10 ** (measured[f] / 20) for f in TONES])
    assert f3db == pytest.approx(500.358e3, rel=1e-6)


def test_draws_have_the_kit_spread():
    params = {"c1a": 7.0, "c1b": 7.0, "c3a": 7.0, "c3b": 7.0, "cqa": 6.0, "cqb": 6.0, "c2a": 4.0, "c2b": 4.0,
              "ca": 13.0, "cb": 26.0}
    rows = model_fig.draw_caps(params, 2000, seed=3)
    spread = np.array([(row["c1a"] - row["c1b"]) / 7.0 for row in rows])
    # each set's C1 is the mean of 2 x 7 units, so the difference of two sets has sigma u sqrt(2/14)
    expected = model_fig.UNIT_SIGMA * math.sqrt(2 / 14)
    assert np.std(spread) == pytest.approx(expected, rel=0.05)
    assert model_fig.UNIT_SIGMA == pytest.approx(0.000913, rel=0.01)


def test_draws_keep_the_extracted_values_and_repeat_with_the_seed():
    params = {"c1a": 7.384, "c1b": 7.3841, "c3a": 7.384, "c3b": 7.384, "cqa": 6.33, "cqb": 6.332, "c2a": 4.0,
              "c2b": 4.0, "ca": 13.0, "cb": 26.0}
    rows = model_fig.draw_caps(params, 500, seed=1)
    assert np.mean([row["cqb"] for row in rows]) == pytest.approx(6.332, rel=1e-4)
    assert np.mean([row["c1a"] for row in rows]) == pytest.approx(7.384, rel=1e-4)
    assert model_fig.draw_caps(params, 3, seed=1) == rows[:3]
    assert model_fig.draw_caps(params, 3, seed=2) != rows[:3]


def test_draws_need_every_capacitor():
    with pytest.raises(MeasureError):
        model_fig.draw_caps({"c1a": 7.0}, 1, seed=1)


def test_worst_image_is_the_highest_in_either_order():
    assert model_fig.worst_image({0: -80.0, 1: -60.0, 2: -70.0}) == (-60.0, 1)
    assert model_fig.worst_image({0: -60.0, 1: -80.0}) == (-60.0, 0)
    assert model_fig.worst_image({0: -80.0, 1: -60.0}) == (-60.0, 1)
    with pytest.raises(MeasureError):
        model_fig.worst_image({})


def write_runs(path, runs, n=100, image=1e-3):
    k = np.arange(n)
    with open(path, "w") as stream:
        for run in range(runs):
            vin = 0.5 * np.sin(2 * np.pi * 100e3 * k / FS)
            vout = vin + 0.5 * image * (run + 1) * np.sin(2 * np.pi * (FS / 2 - 100e3) * k / FS)
            for a, b in zip(vin, vout):
                stream.write(f"{run} {a:.12e} {b:.12e}\n")


def test_image_of_the_model_runs(tmp_path, capsys):
    path = tmp_path / "runs.txt"
    write_runs(path, 3)
    assert model_fig.main(["image", "--data", str(path), "--runs", "3"]) == 0
    out = capsys.readouterr().out
    assert "image_dbc = %.6g" % (20 * math.log10(3e-3)) in out  # the third run has three times the image
    assert "image_run = 2" in out


def test_image_refuses_missing_and_garbled_runs(tmp_path):
    path = tmp_path / "runs.txt"
    write_runs(path, 3)
    assert model_fig.main(["image", "--data", str(path), "--runs", "4"]) == 1
    assert model_fig.main(["image", "--data", str(tmp_path / "none.txt"), "--runs", "1"]) == 1
    with open(path, "a") as stream:
        stream.write("2 0.1\n")
    assert model_fig.main(["image", "--data", str(path), "--runs", "3"]) == 1


def test_parameter_files(tmp_path):
    params = model_fig.read_params(os.path.join(CASES, "model_good.par"))
    assert params == {"ca": 13.0, "c1a": 7.07, "vos1": 1e-3}
    with pytest.raises(MeasureError):
        model_fig.read_params(os.path.join(CASES, "model_garbled.par"))
    with pytest.raises(MeasureError):
        model_fig.read_params(str(tmp_path / "none.par"))


def test_tones_post_fails_without_cal_done(tmp_path, monkeypatch):
    # a transient whose CAL_DONE never rose gives no figure
    t = np.arange(0, 9e-6, 1e-9)
    vin = 0.05 * np.sin(2 * np.pi * 250e3 * t)
    with open(tmp_path / "tones.dat", "w") as stream:
        for a, b in zip(t, vin):
            stream.write(f"{a:.9e} {b:.6e} {a:.9e} {b:.6e} {a:.9e} 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    args = ["tones", "--data", "tones.dat", "--tones", ",".join(map(str, TONES)), "--t0", "4.097e-6", "--n", "40",
            "--done-by", "2e-6", "--vdd", "1.8"]
    assert model_fig.main(args) == 1


def test_tones_post_reads_the_loop_from_a_transient(tmp_path, monkeypatch, capsys):
    t = np.arange(0, 9e-6, 1e-9)
    gains = loop_gain(TONES)
    vin = sum(0.05 * np.sin(2 * np.pi * f * t + i) for i, f in enumerate(TONES))
    vout = sum(0.05 * g * np.sin(2 * np.pi * f * t + i - 1.0) for i, (f, g) in enumerate(zip(TONES, gains)))
    done = np.where(t > 1.4e-6, 1.8, 0.0)
    with open(tmp_path / "tones.dat", "w") as stream:
        for row in zip(t, vin, t, vout, t, done):
            stream.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    args = ["tones", "--data", "tones.dat", "--tones", ",".join(map(str, TONES)), "--t0", "4.097e-6", "--n", "40",
            "--done-by", "2e-6", "--vdd", "1.8"]
    assert model_fig.main(args) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f3db_tr_khz"]) == pytest.approx(500.358, rel=1e-5)
    assert float(figures["gain_tr_500k_db"]) == pytest.approx(20 * math.log10(gains[1]), abs=1e-4)


def test_written_curve_is_the_fit_and_falls_3_db_at_its_corner(tmp_path):
    coeffs = model_fig.magnitude_fit(TONES, loop_gain(TONES))
    model_fig.write_curve(str(tmp_path / "curve.dat"), coeffs)
    freqs, gains = np.loadtxt(tmp_path / "curve.dat", unpack=True)
    assert gains[0] == pytest.approx(0.0, abs=1e-3)
    assert np.interp(500.358e3, freqs, gains) == pytest.approx(-3.0103, abs=0.01)
