"""Integrated output noise of wicfilt, an estimate from .noise and kT/C, labelled as such.

Each sampling capacitor holds kT/C from its sampling switch and adds about as much through its
delivery switches, 4 kT/C differential per transfer. Its charge reaches its integrator as k times
that voltage, so its output variance is 4 kT/C k^2 sum(h^2), with h the impulse response from that
integrator's input to V2 in the all-delayed loop.
"""

import math
import os
import re
import sys

import numpy as np

K_B = 1.380649e-23
UNIT_F = 2e-15 * (5 + 0.15) ** 2  # cap_mim_m3_1 W=5 L=5: 2 fF/um^2 x (W + 0.15)(L + 0.15)
UNITS = dict(CA=13, CQ=6, C1=7, C3=7, CB=26, C2=4)


def impulse_energy(kq, k2, k3, into, steps=20000):
    """sum(h^2) of V2 for a unit impulse into integrator `into` (1 or 2)."""
    v1 = v2 = 0.0
    total = 0.0
    for n in range(steps):
        kick = 1.0 if n == 0 else 0.0
        v1, v2 = v1 - kq * v1 - k3 * v2 + (kick if into == 1 else 0.0), v2 + k2 * v1 + (kick if into == 2 else 0.0)
        total += v2 * v2
    return total


def ktc_variance(temp_c, units=UNITS, unit_f=UNIT_F):
    kt = K_B * (temp_c + 273.15)
    kq, k1, k3 = units["CQ"] / units["CA"], units["C1"] / units["CA"], units["C3"] / units["CA"]
    k2 = units["C2"] / units["CB"]
    e1, e2 = impulse_energy(kq, k2, k3, 1), impulse_energy(kq, k2, k3, 2)
    total = 0.0
    for cap, k, energy in (("C1", k1, e1), ("C3", k3, e1), ("CQ", kq, e1), ("C2", k2, e2)):
        total += 4 * kt / (units[cap] * unit_f) * k * k * energy
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        text = open(os.path.join(folder, "run.log")).read()
    except (KeyError, ValueError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    found = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)", text)
    try:
        ct = float(found[-1])
    except (IndexError, ValueError):
        print("noise: error: no onoise_total in run.log", file=sys.stderr)
        return 1
    if not (math.isfinite(ct) and ct >= 0):
        print(f"noise: error: onoise_total is {ct}", file=sys.stderr)
        return 1
    ktc = ktc_variance(temp)
    print("* estimate: .noise of the frozen configuration plus kT/C through the discrete-time noise gains")
    print(f"vn_ct_uvrms = {ct * 1e6:.6g}")
    print(f"vn_ktc_uvrms = {math.sqrt(ktc) * 1e6:.6g}")
    print(f"vn_uvrms = {math.sqrt(ct * ct + ktc) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
