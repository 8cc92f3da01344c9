"""Figures of the cal bench, read from the waveforms that its deck writes (ngspice wrdata).

The deck powers the filter up with its input shorted (INP = INN = VCM) and releases RST_N with
CAL_EN = 1 (the first calibration after power-up). Columns, each as (time, value):
  vdd rst_n cal_done vout_diff vbn vbp vbd cm1 cm2 t15 t14 t13 t12 t11 t10 t25 t24 t23 t22 t21 t20

Figures:
  cycles        clock periods (--tclk) from the first rising RST_N to the first rising CAL_DONE
  offset_mv     differential output, mean over --avg seconds starting --settle after that
  startup_us    from the supply at 90% of its final value until vbn and vbp stay within
                --bias-tol volts, the trim DACs' gate line vbd within --vbd-tol volts, and both
                OTA output common modes within 20 mV of their values at --final-at (the end of
                the settle state, before the search)
  code1, code2  the trim codes at the end of the calibration
With --search the data holds only rst_n cal_done t15 .. t10 t25 .. t20 (the run bench writes
them beside its tone), and cycles, code1 and code2 are printed.
If CAL_DONE never rises after the release, the calibration never ended: cycles = 1e9 and
offset_mv = 999 are printed (failing figures), never an old value. Any missing, garbled or short
input, or a window outside the data, is an error (exit 1). The deck ends soon after the averaging
window, so a calibration that ends late is such an error.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasureError, data_path, read_wrdata, report  # noqa: E402

BITS = ["t15", "t14", "t13", "t12", "t11", "t10", "t25", "t24", "t23", "t22", "t21", "t20"]
COLUMNS = ["vdd", "rst_n", "cal_done", "vout", "vbn", "vbp", "vbd", "cm1", "cm2"] + BITS
SEARCH_COLUMNS = ["rst_n", "cal_done"] + BITS


def rising(time, value, level, after=-np.inf):
    """First time after `after` at which value crosses level upwards (interpolated), or None."""
    ok = time >= after
    idx = np.nonzero(ok[1:] & (value[:-1] < level) & (value[1:] >= level))[0]
    if not len(idx):
        return None
    i = idx[0]
    t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0)) if v1 != v0 else float(t1)


def mean_over(time, value, start, length):
    if start < time[0] or start + length > time[-1]:
        raise MeasureError(f"the window {start:.4g}..{start + length:.4g} s lies outside the data")
    grid = np.linspace(start, start + length, 401)
    return float(np.mean(np.interp(grid, time, value)))


def settled_after(time, signals, t_from, t_final):
    """Last time at or after t_from that any (value, tolerance) pair is outside its tolerance of its
    value at t_final; t_from if none ever is. Needs data past t_final."""
    if t_final > time[-1] or t_final <= t_from:
        raise MeasureError("the final-value instant lies outside the data or before the start")
    last = t_from
    span = (time >= t_from) & (time <= t_final)
    for value, tol in signals:
        final = float(np.interp(t_final, time, value))
        out = np.nonzero(span & (np.abs(value - final) > tol))[0]
        if len(out):
            last = max(last, float(time[min(out[-1] + 1, len(time) - 1)]))
    return last


def code_at(time, bits, t, vdd):
    """The binary code of the logic levels (MSB first) at time t."""
    code = 0
    for bit in bits:
        code = 2 * code + int(np.interp(t, time, bit) > vdd / 2)
    return code


def figures(time, col, tclk, settle, avg, final_at, bias_tol, vbd_tol=0.5e-3):
    vdd = float(col["vdd"][-1])
    if not vdd > 0:
        raise MeasureError("the supply never rises")
    half = vdd / 2
    figs = {}
    t90 = rising(time, col["vdd"], 0.9 * vdd)
    if t90 is None:
        raise MeasureError("the supply never reaches 90%")
    signals = [(col["vbn"], bias_tol), (col["vbp"], bias_tol), (col["vbd"], vbd_tol),
               (col["cm1"], 0.02), (col["cm2"], 0.02)]
    figs["startup_us"] = 1e6 * (settled_after(time, signals, t90, final_at) - t90)
    search_figs = search(time, col, tclk, settle, vdd)
    if "code1" not in search_figs:
        figs.update(cycles=1e9, offset_mv=999.0)
        return figs
    done = rising(time, col["cal_done"], half, rising(time, col["rst_n"], half))
    figs.update(search_figs)
    figs["offset_mv"] = 1e3 * mean_over(time, col["vout"], done + settle, avg)
    return figs


def search(time, col, tclk, settle, vdd):
    """cycles from the release to CAL_DONE, and the codes `settle` after it; cycles = 1e9 alone
    if CAL_DONE never rises."""
    half = vdd / 2
    release = rising(time, col["rst_n"], half)
    if release is None:
        raise MeasureError("RST_N never rises")
    done = rising(time, col["cal_done"], half, release)
    if done is None:
        return {"cycles": 1e9}
    if done + settle > time[-1]:
        raise MeasureError(f"the data end before {settle:g} s after CAL_DONE")
    return {"cycles": (done - release) / tclk,
            "code1": code_at(time, [col[f"t1{k}"] for k in range(5, -1, -1)], done + settle, vdd),
            "code2": code_at(time, [col[f"t2{k}"] for k in range(5, -1, -1)], done + settle, vdd)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--data", required=True, help="wrdata file; relative to $SIGNOFF_DIR if set")
    parser.add_argument("--tclk", type=float, default=200e-9)
    parser.add_argument("--settle", type=float, default=3e-6)
    parser.add_argument("--avg", type=float, default=400e-9)
    parser.add_argument("--search", action="store_true", help="cycles and codes alone (the run bench)")
    parser.add_argument("--final-at", type=float, help="end of the settle state, s (not with --search)")
    parser.add_argument("--bias-tol", type=float, default=1e-3)
    parser.add_argument("--vbd-tol", type=float, default=0.5e-3)
    args = parser.parse_args(argv)
    path = data_path(args.data)

    if not args.search and args.final_at is None:
        parser.error("--final-at is needed without --search")

    def compute():
        if args.search:
            time, values = read_wrdata(path, len(SEARCH_COLUMNS))
            col = dict(zip(SEARCH_COLUMNS, values))
            return search(time, col, args.tclk, args.settle, float(np.max(col["rst_n"])))
        time, values = read_wrdata(path, len(COLUMNS))
        return figures(time, dict(zip(COLUMNS, values)), args.tclk, args.settle, args.avg, args.final_at, args.bias_tol, args.vbd_tol)

    return report("calfig", compute)


if __name__ == "__main__":
    sys.exit(main())
