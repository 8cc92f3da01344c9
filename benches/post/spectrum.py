"""Spectral figures of the tone and tones benches, read from the waveforms that their decks write.

The filter's output is a sampled-data signal: OTA2 settles once per half clock period (fs = 10 MHz),
and the ADC that follows samples it near the end of each phase. So the output is read once per
1/fs, `offset` seconds after each clock edge, over a coherent window of whole input periods, and
transformed with a plain DFT (no window function: every tone sits on a bin).

Figures:
  gain_db    fundamental of the output over fundamental of the input (both differential)
  thd_dbc    harmonics 2..9 of the fundamental against it (harmonic 49 of 100 kHz is the image bin
             at f_clk - f_in = 4.9 MHz, so the sum stops below the image)
  image_dbc  the bin at f_clk - f_in = fs/2 - f_in against the fundamental
  f3db_khz   (tones) the -3 dB frequency against DC of the second-order fit through the tones: an
             all-delayed biquad b / (z^2 + a1 z + a0) has 1/|H|^2 = c0 + c1 cos(w) + c2 cos(w)^2 on
             the unit circle, so three or more tones fix its magnitude, and the -3 dB point follows
             from a quadratic in cos(w)
  settle_ns  (tone) the latest time after a clock edge, over every phase of the window, at which the
             output still differs from its value at the read instant by more than --band of the
             output's peak amplitude: the ADC may sample from then until the next edge

Usage (as a bench's post script; SIGNOFF_DIR is the run folder, where the deck wrote its data):
  python3 benches/post/spectrum.py tone  --data FILE --fin 100e3 --t0 T --fs 10e6 --n 100
  python3 benches/post/spectrum.py tones --data FILE --tones 100e3,400e3,500e3,600e3 --t0 T ...
The data file is ngspice's wrdata output: columns (time, vin_diff, time, vout_diff, time, cal_done).
CAL_DONE must have risen above vdd/2 (SIGNOFF_VDD, or --vdd) by --done-by seconds; if it has not,
the calibration never ended and the figures printed are failing ones (gain_db = -999, thd_dbc,
image_dbc and settle_ns = 999, f3db_khz = 0), never a measurement of a filter still in calibration.
Any missing, short, garbled or non-finite input is an error (exit 1), never a figure.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure."""


def read_wrdata(path, columns=2):
    """Time and the signal columns of an ngspice wrdata file (each vector is written as time, value)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            if len(values) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 4:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def sample(time, value, t0, fs, n):
    """The waveform at t0 + k/fs, k = 0..n-1, linearly interpolated. The window must lie inside the data."""
    instants = t0 + np.arange(n) / fs
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"the window {instants[0]:.4g}..{instants[-1]:.4g} s lies outside the data "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, value)


def bin_of(frequency, fs, n):
    """The DFT bin of a frequency; it must fall on a bin (a coherent window) below fs/2."""
    exact = frequency * n / fs
    index = round(exact)
    if abs(exact - index) > 1e-6 or not 0 < index < n / 2:
        raise MeasureError(f"{frequency:g} Hz is not on a bin of a {n}-point window at {fs:g} Hz")
    return index


def amplitude(x, index):
    """Peak amplitude of the component in bin `index` of a real sequence (coherent, no window)."""
    return 2.0 * abs(np.fft.rfft(x)[index]) / len(x)


def db(ratio):
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio:g} has no value in dB")
    return 20.0 * math.log10(ratio)


def tone_figures(vin, vout, fin, fs, harmonics=range(2, 10)):
    """gain_db, thd_dbc, image_dbc of one tone from the sampled input and output sequences."""
    n = len(vout)
    if len(vin) != n:
        raise MeasureError("input and output sequences differ in length")
    k = bin_of(fin, fs, n)
    fundamental_in, fundamental_out = amplitude(vin, k), amplitude(vout, k)
    image_bin = bin_of(fs / 2 - fin, fs, n)
    power = 0.0
    for h in harmonics:
        if h * k >= n / 2 or h * k == image_bin:
            raise MeasureError(f"harmonic {h} of bin {k} is past the band or on the image bin")
        power += amplitude(vout, h * k) ** 2
    return {
        "gain_db": db(fundamental_out / fundamental_in),
        "thd_dbc": db(math.sqrt(power) / fundamental_out) if power > 0 else -300.0,
        "image_dbc": db(max(amplitude(vout, image_bin), 1e-15) / fundamental_out),
    }


def tone_gains(vin, vout, tones, fs):
    """{frequency: gain in dB} of each tone of a multi-tone input."""
    n = len(vout)
    bins = [bin_of(f, fs, n) for f in tones]
    if len(set(bins)) != len(bins):
        raise MeasureError("two tones share a bin")
    return {f: db(amplitude(vout, b) / amplitude(vin, b)) for f, b in zip(tones, bins)}


# the largest misfit of a second-order magnitude that a measurement may show, relative to 1/|H|^2
MISFIT = 0.02


def magnitude_fit(freqs, gains, fs=10e6):
    """c0, c1, c2 of 1/|H|^2 = c0 + c1 x + c2 x^2 with x = cos(2 pi f / fs), least squares in the
    relative error of 1/|H|^2. Gains are linear magnitudes."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(freqs) < 3 or len(freqs) != len(gains):
        raise MeasureError("the fit needs at least three tones, each with its gain")
    if len(set(freqs)) != len(freqs):
        raise MeasureError("two tones share a frequency")
    if not np.all(np.isfinite(gains)) or not np.all(gains > 0):
        raise MeasureError("a gain is zero, negative or not finite")
    if not np.all((freqs > 0) & (freqs < fs / 2)):
        raise MeasureError("a tone lies outside 0 .. fs/2")
    x = np.cos(2 * math.pi * freqs / fs)
    y = 1 / gains**2
    basis = np.column_stack([np.ones_like(x), x, x**2]) / y[:, None]
    coeffs, *_ = np.linalg.lstsq(basis, np.ones_like(y), rcond=None)
    misfit = np.max(np.abs(basis @ coeffs - 1))
    if misfit > MISFIT:
        raise MeasureError(f"the gains are not a second-order response (misfit {misfit:.3g})")
    return coeffs


def f3db_of(coeffs, fs=10e6):
    """The lowest frequency where 1/|H|^2 of the fit is twice its DC value."""
    c0, c1, c2 = coeffs
    dc = c0 + c1 + c2
    if not dc > 0:
        raise MeasureError("the fit has no positive DC gain")
    # c2 x^2 + c1 x + (c0 - 2 dc) = 0, x = cos(w) in (-1, 1)
    roots = np.roots([c2, c1, c0 - 2 * dc]) if abs(c2) > 1e-300 else np.array([(2 * dc - c0) / c1])
    found = [r.real for r in np.atleast_1d(roots) if abs(r.imag) < 1e-9 * max(1, abs(r.real)) and -1 < r.real < 1]
    if not found:
        raise MeasureError("the fit never falls 3 dB below its DC gain")
    return math.acos(max(found)) * fs / (2 * math.pi)


def fit_f3db(freqs, gains, fs=10e6):
    """-3 dB frequency against DC, and the DC gain, of the second-order fit through the tones."""
    coeffs = magnitude_fit(freqs, gains, fs)
    return f3db_of(coeffs, fs), 1 / math.sqrt(sum(coeffs))


def settle_time(time, value, t0, fs, n, band):
    """Worst settling time after the phase edges (seconds): each phase starts at the edge before its
    read instant t0 + k/fs and is settled from the last time that |v - v(read)| exceeds band."""
    period = 1.0 / fs
    first_edge = math.floor(t0 * fs + 1e-9) * period
    if not 0 < t0 - first_edge < period or band <= 0:
        raise MeasureError("the read instant must lie inside a phase and the band must be positive")
    worst = None
    for k in range(n):
        edge, read = first_edge + k * period, t0 + k * period
        inside = (time >= edge) & (time <= read)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"the phase at {edge:.6g} s has too few points to show its settling")
        t, v = time[inside], value[inside]
        final = float(np.interp(read, time, value))
        outside = np.nonzero(np.abs(v - final) > band)[0]
        settled = edge if not len(outside) else float(t[min(outside[-1] + 1, len(t) - 1)])
        worst = settled - edge if worst is None else max(worst, settled - edge)
    return worst


def data_path(name):
    """A data file's path: as given if absolute, else in the run folder $SIGNOFF_DIR (or here)."""
    return name if os.path.isabs(name) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def emit(figures):
    """Print figures as the sign-off reads them, 'name = number'."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(name, compute):
    """Print the figures that compute() returns; a measurement error fails the run."""
    try:
        figures = compute()
    except (MeasureError, ValueError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    emit(figures)
    return 0


FAILING = {"gain_db": -999.0, "thd_dbc": 999.0, "image_dbc": 999.0, "f3db_khz": 0.0, "settle_ns": 999.0}


def done_time(time, done, vdd):
    """First time CAL_DONE rises through vdd/2, or None."""
    above = np.nonzero(done > vdd / 2)[0]
    return float(time[above[0]]) if len(above) else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["tone", "tones"])
    parser.add_argument("--data", required=True, help="wrdata file; relative to $SIGNOFF_DIR if set")
    parser.add_argument("--fin", type=float, default=100e3)
    parser.add_argument("--tones", default="")
    parser.add_argument("--t0", type=float, required=True, help="first sample instant, s")
    parser.add_argument("--fs", type=float, default=10e6)
    parser.add_argument("--n", type=int, default=100)
    parser.add_argument("--done-by", type=float, required=True, help="CAL_DONE must be high by then, s")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band, share of the output's peak")
    args = parser.parse_args(argv)
    path = data_path(args.data)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("spectrum: error: no supply voltage (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1

    def compute():
        time, (vin, vout, done) = read_wrdata(path, 3)
        t_done = done_time(time, done, vdd)
        if t_done is None or t_done > args.done_by:
            print(f"* CAL_DONE was not high by {args.done_by:g} s: failing figures follow")
            keys = ["gain_db", "thd_dbc", "image_dbc", "settle_ns"] if args.what == "tone" else ["f3db_khz"]
            return {key: FAILING[key] for key in keys}
        xin, xout = (sample(time, v, args.t0, args.fs, args.n) for v in (vin, vout))
        if args.what == "tone":
            figures = tone_figures(xin, xout, args.fin, args.fs)
            peak = amplitude(xout, bin_of(args.fin, args.fs, args.n))
            figures["settle_ns"] = settle_time(time, vout, args.t0, args.fs, args.n, args.band * peak) * 1e9
            return figures
        tones = [float(word) for word in args.tones.split(",") if word]
        gains = tone_gains(xin, xout, tones, args.fs)
        figures = {f"gain_{int(round(f / 1e3))}k_db": g for f, g in gains.items()}
        f3db, dc = fit_f3db(tones, [10 ** (gains[f] / 20) for f in tones], args.fs)
        figures["f3db_khz"] = f3db / 1e3
        figures["dc_db"] = 20 * math.log10(dc)
        return figures

    return report("spectrum", compute)


if __name__ == "__main__":
    sys.exit(main())
