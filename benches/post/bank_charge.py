"""Image of the per-phase charge that the two capacitor sets of a double-sampled bank deliver."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasureError, amplitude, bin_of, data_path, db, read_wrdata, report, sample  # noqa: E402


def phase_charges(time, meter_p, meter_n, t0, period, n, meter):
    """Differential charge delivered in each of n phases: meter steps between reads at t0 + k T."""
    diff = meter * (sample(time, meter_p, t0, 1 / period, n + 1) - sample(time, meter_n, t0, 1 / period, n + 1))
    return np.diff(diff)


def set_gain(charges, parity, fin, period):
    """Amplitude of the tone in the phases of one parity, by a least-squares sine at f_in."""
    k = np.arange(parity, len(charges), 2)
    angle = 2 * math.pi * fin * period * k
    basis = np.column_stack([np.cos(angle), np.sin(angle)])
    (a, b), *_ = np.linalg.lstsq(basis, charges[k], rcond=None)
    return math.hypot(a, b)


def bank_figures(charges, fin, period, first_set):
    """image_dbc, tone_fc and mismatch_pct = 100 (gA - gB) / mean of a per-phase charge sequence.

    The sets deliver in alternate phases (first_set in the first one), so a gain mismatch e between
    them alone puts e/2 of the tone at 1/(2T) - f_in, which is -46 dBc for e = 1%.
    """
    n = len(charges)
    if n < 4 or n % 2:
        raise MeasureError(f"{n} phases: the window needs an even number of at least 4")
    fs = 1 / period
    tone = bin_of(fin, fs, n)
    image = bin_of(fs / 2 - fin, fs, n)
    level = amplitude(charges, tone)
    if not level > 0:
        raise MeasureError("the tone is missing from the charge sequence")
    even, odd = set_gain(charges, 0, fin, period), set_gain(charges, 1, fin, period)
    gain_a, gain_b = (even, odd) if first_set == "A" else (odd, even)
    return {
        "image_dbc": db(max(amplitude(charges, image), 1e-30) / level),
        "tone_fc": level * 1e15,
        "mismatch_pct": 100 * (gain_a - gain_b) / ((gain_a + gain_b) / 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", required=True, help="wrdata file of the two meters; relative to $SIGNOFF_DIR if set")
    parser.add_argument("--t0", type=float, required=True, help="first read, s")
    parser.add_argument("--phase", type=float, default=100e-9, help="phase length T, s")
    parser.add_argument("--n", type=int, default=100, help="phases in the window")
    parser.add_argument("--fin", type=float, default=100e3)
    parser.add_argument("--meter", type=float, default=10e-12, help="meter capacitance, F")
    parser.add_argument("--first-set", choices=["A", "B"], required=True, help="set delivering in the first phase")
    args = parser.parse_args(argv)

    def compute():
        time, (meter_p, meter_n) = read_wrdata(data_path(args.data), 2)
        charges = phase_charges(time, meter_p, meter_n, args.t0, args.phase, args.n, args.meter)
        return bank_figures(charges, args.fin, args.phase, args.first_set)

    return report("bank_charge", compute)


if __name__ == "__main__":
    sys.exit(main())
