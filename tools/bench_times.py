"""Wall time of each bench run of a sign-off run, from the files that signoff leaves in its run
folders (build/signoff/wicfilt/spec/BENCH/POINT/): the deck is written just before ngspice starts,
and the log, and then a post script's log, last. With --cpu, the CPU seconds of each run from the
samples of tools/cpu_sampler.tcl (every process whose folder is the run folder or below it), and
rows for the planted faults' runs, which have samples but no wall time here. Prints a Markdown
table, typical corner first.

    python3 tools/bench_times.py [build/signoff/wicfilt] [--cpu build/cpu.tsv]
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path, PurePosixPath


def times(root):
    rows = []
    for bench in sorted((root / "spec").iterdir()):
        if not bench.is_dir():
            continue
        for point in sorted(bench.iterdir()):
            start = point / "run.sp" if (point / "run.sp").exists() else point / "header.spice"
            ends = [point / name for name in ("run.log", "post.log", "command.log") if (point / name).exists()]
            if not start.exists() or not ends:
                raise SystemExit(f"bench_times: {point} holds no deck or log")
            rows.append((bench.name, point.name, max(p.stat().st_mtime for p in ends) - start.stat().st_mtime))
    return rows


def read_samples(path):
    """The sampler's lines (pid, folder, command, CPU seconds); a garbled line is an error."""
    samples = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("\t")
        try:
            if len(words) != 4 or not words[1]:
                raise ValueError
            samples.append((PurePosixPath(words[1]), float(words[3])))
        except ValueError:
            raise SystemExit(f"bench_times: {path}, line {number}: not a sampler line: {line!r}")
    return samples


def run_of(folder, config):
    """(label, point) of the sign-off run that a process folder belongs to, or None: a spec run
    is spec/BENCH/POINT, a fault's run faults/NAME/run/spec/BENCH/POINT."""
    parts = folder.parts
    try:
        at = parts.index(config.name)
    except ValueError:
        return None
    rest = parts[at + 1:]
    if len(rest) >= 3 and rest[0] == "spec":
        return rest[1], rest[2]
    if len(rest) >= 6 and rest[0] == "faults" and rest[2:4] == ("run", "spec"):
        return f"fault {rest[1]}, {rest[4]}", rest[5]
    return None


def cpu_by_run(samples, config):
    cpu = defaultdict(float)
    for folder, seconds in samples:
        run = run_of(folder, config)
        if run:
            cpu[run] += seconds
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("root", nargs="?", default="build/signoff/wicfilt")
    parser.add_argument("--cpu", help="the samples of tools/cpu_sampler.tcl")
    args = parser.parse_args(argv)
    root = Path(args.root)
    if not (root / "spec").is_dir():
        print(f"bench_times: no {root}/spec: run the sign-off first", file=sys.stderr)
        return 1
    rows = times(root)
    cpu = cpu_by_run(read_samples(args.cpu), root) if args.cpu else None
    first = lambda r: (not r[1].startswith("tt_027C_1v80"), r[0], r[1])  # noqa: E731
    if cpu is None:
        print("| bench | point | wall time (s) |\n|---|---|---|")
        for bench, point, seconds in sorted(rows, key=first):
            print(f"| {bench} | {point} | {seconds:.0f} |")
        return 0
    print("| bench | point | wall time (s) | CPU (s) |\n|---|---|---|---|")
    for bench, point, seconds in sorted(rows, key=first):
        sampled = cpu.pop((bench, point), None)
        print(f"| {bench} | {point} | {seconds:.0f} | {'not sampled' if sampled is None else f'{sampled:.0f}'} |")
    for (bench, point), sampled in sorted(cpu.items()):
        print(f"| {bench} | {point} | | {sampled:.0f} |")
    total = sum(seconds for folder, seconds in read_samples(args.cpu) if run_of(folder, root))
    print(f"| all sampled in this sign-off | | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
