#!/usr/bin/env python3
"""Offset spread under mismatch, split by block

A record outside the sign-off (make spo-split). It runs the spo bench and a static mismatch
deck at tt with fixed seeds, once with mismatch in every block and once for each block
alone (mm_ok=0 on the devices of every other block), in both ranges, and prints one line a
run and a table of spread and sigma a block. Needs the netlists of make netlist. With
CORE_NETLIST set (make spo-split CORE=extracted), mp_core is the drawn core's extracted
netlist, one flat subcircuit, so its blocks take part as one: the blocks are then the PFD,
mp_core, mp_ubuf and mp_bias.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mimic import raw, record  # noqa: E402

BLOCKS = ["all", "pfd", "mp_slice", "mp_sw", "mp_isrc", "mp_ubuf", "mp_ramp", "mp_bias"]
# the extracted core is one flat subcircuit
BLOCKS_EXTRACTED = ["all", "pfd", "mp_core", "mp_ubuf", "mp_bias"]
DEVICE = re.compile(r"^\s*X\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt (\S+).*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def header(seed, range_100u):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    libs = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
            ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
            ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]
    lines = [f"* tt range_100u={range_100u} seed {seed}"]
    lines += [f".lib {models}/{name} {section}" for name, section in libs]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed} reltol=1e-4 method=gear",
              ".temp 27", ".param vdd=1.2", f".param range_100u={range_100u}"]
    return "\n".join(lines) + "\n"


def quiet(text, keep):
    """Turn each device's mismatch off unless keep is true."""
    if keep:
        return text
    return "\n".join(line + " mm_ok=0" if DEVICE.match(line) else line for line in text.splitlines()) + "\n"


def cells(block):
    """The configuration's schematics, each subcircuit quiet unless it is the block."""
    parts = []
    for path in record.schematics().values():
        text = (ROOT / path).read_text()
        for match in SUBCIRCUIT.finditer(text):
            parts.append(quiet(match.group(0), block in ("all", match.group(1))))
    return "".join(parts)


def prepare(folder, block, seed, range_100u):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed, range_100u))
    (folder / "cells.spice").write_text(cells(block))
    # a run folder's own build/spice/mp_pfd.spice is found before the project's
    pfd = folder / "build/spice/mp_pfd.spice"
    pfd.parent.mkdir(parents=True, exist_ok=True)
    pfd.write_text(quiet((ROOT / "build/spice/mp_pfd.spice").read_text(), block in ("all", "pfd")))


def static_currents(folder):
    """Main up and down currents at 0.40 V from the mismatch deck."""
    body = (ROOT / "benches/mismatch.sp").read_text().split("\n", 1)[1]
    deck = f"mimic-pump split: static currents\n.include header.spice\n.include cells.spice\n{body}"
    (folder / "static.sp").write_text(deck)
    with open(folder / "static.log", "w") as log:
        subprocess.run(["ngspice", "-b", "static.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True)
    plot = raw.plot(str(folder / "mismatch.raw"))
    index = int(np.argmin(np.abs(plot.scale - 0.40)))
    return float(plot["iup"][index]), float(plot["idn"][index])


def run(job):
    block, range_100u, seed, folder = job
    prepare(folder, block, seed, range_100u)
    # a seed makes the spo bench take the sample's search, one settled pass with its bracket check
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_RANGE_100U=str(range_100u),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_SEED=str(seed))
    result = subprocess.run([sys.executable, "-m", "mimic.spo"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "spo.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"{block:8s} {'100u' if range_100u else '25u':4s} seed {seed}: spo failed, see {folder}/spo.log",
              flush=True)
        return None
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    iup, idn = static_currents(folder)
    line = (f"{block:8s} {'100u' if range_100u else '25u':4s} seed {seed}: offset {figures['offset_ps']:+7.2f} ps, "
            f"X - VCTRL {figures['x_idle_mv']:+.3f} mV, Iup {iup * 1e6:.3f} uA, Idn {idn * 1e6:.3f} uA, "
            f"mismatch {100 * (iup - idn) / ((iup + idn) / 2):+.3f} %")
    print(line, flush=True)
    return block, range_100u, seed, figures["offset_ps"], figures["x_idle_mv"], iup, idn


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seeds", type=int, default=6)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", default="build/records/spo_split")
    parser.add_argument("--ranges", default="0,1", help="range_100u values, 0 for 25 uA and 1 for 100 uA")
    extracted = bool(os.environ.get("CORE_NETLIST"))
    parser.add_argument("--blocks", default=",".join(BLOCKS_EXTRACTED if extracted else BLOCKS))
    options = parser.parse_args()

    out = ROOT / options.out
    jobs = [(block, range_100u, seed, out / f"{block}_r{range_100u}_s{seed}")
            for block in options.blocks.split(",") for range_100u in map(int, options.ranges.split(","))
            for seed in range(1, options.seeds + 1)]
    print(f"spo_split: tt, seeds 1 to {options.seeds}, {record.netlists()}", flush=True)
    print(f"spo_split: {len(jobs)} runs on {options.jobs} cores in {out}", flush=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run, jobs))
    failed = results.count(None)
    results = [result for result in results if result is not None]

    # spread and sigma of each block and range
    print("\n| block | range | offsets (ps), seeds 1 to N | spread (ps) | sigma (ps) | sigma of X - VCTRL (mV) |")
    print("|---|---|---|---|---|---|")
    for block in options.blocks.split(","):
        for range_100u in (0, 1):
            rows = [r for r in results if r[0] == block and r[1] == range_100u]
            if len(rows) < 2:
                print(f"| {block} | {'100 uA' if range_100u else '25 uA'} | fewer than two runs | | | |")
                continue
            offsets = np.array([r[3] for r in rows])
            x_offsets = np.array([r[4] for r in rows])
            listed = ", ".join(f"{value:+.1f}" for value in offsets)
            print(f"| {block} | {'100 uA' if range_100u else '25 uA'} | {listed} | "
                  f"{offsets.max() - offsets.min():.1f} | {offsets.std(ddof=1):.1f} | {x_offsets.std(ddof=1):.2f} |")

    if failed:
        print(f"spo_split: {failed} of {len(jobs)} runs failed and are left out of the table", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
