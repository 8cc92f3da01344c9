"""Tests of the spectral measurement (benches/post/spectrum.py) on signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import spectrum  # noqa: E402

FS, N, FIN = 10e6, 100, 100e3
K = np.arange(N)


def sine(amplitude, f, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f * K / FS + phase)


def test_gain_of_known_amplitudes():
    vin = sine(0.5, FIN)
    fig = spectrum.tone_figures(vin, sine(0.25, FIN, 1.0), FIN, FS)
    assert fig["gain_db"] == pytest.approx(-6.0206, abs=1e-3)  # a factor of 2 is 6.02 dB
    fig = spectrum.tone_figures(vin, sine(0.5, FIN), FIN, FS)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_sign_of_output_does_not_change_gain_but_image_and_thd_are_relative():
    vin = sine(0.5, FIN)
    vout = -sine(0.5, FIN) + sine(0.5e-3, 3 * FIN) + sine(5e-3, FS / 2 - FIN)
    fig = spectrum.tone_figures(vin, vout, FIN, FS)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert fig["image_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_thd_sums_harmonics_in_power():
    vout = sine(1.0, FIN) + sine(1e-3, 2 * FIN) + sine(1e-3, 5 * FIN)
    fig = spectrum.tone_figures(sine(1.0, FIN), vout, FIN, FS)
    assert fig["thd_dbc"] == pytest.approx(20 * math.log10(math.sqrt(2) * 1e-3), abs=0.01)


def test_alternating_gain_makes_the_image():
    # Set A and set B deliver with gains 1 + e and 1 - e: the image is e of the tone.
    e = 0.01
    vout = sine(0.5, FIN) * (1 + e * (-1) ** K)
    fig = spectrum.tone_figures(sine(0.5, FIN), vout, FIN, FS)
    assert fig["image_dbc"] == pytest.approx(20 * math.log10(e), abs=0.05)


TONES = [100e3, 400e3, 500e3, 600e3]


def loop_gain(f, kq=6 / 13, k2k3=4 / 26 * 7 / 13):
    """Magnitude of an all-delayed biquad with unity DC gain."""
    z = np.exp(2j * np.pi * np.asarray(f) / FS)
    return np.abs(k2k3 / ((z - 1 + kq) * (z - 1) + k2k3))


def test_f3db_of_the_chosen_loop_on_the_tones_bench_tones():
    f3db, dc = spectrum.fit_f3db(TONES, loop_gain(TONES))
    assert f3db == pytest.approx(500.358e3, rel=1e-5)
    assert dc == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_f3db_follows_the_loop_and_not_the_gain(scale):
    # A larger k2 k3 moves the poles up; a factor of 2 in gain moves only the DC gain.
    k2k3 = 4 / 26 * 7 / 13 * scale
    up, _ = spectrum.fit_f3db(TONES, loop_gain(TONES, k2k3=k2k3))
    _, dc = spectrum.fit_f3db(TONES, 2 * loop_gain(TONES, k2k3=k2k3))
    assert (up > 500.4e3) == (scale > 1) and dc == pytest.approx(2.0, rel=1e-9)


def test_f3db_does_not_depend_on_the_order_of_the_tones():
    gains = loop_gain(TONES)
    forward, _ = spectrum.fit_f3db(TONES, gains)
    backward, _ = spectrum.fit_f3db(TONES[::-1], gains[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_f3db_from_sampled_tones():
    vin = sum(sine(0.05, f, i) for i, f in enumerate(TONES))
    vout = sum(sine(0.05 * loop_gain(f), f, i + 0.3) for i, f in enumerate(TONES))
    gains = spectrum.tone_gains(vin, vout, TONES, FS)
    f3db, _ = spectrum.fit_f3db(TONES, [10 ** (gains[f] / 20) for f in TONES])
    assert f3db == pytest.approx(500.358e3, rel=1e-5)


def test_f3db_refuses_too_few_tones_and_a_response_of_another_order():
    with pytest.raises(spectrum.MeasureError):
        spectrum.fit_f3db(TONES[:2], loop_gain(TONES[:2]))
    with pytest.raises(spectrum.MeasureError):
        spectrum.fit_f3db(TONES, [1.0, 0.2, 0.9, 0.1])


def test_incoherent_tone_is_refused():
    with pytest.raises(spectrum.MeasureError):
        spectrum.tone_figures(sine(1, 123e3), sine(1, 123e3), 123e3, FS)


def test_sampling_instants_and_window(tmp_path):
    t = np.linspace(0, 20e-6, 20001)
    vin = 0.5 * np.sin(2 * np.pi * FIN * t)
    vout = -0.25 * np.sin(2 * np.pi * FIN * t)
    path = tmp_path / "w.dat"
    np.savetxt(path, np.column_stack([t, vin, t, vout]))
    time, (a, b) = spectrum.read_wrdata(str(path))
    xa, xb = spectrum.sample(time, a, 5e-6, FS, N), spectrum.sample(time, b, 5e-6, FS, N)
    assert spectrum.tone_figures(xa, xb, FIN, FS)["gain_db"] == pytest.approx(-6.0206, abs=2e-3)
    with pytest.raises(spectrum.MeasureError):
        spectrum.sample(time, a, 15e-6, FS, N)  # the window runs past the data


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(str(tmp_path / "absent.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 1\n1e-9 nan 1e-9 2\n2e-9 1 2e-9 1\n3e-9 1 3e-9 1\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(str(bad))
    bad.write_text("0 1 0\n1 2 1\n2 3 2\n3 4 3\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(str(bad))
    bad.write_text("time v\n0 1 0 1\n")
    with pytest.raises(spectrum.MeasureError):
        spectrum.read_wrdata(str(bad))


def test_command_line_fails_on_missing_data(tmp_path):
    assert spectrum.main(["tone", "--data", str(tmp_path / "none.dat"), "--t0", "0", "--done-by", "1e-6", "--vdd", "1.8"]) == 1


def write_run(path, done_at):
    t = np.linspace(0, 20e-6, 20001)
    vin = 0.5 * np.sin(2 * np.pi * FIN * t)
    vout = 0.5 * np.sin(2 * np.pi * FIN * t - 0.3)
    done = np.where(t >= done_at, 1.8, 0.0)
    np.savetxt(path, np.column_stack([t, vin, t, vout, t, done]))


def test_command_line_measures_after_done(tmp_path, capsys):
    write_run(tmp_path / "d.dat", 1e-6)
    assert spectrum.main(["tone", "--data", str(tmp_path / "d.dat"), "--t0", "5.097e-6", "--done-by", "2e-6", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = " in out and "-999" not in out


def test_command_line_prints_failing_figures_when_done_never_rises(tmp_path, capsys):
    write_run(tmp_path / "d.dat", 30e-6)  # never within the data
    assert spectrum.main(["tone", "--data", str(tmp_path / "d.dat"), "--t0", "5.097e-6", "--done-by", "2e-6", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = -999" in out and "thd_dbc = 999" in out


def settling_wave(taus, step=0.2, peak=0.5, fs=FS, dt=0.5e-9, read=97e-9):
    """Phases that each start with a step of step x peak and settle exponentially with their own tau."""
    period = 1 / fs
    time = np.arange(0, len(taus) * period + 1e-12, dt)
    value = np.zeros_like(time)
    for k, tau in enumerate(taus):
        inside = (time >= k * period) & (time < (k + 1) * period)
        final = peak * math.sin(2 * math.pi * k / len(taus))
        value[inside] = final + step * peak * np.exp(-(time[inside] - k * period) / tau)
    return time, value, read


def test_settle_time_of_a_known_exponential():
    # A step of a fifth of the peak settles into 0.1 % of the peak after tau ln(200).
    time, value, read = settling_wave([10e-9] * 4)
    worst = spectrum.settle_time(time, value, read, FS, 4, 1e-3 * 0.5)
    assert worst == pytest.approx(10e-9 * math.log(200), abs=1e-9)


def test_settle_time_is_the_worst_phase_in_either_order():
    for taus in ([5e-9, 12e-9, 5e-9], [12e-9, 5e-9, 5e-9]):
        time, value, read = settling_wave(taus)
        assert spectrum.settle_time(time, value, read, FS, 3, 0.5e-3) == pytest.approx(12e-9 * math.log(200), abs=1e-9)


def test_settle_time_refuses_a_read_on_the_edge_and_sparse_data():
    time, value, _ = settling_wave([10e-9] * 2)
    with pytest.raises(spectrum.MeasureError):
        spectrum.settle_time(time, value, 100e-9, FS, 1, 0.5e-3)
    sparse = np.arange(0, 200e-9, 50e-9)
    with pytest.raises(spectrum.MeasureError):
        spectrum.settle_time(sparse, np.zeros_like(sparse), 97e-9, FS, 2, 0.5e-3)
