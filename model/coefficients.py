"""The capacitor ratios of wicfilt from the all-delayed double-sampled loop equations.

Both integrators deliver, on every phase (fs = 10 MHz), the charge that their caps sampled on the
phase before, so both are delaying (design review R1):
    V1(n+1) = V1(n) - kQ V1(n) - k3 V2(n) + k1 Vin(n)
    V2(n+1) = V2(n) + k2 V1(n)
with k1 = C1/CA, k3 = C3/CA, kQ = CQ/CA, k2 = C2/CB. Hence
    H(z) = k1 k2 / (z^2 - (2 - kQ) z + (1 - kQ + k2 k3)),   DC gain k1/k3 (= 1 for C1 = C3).
This script searches whole numbers of unit capacitors for the -3 dB frequency of 500 kHz with no
peaking (Q = 0.707), and prints the chosen set and the figures of each candidate:
    python3 model/coefficients.py
"""

import itertools

import numpy as np

FS = 10e6


def response(kq, k1, k2, k3, f):
    z = np.exp(2j * np.pi * np.asarray(f) / FS)
    return k1 * k2 / ((z - 1 + kq) * (z - 1) + k2 * k3)


def f3db(kq, k1, k2, k3):
    """-3 dB frequency against DC, and the peaking in dB, on a 10 Hz grid."""
    f = np.arange(1e3, 2e6, 10.0)
    h = np.abs(response(kq, k1, k2, k3, f))
    h0 = abs(response(kq, k1, k2, k3, 0.0))
    return float(f[np.argmax(h < h0 / np.sqrt(2))]), float(20 * np.log10(h.max() / h0))


def candidates(limit=25):
    for ca, cq, c3, cb, c2 in itertools.product(range(10, limit), range(3, 15), range(2, 12), range(10, limit), range(1, 10)):
        kq, k3, k2 = cq / ca, c3 / ca, c2 / cb
        if abs(kq - 0.438) > 0.05 or abs(k2 * k3 - 0.079) > 0.012:
            continue
        fc, peak = f3db(kq, k3, k2, k3)
        if abs(fc - 500e3) < 5e3 and peak < 0.02:
            yield dict(CA=ca, CQ=cq, C1=c3, C3=c3, CB=cb, C2=c2, f3db_hz=fc, peak_db=peak,
                       G1=1 + (c3 + cq) / c3, G2=cq / c3, units=ca + cb + 2 * (2 * c3 + cq + c2))


CHOSEN = dict(CA=13, CQ=6, C1=7, C3=7, CB=26, C2=4)

if __name__ == "__main__":
    print("single-sampled LDI coefficients in this loop (kQ 0.4425, k2 k3 0.0979): f3db %.0f Hz, peak %.2f dB"
          % f3db(0.4425, 1, 0.0979, 1))
    for c in sorted(candidates(), key=lambda c: c["G1"] + c["G2"] + c["units"] / 100)[:10]:
        print(c)
    c = CHOSEN
    print("chosen", c, "f3db %.0f Hz, peak %.4f dB" % f3db(c["CQ"] / c["CA"], c["C1"] / c["CA"], c["C2"] / c["CB"], c["C3"] / c["CA"]))
