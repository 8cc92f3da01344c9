"""Wall time of each bench run of a sign-off run, from the files that signoff leaves in its run
folders (build/signoff/wicfilt/spec/BENCH/POINT/): the deck is written just before ngspice starts,
and the log, and then a post script's log, last. Prints a Markdown table, typical corner first.

    python3 tools/bench_times.py [build/signoff/wicfilt]
"""

import os
import sys
from pathlib import Path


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


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wicfilt")
    if not (root / "spec").is_dir():
        print(f"bench_times: no {root}/spec: run the sign-off first", file=sys.stderr)
        return 1
    rows = times(root)
    print("| bench | point | wall time (s) |\n|---|---|---|")
    for bench, point, seconds in sorted(rows, key=lambda r: (not r[1].startswith("tt_027C_1v80"), r[0], r[1])):
        print(f"| {bench} | {point} | {seconds:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
