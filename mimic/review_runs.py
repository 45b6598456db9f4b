"""Review runs: offset against the hold capacitor and the drive edges, acquisition with mismatch"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import raw, record
from .bench import FIRST_EDGE, BenchError
from .measure import first_crossing

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
HOLD_SIDE = 74e-6


def hold_capacitor(scale):
    """mp_ubuf's C_X scaled in area."""
    side = HOLD_SIDE * math.sqrt(scale)

    def change(text):
        line = re.compile(r"^XCX OUT VSS cap_cmim w=(\S+) l=(\S+)", re.MULTILINE)
        found = line.findall(text)
        if len(found) != 1 or any(abs(float(value) - HOLD_SIDE) > 1e-9 for value in found[0]):
            raise BenchError(f"mp_ubuf's C_X of {HOLD_SIDE * 1e6:g} um x {HOLD_SIDE * 1e6:g} um not in the netlist")
        return line.sub(f"XCX OUT VSS cap_cmim w={side:.4g} l={side:.4g}", text)
    return change


def slice_gates(scale):
    """Every device of the slices' gate generators scaled in width, so their edges scale by 1/scale."""
    def change(text):
        block = re.search(r"\.subckt mp_slice .*?\.ends", text, re.S)
        if block is None:
            raise BenchError("no mp_slice in the netlist")
        lines = []
        for line in block.group(0).splitlines():
            name = line.split()[0] if line.split() else ""
            if re.match(r"XM[UD]\d+$", name):
                line = re.sub(r"w=([\d.]+)u", lambda m: f"w={float(m.group(1)) * scale:g}u", line)
            lines.append(line)
        return text.replace(block.group(0), "\n".join(lines))
    return change


def pfd_drivers(cell):
    """The PFD's four output buffers replaced by another kit buffer, in the folder's cells.spice."""
    def change(path):
        with open("rtl/mp_pfd.sv") as handle:
            source = handle.read()
        changed = re.sub(r"sg13g2_buf_2 drive_", f"{cell} drive_", source)
        if changed.count(f"{cell} drive_") != 4:
            raise BenchError("the PFD's four drivers were not found")
        with open(os.path.join(path, "mp_pfd.sv"), "w") as handle:
            handle.write(changed)
        os.makedirs(os.path.join(path, "build/spice"), exist_ok=True)
        changed_spice = os.path.join(path, "build/spice/mp_pfd.spice")
        subprocess.run([sys.executable, "scripts/pfd_spice.py", os.path.join(path, "mp_pfd.sv"),
                        changed_spice], check=True, capture_output=True)
        with open("build/spice/mp_pfd.spice") as handle:
            stock = handle.read()
        with open(changed_spice) as handle:
            new = handle.read()
        netlist = os.path.join(path, "cells.spice")
        with open(netlist) as handle:
            text = handle.read()
        if text.count(stock) != 1 or new == stock:
            raise BenchError(f"the PFD netlist in {netlist} was not replaced with {cell} drivers")
        with open(netlist, "w") as handle:
            handle.write(text.replace(stock, new))
    return change


SPO_VARIANTS = {
    "as drawn": (None, None),
    "C_X doubled": (hold_capacitor(2.0), None),
    "C_X halved": (hold_capacitor(0.5), None),
    "slice gate edges halved": (slice_gates(2.0), None),
    "slice gate edges doubled": (slice_gates(0.5), None),
    "PFD drivers buf_4": (None, pfd_drivers("sg13g2_buf_4")),
    "PFD drivers buf_1": (None, pfd_drivers("sg13g2_buf_1")),
}
SPO_POINTS = {"as drawn": ["tt", "ss_hot", "ff_hot", "ss_cold"], "C_X doubled": ["tt", "ss_hot", "ff_hot"],
              "C_X halved": ["tt", "ss_hot", "ff_hot"]}


def prepare(name, point, range_100u, seed=None, cells=None, pfd=None):
    path = record.folder(name, point, range_100u, seed)
    with open(os.path.join(path, ".spiceinit"), "a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )\n")
    if cells:
        netlist = os.path.join(path, "cells.spice")
        with open(netlist) as handle:
            text = handle.read()
        with open(netlist, "w") as handle:
            handle.write(cells(text))
    if pfd:
        pfd(path)
    return path


def environment(path, range_100u):
    full = os.path.abspath(path)
    return dict(os.environ, SIGNOFF_DIR=full, SIGNOFF_RANGE_100U=str(range_100u),
                SIGNOFF_HEADER=f"{full}/header.spice", SIGNOFF_NETLIST=f"{full}/cells.spice")


def spo(job):
    variant, corner_name, range_100u = job
    cells, pfd = SPO_VARIANTS[variant]
    tag = re.sub(r"\W+", "_", variant)
    path = prepare(f"review/spo_{tag}_{corner_name}_r{range_100u}", record.corner(corner_name), range_100u,
                   cells=cells, pfd=pfd)
    result = subprocess.run([sys.executable, "-m", "mimic.spo"], env=environment(path, range_100u),
                            capture_output=True, text=True)
    if result.returncode != 0:
        # a variant whose bench fails is a finding: it is written as a FAILED row, and the
        # record exits non-zero once every run has ended
        error = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no message"
        line = (f"| spo | {variant} | {corner_name} | {'100 uA' if range_100u else '25 uA'} | FAILED | "
                f"{error} |")
        record.say(line)
        return line
    figures = dict(FIGURE.findall(result.stdout))
    line = (f"| spo | {variant} | {corner_name} | {'100 uA' if range_100u else '25 uA'} | "
            f"{float(figures['offset_ps']):+.2f} ps | X - VCTRL at the DN edge {float(figures['x_dn_mv']):+.3f} mV, "
            f"up switch source {float(figures['up_source_v']):.3f} V |")
    record.say(line)
    return line


def acquire(job):
    seed, sign, range_100u = job
    path = prepare(f"review/acquire_s{seed}_r{range_100u}", record.corner("tt"), range_100u, seed=seed)
    with open("benches/acquire.sp") as handle:
        body = handle.read().split("\n", 1)[1]
    deck = f"mimic-pump acquisition with mismatch\n.include header.spice\n.include cells.spice\n{body}"
    record.run(path, "acquire", deck, lambda fields: None)
    plot = raw.plot(os.path.join(path, "acquire.raw"))
    reach = first_crossing(plot.scale, plot["v(vctrl)"], 0.30) - FIRST_EDGE
    line = (f"| acquire | sample {seed} ({sign} mismatch) | tt | {'100 uA' if range_100u else '25 uA'} | "
            f"{reach * 1e6:.3f} us | |")
    record.say(line)
    return line


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--seeds", default="",
                        help="mismatch samples of the largest positive and negative mismatch, as P,N")
    args = parser.parse_args(argv)
    spo_jobs = []
    skipped = []
    for variant in SPO_VARIANTS:
        if variant.startswith("slice gate") and os.environ.get("CORE_NETLIST"):
            # the extracted core is flat: it has no mp_slice subcircuit to resize
            skipped.append(f"| spo | {variant} | ss_cold | 25 uA | not run | the extracted core has no "
                           f"mp_slice subcircuit; run with CORE=schematic |")
            continue
        for corner_name in SPO_POINTS.get(variant, ["ss_cold"]):
            ranges = (0, 1) if variant in SPO_POINTS else (0,)
            spo_jobs += [(variant, corner_name, range_100u) for range_100u in ranges]
    acquire_jobs = []
    if args.seeds:
        positive, negative = (int(value) for value in args.seeds.split(","))
        acquire_jobs = [(seed, sign, range_100u) for seed, sign in ((positive, "largest positive"),
                                                                     (negative, "largest negative"))
                        for range_100u in (0, 1)]
    record.say(f"# review runs: {len(spo_jobs)} spo and {len(acquire_jobs)} acquire runs, {record.netlists()}")
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            acquired = pool.map(acquire, acquire_jobs)
            offsets = pool.map(spo, spo_jobs)
            lines = list(acquired) + list(offsets)
    except (BenchError, subprocess.CalledProcessError) as error:
        record.say(f"review runs failed: {error}")
        return 1
    for line in skipped:
        record.say(line)
    header = [f"review runs, {record.netlists()}", "",
              "| bench | variant | corner | range | figure | also |", "|---|---|---|---|---|---|"]
    record.write_result("build/records/review_runs.md", header + lines + skipped)
    failed = sum("| FAILED |" in line for line in lines)
    if failed:
        record.say(f"review runs: {failed} run(s) FAILED, listed above")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
