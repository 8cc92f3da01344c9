"""The generated parts of the datasheet (doc/datasheet.md), from a sign-off run and the mismatch record:

    python3 tools/datasheet.py --signoff build/signoff/wicfilt --values spec/values.csv \
        --mc build/records/mc --hold build/records/mc_hold --hold-nominal build/records/mc_hold_nominal \
        --run "the clean-clone CI run of commit abc1234" --out doc

It rewrites the blocks between the markers "<!-- figures: begin -->" and "<!-- figures: end -->"
(every row of signoff/wicfilt.limits.toml at each corner, and the output's valid window) and
between "<!-- offset: begin -->" and "<!-- offset: end -->" (the mismatch record), and writes
datasheet-response.png (the transistors' tones at each corner over the model's curve),
datasheet-offset.png (offset before and after trim over the mismatch samples) and
datasheet-image.png (the image over the model's draws at each corner). With --keep-offset the
offset block and its plot stay as the last mismatch record (make mc) left them. A missing run folder, file
or figure is an error, and then nothing is written.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ["tt_027C_1v80", "ss_n40C_1v70", "ff_085C_1v90"]
COLOURS = {"tt_027C_1v80": "tab:blue", "ss_n40C_1v70": "tab:green", "ff_085C_1v90": "tab:red"}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class PlotError(Exception):
    """A run folder cannot give the plot."""


def figures(folder):
    """Figures printed in a run folder (deck, post script or command log), the last value of each."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise PlotError(f"{folder}: no run log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise PlotError(f"{where}: no figure {name}")
    return found[name]


def table(path, columns):
    """A whitespace-separated numeric file with `columns` columns ('#' starts a comment)."""
    if not path.exists():
        raise PlotError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2, comments="#")
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.shape[1] != columns or not len(data) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected rows of {columns} finite numbers")
    return data


def pyplot():
    """matplotlib, imported only to draw (the tables need numpy alone)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def finish(plt, fig, ax, path, title, xlabel, ylabel, legend_size):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=legend_size)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def response_plot(signoff, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        model = table(signoff / "spec" / "model" / corner / "response.dat", 2)
        ax.plot(model[:, 0] / 1e3, model[:, 1], color=COLOURS[corner], lw=1, label=f"model, {corner}")
        found = figures(signoff / "spec" / "tones" / corner)
        tones = sorted((int(m.group(1)), v) for k, v in found.items() if (m := re.fullmatch(r"gain_(\d+)k_db", k)))
        if len(tones) < 3:
            raise PlotError(f"tones at {corner}: fewer than three tone gains")
        ax.plot([f for f, _ in tones], [g for _, g in tones], "o", color=COLOURS[corner], ms=4,
                label=f"transistors, tones bench, {corner}")
        found = figures(signoff / "spec" / "model" / corner)
        short = sorted((int(m.group(1)), v) for k, v in found.items() if (m := re.fullmatch(r"gain_tr_(\d+)k_db", k)))
        if len(short) < 3:
            raise PlotError(f"model at {corner}: fewer than three transistor tone gains")
        ax.plot([f for f, _ in short], [g for _, g in short], "^", color=COLOURS[corner], ms=4, mfc="none",
                label=f"transistors, model bench, {corner}")
    ax.axhline(-3.0103, color="0.6", lw=0.8, ls="--")
    ax.set_xscale("log")
    ax.set_xlim(50, 2000)
    ax.set_ylim(-15, 2)
    finish(plt, fig, ax, out / "datasheet-response.png", "Magnitude response: transistor tones over the model",
           "frequency (kHz)", "gain (dB)", 7)


def untrimmed(hold, nominal, folder):
    """The offset before trim of the part of a cal run folder, from the hold deck with mid-scale codes."""
    source = (hold if "sample" in folder.name else nominal) / "spec" / "hold" / folder.name
    return need(figures(source), "offset_mv", source)


def offset_plot(mc, hold, out):
    rows = []
    for folder in sorted((mc / "spec" / "cal").glob("tt_027C_1v80_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1])):
        found = figures(folder)
        rows.append((int(folder.name.rsplit("_", 1)[1]), untrimmed(hold, None, folder), need(found, "offset_mv", folder)))
    if len(rows) < 2:
        raise PlotError(f"{mc}: fewer than two mismatch samples of cal")
    samples, before, after = (np.array(c) for c in zip(*rows))
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(samples, before, "s", color="tab:orange", label="before trim (mid-scale codes)")
    ax.plot(samples, after, "o", color="tab:blue", label="after the power-up trim")
    ax.axhspan(-1, 1, color="tab:blue", alpha=0.08, lw=0)
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_xticks(samples)
    finish(plt, fig, ax, out / "datasheet-offset.png", "Output offset over the mismatch record, transistors, bank extracted",
           "mismatch sample (tt, 27 C, 1.8 V)", "differential output offset (mV)", 8)


def image_plot(signoff, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        draws = table(signoff / "spec" / "model" / corner / "images.dat", 1)[:, 0]
        ax.hist(draws, bins=30, histtype="step", color=COLOURS[corner], label=f"{corner} ({len(draws)} draws)")
    ax.axvline(-46, color="k", lw=1, ls="--", label="limit -46 dBc")
    ax.axvline(-56, color="0.5", lw=1, ls=":", label="stretch -56 dBc")
    finish(plt, fig, ax, out / "datasheet-image.png", "Image over the model's capacitor-matching draws",
           "image at f_clk - f_in (dBc)", "draws", 7)


SOURCE = {
    "model": "model, parameters from block benches (bank and OTA extracted)",
    "logic": "RTL and model (Icarus)",
    "reset": "RTL (Icarus)",
    "flow": "routed logic (OpenROAD, sky130hd)",
    "bank": "extracted layout of the bank alone",
    "ota": "extracted layout of the OTA alone",
}


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def values_by_row(path):
    """{row: {where: [values]}} from signoff's values.csv (row, where, value, unit, netlist); a bench
    that prints a row more than once at a corner (stab's eight configurations) gives several."""
    if not path.exists():
        raise PlotError(f"{path}: missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                continue
            found.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    if not found:
        raise PlotError(f"{path}: no figure")
    return found


def margin(value, row):
    """How far a value lies inside its row's limits (negative outside): the least of its distances
    to the bounds that the row has."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise PlotError(f"row {row.get('name')}: no limit")
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def corner_cell(values, corner, row):
    """The figure at a corner, the one nearest the row's limit where the corner has several, or the
    range of its mismatch samples there."""
    samples = [v for w, vs in values.items() if re.fullmatch(re.escape(corner) + r"[ _]sample[ _]\d+", w) for v in vs]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
    if corner not in values:
        return "not run"
    return number(min(values[corner], key=lambda v: margin(v, row)))


WHOLE = ("Every row of the specification, from {run}. A stretch row gates nothing, and a dash\n"
         "marks a corner at which the row is not held. Where a bench gives a row several figures at one\n"
         "corner (stab's eight loop configurations), the cell holds the one nearest the limit.")
BANK = ("The drawn bank is also signed off alone, on its extracted layout, with zero DRC errors and an\n"
        "LVS match ({run}).")
OTA = ("So is the drawn OTA, with a row of the project's own on the OTA alone ({run}).")


def rows_table(limits, values, run, intro):
    lines = [intro.format(run=run), "",
             "| row | about | limit | unit | tt | ss | ff | source |", "|---|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        bench = row["figure"].split(".", 1)[0]
        found = values.get(row["name"], {})
        # a mismatch row with no corners runs its samples at the typical corner only
        held = row.get("corners", CORNERS[:1] if "samples" in row else CORNERS)
        cells = [corner_cell(found, c, row) if c in held else "-" for c in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        source = SOURCE.get(bench, "transistors: schematics, the bank's and the OTA's extracted layouts")
        about = row["about"].replace("|", "\\|")
        lines.append(f"| {name} | {about} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def window_table(signoff, run):
    lines = ["The output changes at every clock edge, as the next set connects, and dips by about a",
             "fifth of the signal before it settles. The ADC must sample late in the phase, inside",
             "the window below: from the time at which the output of a 100 kHz, 1 Vppd tone has",
             "settled to 0.1 % of its peak (the worst of 100 phases, settle_ns of the tone bench) to",
             f"the next clock edge, 100 ns after the last. From {run}.", "",
             "| corner | settled after the clock edge (ns) | valid window in each phase (ns after the edge) |",
             "|---|---|---|"]
    for corner in CORNERS:
        settle = need(figures(signoff / "spec" / "tone" / corner), "settle_ns", f"tone at {corner}")
        lines.append(f"| {corner} | {settle:.1f} | {math.ceil(settle):.0f} to 100 |")
    return "\n".join(lines)


def mc_table(mc, hold, nominal):
    lines = ["| sample | before trim (mV) | after trim (mV) | code of OTA1 | code of OTA2 |", "|---|---|---|---|---|"]
    for folder in sorted((mc / "spec" / "cal").glob("tt_027C_1v80*"), key=lambda p: int(p.name.rsplit("_", 1)[1]) if "sample" in p.name else 0):
        found = figures(folder)
        label = folder.name.rsplit("_", 1)[1] if "sample" in folder.name else "no mismatch"
        lines.append(f"| {label} | {untrimmed(hold, nominal, folder):.3f} | {need(found, 'offset_mv', folder):.3f} | "
                     f"{need(found, 'code1', folder):.0f} | {need(found, 'code2', folder):.0f} |")
    return "\n".join(lines)


def replace_block(text, name, body):
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise PlotError(f"the datasheet has no single {name} block")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n<!-- generated by tools/datasheet.py: edit the generator, not this block -->\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/wicfilt"))
    parser.add_argument("--mc", type=Path, default=Path("build/records/mc"))
    parser.add_argument("--hold", type=Path, default=Path("build/records/mc_hold"), help="the hold deck over the samples")
    parser.add_argument("--hold-nominal", type=Path, default=Path("build/records/mc_hold_nominal"))
    parser.add_argument("--values", type=Path, default=Path("spec/values.csv"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/wicfilt.limits.toml"))
    parser.add_argument("--bank-values", type=Path, default=Path("build/signoff/sampbank/spec/values.csv"))
    parser.add_argument("--bank-limits", type=Path, default=Path("signoff/sampbank.limits.toml"))
    parser.add_argument("--ota-values", type=Path, default=Path("build/signoff/ota_fc/spec/values.csv"))
    parser.add_argument("--ota-config", type=Path, default=Path("signoff/ota_fc.toml"))
    parser.add_argument("--keep-offset", action="store_true",
                        help="leave the offset block and its plot as the last make mc wrote them")
    parser.add_argument("--run", required=True, help="the sign-off run, as the datasheet names it")
    parser.add_argument("--mc-run", default="the mismatch record (make mc)", help="the mismatch run, as named")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads(args.limits.read_text())
        sheet = args.out / "datasheet.md"
        text = sheet.read_text()
        bank = tomllib.loads(args.bank_limits.read_text())
        ota = tomllib.loads(args.ota_config.read_text())
        text = replace_block(text, "figures", rows_table(limits, values_by_row(args.values), args.run, WHOLE)
                             + "\n\n" + rows_table(bank, values_by_row(args.bank_values), args.run, BANK)
                             + "\n\n" + rows_table(ota, values_by_row(args.ota_values), args.run, OTA)
                             + "\n\n" + window_table(args.signoff, args.run))
        if not args.keep_offset:
            text = replace_block(text, "offset", f"From {args.mc_run}: cal at tt, 27 C, 1.8 V, transistors with the bank extracted, "
                                 "and the offset before trim from the hold deck with mid-scale codes.\n\n"
                                 + mc_table(args.mc, args.hold, args.hold_nominal))
            offset_plot(args.mc, args.hold, args.out)
        response_plot(args.signoff, args.out)
        image_plot(args.signoff, args.out)
        sheet.write_text(text)
    except (PlotError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
