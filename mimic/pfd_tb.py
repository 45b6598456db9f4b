"""Icarus bench of the PFD netlist against its model"""

import argparse
import os
import re
import subprocess
import sys

from .bench import BenchError, fail, figure, progress, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("benches/pfd_tb/pfd_tb.sv", "rtl/mp_pfd.sv", "model/mp_pfd_model.sv")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# each test's count, and the other lines its log must hold
TESTS = {
    "reset": ("unknown_outputs", ("checks", "unknown_flops_at_start")),
    "sequence": ("failures", ("checks",)),
}
FLOPS = 2

# Icarus does not model the cells' edge-sensitive ifnone paths, and says so for each one even
# with -gno-specify. Those lines are dropped and every other line of the compiler is shown.
SPECIFY_NOTICE = "sorry: ifnone with an edge-sensitive path is not supported"

COUNT_LINE = re.compile(r"(\w+) = (.*)")


def cell_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in CELL_MODELS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"cell models not found: {', '.join(missing)}")
    return paths


def run_tool(command, log=None):
    """Run one tool from the project root, its output to log if given; raise when it fails."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    except OSError as error:
        raise BenchError(f"{command[0]} could not be started: {error}") from None
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        where = f"; see {log}" if log else ""
        raise BenchError(f"{' '.join(command[:2])} failed (exit {result.returncode}){where}\n{tail}")
    return result


def parse(text, test):
    """The count lines of one test's log, as a dict; raise on a missing, repeated or unread line."""
    count, others = TESTS[test]
    values = {}
    for line in text.splitlines():
        match = COUNT_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not value.isdigit():
            raise BenchError(f"{test} test: cannot read '{line.strip()}'")
        if name in values:
            raise BenchError(f"{test} test: '{name}' is printed twice")
        values[name] = int(value)

    for name in (count,) + others:
        if name not in values:
            raise BenchError(f"{test} test: no '{name} = N' line in its log")
    if f"end of {test} test" not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"{test} test did not reach its end")

    # guard against a test that ran but judged nothing
    if values["checks"] == 0:
        raise BenchError(f"{test} test read no outputs")
    if "unknown_flops_at_start" in values and values["unknown_flops_at_start"] != FLOPS:
        raise BenchError(f"{test} test: {values['unknown_flops_at_start']} of {FLOPS} flip-flops were "
                         "unknown before reset, so reset from unknown states was not tested")
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m mimic.pfd_tb")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = os.path.abspath(args.folder or run_dir())
        os.makedirs(folder, exist_ok=True)

        version = run_tool(["iverilog", "-V"]).stdout.splitlines()
        progress(version[0] if version else "iverilog -V printed nothing")

        # compile once for both tests
        image = os.path.join(folder, "pfd_tb.vvp")
        command = ["iverilog", "-g2012", "-gno-specify", "-s", "pfd_tb", "-o", image,
                   *SOURCES, *cell_models()]
        progress(f"compiling: {' '.join(command)}")
        result = run_tool(command, os.path.join(folder, "iverilog.log"))
        for line in (result.stdout + result.stderr).splitlines():
            if line.strip() and SPECIFY_NOTICE not in line:
                progress(f"iverilog: {line}")

        # run each test
        counts = {}
        for test, (count, _) in TESTS.items():
            progress(f"running the {test} test")
            result = run_tool(["vvp", "-n", image, f"+test={test}"], os.path.join(folder, f"{test}.log"))
            for line in result.stdout.splitlines():
                if line.startswith(("mismatch", "unknown at")):
                    progress(line)
            values = parse(result.stdout, test)
            progress(f"{test} test: {values['checks']} reads, {count} {values[count]}")
            counts[count] = values[count]
    except (BenchError, OSError) as error:
        fail(str(error))

    figure("failures", counts["failures"], digits=12)
    figure("unknown_outputs", counts["unknown_outputs"], digits=12)


if __name__ == "__main__":
    main(sys.argv[1:])
