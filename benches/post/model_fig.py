"""Figures of the model bench: the -3 dB point from a few tones, capacitor draws, the worst image.

The -3 dB point comes from the second-order fit of spectrum.py (fit_f3db), which serves the
transistors' short transient, the model's own output and the tones bench alike.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import (MeasureError, bin_of, data_path, done_time, f3db_of, fit_f3db, magnitude_fit,  # noqa: E402,F401
                      read_wrdata, report, sample, tone_figures, tone_gains)

FS = 10e6

# kit matching of one cap_mim_m3_1 unit, W = L = 5 um
UNIT_SIGMA = 0.0047 / math.sqrt((5 + 0.15) * (5 + 0.15))

# units per set and side of every capacitor in the model
UNITS = {"c1": 7, "c3": 7, "cq": 6, "c2": 4, "ca": 13, "cb": 26}

def equations_f3db(k1, k2, k3, kq, fs=FS):
    """-3 dB frequency of V1(n+1) = V1 - kQ V1 - k3 V2 + k1 Vin, V2(n+1) = V2 + k2 V1."""
    # denominator z^2 + a1 z + a0
    a1, a0 = -(2 - kq), 1 - kq + k2 * k3
    # |D|^2 = 1 + a1^2 + a0^2 + 2 a1 (1 + a0) x + 2 a0 (2 x^2 - 1), all over (k1 k2)^2
    scale = (k1 * k2) ** 2
    coeffs = np.array([1 + a1**2 + a0**2 - 2 * a0, 2 * a1 * (1 + a0), 4 * a0]) / scale
    return f3db_of(coeffs, fs)


def read_params(path):
    """name = value lines, as the model reads them."""
    if not os.path.isfile(path):
        raise MeasureError(f"no parameter file {path}")
    params = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split("=")
            try:
                if len(words) != 2:
                    raise ValueError
                params[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a line 'name = value': {line.strip()[:60]}") from None
    return params


def draw_caps(params, draws, seed, sigma=UNIT_SIGMA):
    """Capacitor sets of the model for each draw: every unit of both sides its own draw, a path the
    mean of its two sides' sums, scaled onto the extracted value of that path and set."""
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(draws):
        row = {}
        for name in ("c1", "c3", "cq", "c2", "ca", "cb"):
            sets = ("a", "b") if name not in ("ca", "cb") else ("",)
            for s in sets:
                key = name + s
                if key not in params:
                    raise MeasureError(f"the parameters have no {key}")
                units = 1 + sigma * rng.standard_normal((2, UNITS[name]))
                row[key] = params[key] * units.sum() / (2 * UNITS[name])
        rows.append(row)
    return rows


def read_runs(path, runs):
    """{run: (vin, vout)} from lines 'run vin vout' written by the model's testbench."""
    if not os.path.isfile(path):
        raise MeasureError(f"no model output {path}")
    data = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                run, vin, vout = int(words[0]), float(words[1]), float(words[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a line 'run vin vout': {line.strip()[:60]}") from None
            if not (math.isfinite(vin) and math.isfinite(vout)):
                raise MeasureError(f"{path}:{number}: a value is not finite")
            data.setdefault(run, ([], []))
            data[run][0].append(vin)
            data[run][1].append(vout)
    if sorted(data) != list(range(runs)):
        raise MeasureError(f"{path} holds runs {sorted(data)[:5]}..., expected 0..{runs - 1}")
    lengths = {len(v[1]) for v in data.values()}
    if len(lengths) != 1:
        raise MeasureError(f"{path}: the runs differ in length")
    return {run: (np.array(vin), np.array(vout)) for run, (vin, vout) in data.items()}


def write_curve(path, coeffs, fs=FS):
    """The fitted magnitude, frequency and gain in dB, on a log grid from 10 kHz to 2 MHz."""
    freqs = np.logspace(4, math.log10(2e6), 200)
    x = np.cos(2 * math.pi * freqs / fs)
    gains = -10 * np.log10(coeffs[0] + coeffs[1] * x + coeffs[2] * x**2)
    np.savetxt(path, np.column_stack([freqs, gains]), fmt="%.6g", header="frequency (Hz), gain (dB) of the model's fit")


def worst_image(images):
    """The worst (highest) image of {run: dBc}, with its run."""
    if not images:
        raise MeasureError("no image to judge")
    run = max(images, key=lambda k: images[k])
    return images[run], run


def tone_list(text):
    try:
        tones = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise MeasureError(f"not a list of tones: {text}") from None
    if len(tones) < 3:
        raise MeasureError("give at least three tones")
    return tones


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    tones = sub.add_parser("tones", help="-3 dB point of the transistors' multi-tone transient")
    tones.add_argument("--data", required=True)
    tones.add_argument("--tones", required=True)
    tones.add_argument("--t0", type=float, required=True)
    tones.add_argument("--n", type=int, required=True)
    tones.add_argument("--done-by", type=float, required=True)
    tones.add_argument("--vdd", type=float, default=None)
    model = sub.add_parser("f3db", help="-3 dB point of the model's multi-tone run")
    model.add_argument("--data", required=True)
    model.add_argument("--tones", required=True)
    model.add_argument("--curve", default=None, help="write the fit's gain in dB from 10 kHz to 2 MHz here")
    draws = sub.add_parser("draws", help="capacitor draws for the model")
    draws.add_argument("--params", required=True)
    draws.add_argument("--draws", type=int, required=True)
    draws.add_argument("--seed", type=int, required=True)
    draws.add_argument("--out", required=True)
    image = sub.add_parser("image", help="worst image of the model's runs")
    image.add_argument("--data", required=True)
    image.add_argument("--runs", type=int, required=True)
    image.add_argument("--fin", type=float, default=100e3)
    image.add_argument("--name", default="image_dbc")
    image.add_argument("--list", default=None, help="write each run's image in dBc here, one a line")
    equations = sub.add_parser("equations", help="-3 dB point of the loop equations from a parameter file")
    equations.add_argument("--params", required=True)
    args = parser.parse_args(argv)

    def compute():
        if args.what == "tones":
            vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not vdd > 0:
                raise MeasureError("no supply voltage (--vdd or SIGNOFF_VDD)")
            time, (vin, vout, done) = read_wrdata(data_path(args.data), 3)
            t_done = done_time(time, done, vdd)
            if t_done is None or t_done > args.done_by:
                raise MeasureError(f"CAL_DONE was not high by {args.done_by:g} s")
            freqs = tone_list(args.tones)
            xin, xout = (sample(time, v, args.t0, FS, args.n) for v in (vin, vout))
            gains = tone_gains(xin, xout, freqs, FS)
            f3db, dc = fit_f3db(freqs, [10 ** (gains[f] / 20) for f in freqs])
            figures = {f"gain_tr_{int(round(f / 1e3))}k_db": g for f, g in gains.items()}
            figures.update(f3db_tr_khz=f3db / 1e3, dc_tr_db=20 * math.log10(dc))
            return figures
        if args.what == "f3db":
            freqs = tone_list(args.tones)
            (vin, vout), = read_runs(data_path(args.data), 1).values()
            gains = tone_gains(vin, vout, freqs, FS)
            linear = [10 ** (gains[f] / 20) for f in freqs]
            f3db, dc = fit_f3db(freqs, linear)
            if args.curve:
                write_curve(data_path(args.curve), magnitude_fit(freqs, linear))
            return {"f3db_model_khz": f3db / 1e3, "dc_model_db": 20 * math.log10(dc)}
        if args.what == "draws":
            if args.draws < 1:
                raise MeasureError("at least one draw")
            rows = draw_caps(read_params(data_path(args.params)), args.draws, args.seed)
            with open(data_path(args.out), "w") as stream:
                for row in rows:
                    stream.write(" ".join(f"{key} = {value:.9g}" for key, value in row.items()) + "\n")
            spread = [100 * (row["c1a"] - row["c1b"]) / row["c1a"] for row in rows]
            return {"draws": len(rows), "c1_ab_sigma_pct": float(np.std(spread))}
        if args.what == "image":
            runs = read_runs(data_path(args.data), args.runs)
            images = {run: tone_figures(vin, vout, args.fin, FS)["image_dbc"] for run, (vin, vout) in runs.items()}
            worst, run = worst_image(images)
            if args.list:
                with open(data_path(args.list), "w") as stream:
                    stream.write("".join(f"{images[k]:.6g}\n" for k in sorted(images)))
            return {args.name: worst, args.name.replace("_dbc", "_run"): run}
        params = read_params(data_path(args.params))
        try:
            k1 = (params["c1a"] + params["c1b"]) / 2 / params["ca"]
            k3 = (params["c3a"] + params["c3b"]) / 2 / params["ca"]
            kq = (params["cqa"] + params["cqb"]) / 2 / params["ca"]
            k2 = (params["c2a"] + params["c2b"]) / 2 / params["cb"]
        except KeyError as missing:
            raise MeasureError(f"the parameters have no {missing}") from None
        return {"f3db_eq_khz": equations_f3db(k1, k2, k3, kq) / 1e3}

    return report("model_fig", compute)


if __name__ == "__main__":
    sys.exit(main())
