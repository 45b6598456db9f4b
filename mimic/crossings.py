"""Corner crossings: each block's shortest bench where the specification's ranges cross"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import record
from .bench import BenchError

# Transistor corners at the other end of supply or temperature, and the passives
# at the opposite end from the transistors.
CROSSINGS = [
    {"name": "ss_1v26_0c", "process": "ss", "vdd": 1.26, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_1v14_85c", "process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_1v26_0c", "process": "ff", "vdd": 1.26, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_cold_passives_bcs", "process": "ss", "vdd": 1.14, "temp": 0, "res": "bcs", "cap": "bcs",
     "hbt": "bcs"},
    {"name": "ff_hot_passives_wcs", "process": "ff", "vdd": 1.26, "temp": 85, "res": "wcs", "cap": "wcs",
     "hbt": "wcs"},
]

# block, bench, figure, limits
BENCHES = [
    ("mp_isrc, mp_slice, mp_sw, mp_bias", "mismatch", "worst_pct", (None, 3)),
    ("mp_ramp", "pm_replica", "pm_deg", (55, None)),
    ("mp_ubuf", "pm_buffer", "pm_deg", (55, None)),
    ("mp_lpf and the macro", "function", "gain_err_pct", (None, 15)),
    ("mp_pfd and the macro", "spo", "offset_ps", (-12, 12)),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def deck(bench):
    """A bench deck with the record folder's header and cells in front."""
    with open(f"benches/{bench}.sp") as handle:
        body = handle.read().split("\n", 1)[1]
    return f"mimic-pump {bench} at a crossing\n.include header.spice\n.include cells.spice\n{body}"


def run(job):
    point, range_100u, (block, bench, name, limits) = job
    path = record.folder(f"crossings/{point['name']}_r{range_100u}_{bench}", point, range_100u)
    with open(os.path.join(path, ".spiceinit"), "a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )\n")
    environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(path), SIGNOFF_RANGE_100U=str(range_100u),
                       SIGNOFF_HEADER=os.path.abspath(f"{path}/header.spice"),
                       SIGNOFF_NETLIST=os.path.abspath(f"{path}/cells.spice"))
    if bench == "spo":
        commands = [[sys.executable, "-m", "mimic.spo"]]
    else:
        record.run(path, bench, deck(bench), lambda fields: None)
        commands = [[sys.executable, "-m", "mimic.post", bench]]
    output = ""
    for command in commands:
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        output += result.stdout
        if result.returncode != 0:
            raise BenchError(f"{bench} at {point['name']} failed: {result.stderr.strip()}")
    figures = dict(FIGURE.findall(output))
    if name not in figures:
        raise BenchError(f"{bench} at {point['name']} printed no {name}")
    value = float(figures[name])
    low, high = limits
    met = (low is None or value >= low) and (high is None or value <= high)
    line = (f"| {point['name']} | {'100 uA' if range_100u else '25 uA'} | {block} | {bench}.{name} | "
            f"{value:.4g} | {'met' if met else 'MISSED'} |")
    record.say(line)
    return line


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    jobs = [(point, range_100u, bench) for point in CROSSINGS for range_100u in (0, 1) for bench in BENCHES]
    record.say(f"# crossings: {len(jobs)} runs on {args.jobs} cores, {record.netlists()}")
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            lines = list(pool.map(run, jobs))
    except BenchError as error:
        record.say(f"crossings failed: {error}")
        return 1
    header = [f"corner crossings, {record.netlists()}", "",
              "| crossing | range | block | figure | value | against the row's limit |", "|---|---|---|---|---|---|"]
    os.makedirs("build/records", exist_ok=True)
    record.write_result("build/records/crossings.md", header + sorted(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
