#!/usr/bin/env python3
"""One nominal spo point at tt

A record outside the sign-off (make spo-point): the spo bench once in each range at tt without
mismatch, on the netlists of make netlist, or with CORE_NETLIST set on the drawn cells' extracted
netlists. It prints the offset and the slope error of each range.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import spo_split  # noqa: E402
from mimic import record  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run(range_100u, out):
    folder = out / f"range_100u_{range_100u}"
    spo_split.prepare(folder, "all", 1, range_100u)
    (folder / "header.spice").write_text(record.header(record.corner("tt"), range_100u))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_RANGE_100U=str(range_100u),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
    environment.pop("SIGNOFF_SEED", None)
    result = subprocess.run([sys.executable, "-m", "mimic.spo"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "spo.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"spo_point: the spo bench failed in {folder} (spo.log)")
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(f"spo_point: {'100u' if range_100u else '25u'}: offset {figures['offset_ps']:+.2f} ps, "
          f"slope error {figures['slope_err_pct']:+.2f} %", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/records/spo_point")
    options = parser.parse_args()
    out = ROOT / options.out
    print(f"spo_point: tt, no mismatch, {record.netlists()}, runs in {out}", flush=True)
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda range_100u: run(range_100u, out), (0, 1)))


if __name__ == "__main__":
    main()
