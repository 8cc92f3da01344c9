"""Image of the per-phase charge that the two capacitor sets of a double-sampled bank deliver, the
charge that the bank delivers with no input, and the largest difference between the extracted
capacitances of side P and their mirror images on side N."""

import argparse
import math
import os
import re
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


def zero_charge(charges):
    """Mean differential charge per phase with the input at VCM, in fC."""
    if len(charges) < 2 or len(charges) % 2:
        raise MeasureError(f"{len(charges)} phases: the zero-input window needs an even number, both sets alike")
    return float(np.mean(charges)) * 1e15


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise MeasureError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def mirror_net(name):
    """The net's twin on the other side: the last letter P and N swap; other nets are shared."""
    swap = {"P": "N", "N": "P", "p": "n", "n": "p"}
    return name[:-1] + swap[name[-1]] if name[-1:] in swap else name


# The kit's MIM capacitance per um^2 and its edge growth at the nominal corner
MIM_AREA, MIM_GROWTH = 2e-15, 0.15


def subcircuit(text, cell):
    """The element lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if not heads:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    body = lines[heads[0] + 1:]
    ends = [i for i, line in enumerate(body) if line.lower().split()[:1] == [".ends"]]
    if not ends:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return body[:ends[0]]


def cell_capacitors(text, cell):
    """Capacitance between each pair of nets of one subcircuit: C elements and MIM units, in F."""
    pairs = {}
    for line in subcircuit(text, cell):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise MeasureError(f"capacitor line too short: {line.strip()[:60]}")
            nets, value = words[1:3], spice_number(words[3].removeprefix("c="))
        elif kind == "x" and re.search(r"cap_mim_m3_[12]", line):
            fixed = [word for word in words[1:] if "=" not in word]
            settings = {key.lower(): val for key, val in (word.split("=", 1) for word in words if "=" in word)}
            if len(fixed) != 3 or "w" not in settings or "l" not in settings:
                raise MeasureError(f"MIM unit without two nets, w and l: {line.strip()[:60]}")
            nets = fixed[:2]
            width, length = spice_number(settings["w"]), spice_number(settings["l"])
            value = MIM_AREA * (width + MIM_GROWTH) * (length + MIM_GROWTH) * spice_number(settings.get("m", "1"))
        else:
            continue
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"capacitance {value} in {line.strip()[:60]}")
        if nets[0] != nets[1]:
            key = frozenset(nets)
            pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise MeasureError(f"subcircuit {cell} holds no capacitor")
    return pairs


def side_difference(pairs, mirror=mirror_net):
    """Largest |C(a, b) - C(mirror a, mirror b)| over every pair of nets, in fF, with the pair and its mirror.

    Every side net must have its mirror in the netlist, so a misnamed net fails instead of
    pairing with nothing. mirror maps a net to its twin (the bank's naming by default).
    """
    nets = set().union(*pairs)
    orphans = sorted(net for net in nets if mirror(net) not in nets)
    if orphans:
        raise MeasureError(f"nets with no mirror on the other side: {' '.join(orphans[:5])}")
    worst = (-1.0, None, None)
    for key, value in pairs.items():
        twin = frozenset(mirror(net) for net in key)
        difference = abs(value - pairs.get(twin, 0.0)) * 1e15
        if difference > worst[0]:
            worst = (difference, key, twin)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", required=True, help="wrdata file of the two meters; relative to $SIGNOFF_DIR if set")
    parser.add_argument("--t0", type=float, required=True, help="first read, s")
    parser.add_argument("--phase", type=float, default=100e-9, help="phase length T, s")
    parser.add_argument("--n", type=int, default=100, help="phases in the window")
    parser.add_argument("--fin", type=float, default=100e3)
    parser.add_argument("--meter", type=float, default=10e-12, help="meter capacitance, F")
    parser.add_argument("--first-set", choices=["A", "B"], required=True, help="set delivering in the first phase")
    parser.add_argument("--zero-data", required=True, help="wrdata file of the meters with the input at VCM")
    parser.add_argument("--zero-t0", type=float, required=True, help="first read of that run's window, s")
    parser.add_argument("--zero-n", type=int, default=20, help="phases in that window")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist of the bank (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="sampbank")
    args = parser.parse_args(argv)

    def compute():
        time, (meter_p, meter_n) = read_wrdata(data_path(args.data), 2)
        charges = phase_charges(time, meter_p, meter_n, args.t0, args.phase, args.n, args.meter)
        figures = bank_figures(charges, args.fin, args.phase, args.first_set)
        time, (meter_p, meter_n) = read_wrdata(data_path(args.zero_data), 2)
        zero = phase_charges(time, meter_p, meter_n, args.zero_t0, args.phase, args.zero_n, args.meter)
        figures["q_zero_diff_fc"] = zero_charge(zero)

        if not args.netlist or not os.path.isfile(args.netlist):
            raise MeasureError(f"no netlist {args.netlist} to read the capacitances from")
        with open(args.netlist) as stream:
            difference, pair, twin = side_difference(cell_capacitors(stream.read(), args.cell))
        print(f"largest side difference: {'-'.join(sorted(pair))} against {'-'.join(sorted(twin))}")
        figures["side_cap_diff_ff"] = difference
        return figures

    return report("bank_charge", compute)


if __name__ == "__main__":
    sys.exit(main())
