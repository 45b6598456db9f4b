#!/usr/bin/env python3
"""CPU minutes per bench of a sign-off run

Each run of a bench at one point has its own folder under the run's spec/ (and under each
fault's folder), and runs one ngspice process at a time, so the span of its files' times is its
CPU time. Prints one table row a bench: runs, CPU minutes, and the longest run.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def spans(root):
    """(group, bench, seconds) of every run folder below root's spec/ folders."""
    found = []
    for spec in sorted(root.rglob("spec")):
        if not spec.is_dir():
            continue
        group = "faults" if "faults" in spec.relative_to(root).parts else "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                times = [item.stat().st_mtime for item in point.iterdir() if item.is_file()]
                if len(times) < 2:
                    raise SystemExit(f"{point} holds fewer than two files: not a finished run")
                found.append((group, bench.name, max(times) - min(times)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default="build/signoff/mimic_pump")
    options = parser.parse_args()
    root = Path(options.run)
    if not (root / "spec").is_dir():
        sys.exit(f"{root} holds no spec/ folder of a sign-off run")

    totals = defaultdict(lambda: [0, 0.0, 0.0])
    for group, bench, seconds in spans(root):
        entry = totals[(group, bench)]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)

    print("| stage | bench | runs | CPU minutes | longest run (min) |")
    print("|---|---|---|---|---|")
    for (group, bench), (runs, seconds, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"| {group} | {bench} | {runs} | {seconds / 60:.1f} | {longest / 60:.1f} |")
    for group in ("spec", "faults"):
        minutes = sum(seconds for (stage, _), (_, seconds, _) in totals.items() if stage == group) / 60
        print(f"{group}: {minutes:.1f} CPU minutes")


if __name__ == "__main__":
    main()
