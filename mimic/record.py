"""Records run outside the sign-off"""

import os
import shutil
import subprocess
import threading
import tomllib

import numpy as np

from .bench import PERIOD, BenchError
from .sim import ERRORS, OSDI

CONFIG = "signoff/mimic_pump.toml"
LIMITS = "signoff/mimic_pump.limits.toml"
MACRO = ("build/spice/mp_pfd.spice", "spice/mp_core.spice", "spice/mimic_pump.spice")
VCO_INPUT = "130f"
# CORE_NETLIST: mp_core's extracted netlist in place of its schematic; the other drawn cells then
# come from their own configurations' extractions too (make ... CORE=extracted)
EXTRACTED = "build/signoff/mp_core/netlists/mp_core.spice"
DRAWN = "build/signoff/{cell}/netlists/{cell}.spice"
MARK = "progress"

_print_lock = threading.Lock()


def say(text):
    with _print_lock:
        print(text, flush=True)


def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def corner(name):
    """One corner of the locked limits, as signoff reads it."""
    for entry in _toml(LIMITS).get("corner", []):
        if entry["name"] == name:
            return entry
    raise BenchError(f"no corner '{name}' in {LIMITS}")


def header(point, range_100u, seed=None):
    """Kit models for a corner, in the form of signoff's run headers; a seed turns mismatch on."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    process = point["process"]
    drawn = "_mismatch" if seed else ""
    options = _toml(CONFIG).get("spice", {}).get("options", "")
    return "\n".join([
        f"* {point['name']}, range_100u={range_100u}" + (f", sample {seed}" if seed else ""),
        f".lib {models}/cornerMOSlv.lib mos_{process}{drawn}",
        f".lib {models}/cornerMOShv.lib mos_{process}{drawn}",
        f".lib {models}/cornerRES.lib res_{point.get('res', 'typ')}{drawn}",
        f".lib {models}/cornerCAP.lib cap_{point.get('cap', 'typ')}{drawn}",
        f".lib {models}/cornerHBT.lib hbt_{point.get('hbt', 'typ')}{drawn}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed or 1} {options}",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
        f".param range_100u={range_100u}",
        ""])


def schematics():
    """Schematic netlist of each cell that the sign-off configuration lists."""
    config = _toml(CONFIG)
    library = config["library"]
    own = {entry["name"]: entry for entry in config.get("cell", [])}
    # A drawn leaf's LVS copy leaves out the estimated wire loads, so take xschem's netlist.
    paths = {cell: (library["schematic"] if os.path.isfile(f"cells/{cell}.sch") else
                    own.get(cell, {}).get("schematic", library["schematic"])).format(cell=cell)
             for cell in library["cells"]}
    # the configuration's [vars] ($gds, $lvs), longest name first
    for name, value in sorted(config.get("vars", {}).items(), key=lambda item: -len(item[0])):
        paths = {cell: path.replace(f"${name}", value) for cell, path in paths.items()}
    core = os.environ.get("CORE_NETLIST")
    if core:
        if "mp_core" not in paths:
            raise BenchError(f"CORE_NETLIST is set, but {CONFIG} lists no mp_core")
        paths["mp_core"] = core
        for cell in own:
            if cell != "mp_core" and "layout" in own[cell]:
                paths[cell] = DRAWN.format(cell=cell)
    return paths


def netlists():
    """What the records simulate, for their first line."""
    if not os.environ.get("CORE_NETLIST"):
        return "schematic netlists"
    extracted = [f"{cell} from {path}" for cell, path in schematics().items() if path.startswith("build/signoff")
                 or path == os.environ["CORE_NETLIST"]]
    return "schematic netlists, " + ", ".join(extracted)


def cells():
    """The listed cells' schematics, the PFD and the hand-written levels above them."""
    listed = schematics()
    macro = [path for path in MACRO if os.path.basename(path)[:-len(".spice")] not in listed]
    paths = list(listed.values()) + macro
    parts = []
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing netlist {path} (run make netlist)")
        with open(path) as handle:
            parts.append(f"* {path}\n{handle.read()}")
    return "\n".join(parts)


def folder(name, point, range_100u, seed=None):
    """An emptied run folder with header.spice, cells.spice and .spiceinit."""
    path = os.path.join("build", "records", name)
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{osdi}" for osdi in OSDI]
    files = {"header.spice": header(point, range_100u, seed), "cells.spice": cells(),
             ".spiceinit": "\n".join(init) + "\n"}
    for file_name, text in files.items():
        with open(os.path.join(path, file_name), "w") as handle:
            handle.write(text)
    return path


def segments(tran, stops, report):
    """Control lines that pause the transient at each stop and run the report."""
    lines = []
    for index in range(len(stops) + 1):
        if index < len(stops):
            lines.append(f"stop when time > {stops[index]:.6e}")
        lines.append("resume" if index else tran)
        lines += report(index)
        lines.append("delete all")
    return lines


def run(path, name, text, on_progress):
    """Run one deck in its folder, passing each progress line on; raise on any failure."""
    deck = os.path.join(path, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(path, f"{name}.log")
    with open(log, "w") as handle:
        # line-buffer ngspice, which holds a piped output back in blocks
        command = ["ngspice", "-b", f"{name}.sp"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        process = subprocess.Popen(command, cwd=path, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            handle.write(line)
            handle.flush()
            if line.startswith(MARK + " "):
                on_progress(line.split()[1:])
        process.wait()
    with open(log) as handle:
        output = handle.read()
    if process.returncode != 0 or ERRORS.search(output):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"ngspice run {name} failed (exit {process.returncode}); see {log}\n{tail}")
    return output


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated."""
    below = v[:-1] < level
    k = np.nonzero(below & (v[1:] >= level))[0]
    share = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + share * (t[k + 1] - t[k])


def edge_skews(ref, fb):
    """t(FB) - t(REF) at each REF edge, from the nearest FB edge."""
    ref, fb = np.asarray(ref), np.asarray(fb)
    nearest = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    pick = np.where(np.abs(fb[nearest - 1] - ref) < np.abs(fb[nearest] - ref), nearest - 1, nearest)
    skew = fb[pick] - ref
    if np.any(np.abs(skew) >= PERIOD / 2):
        raise BenchError("an FB edge lies half a period or more from its REF edge: the loop slipped")
    return skew


def cycle_means(t, v, start, period, count):
    """Mean of v over each of count whole cycles from start."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    bounds = start + period * np.arange(count + 1)
    if bounds[-1] > t[-1] + 1e-15:
        raise BenchError(f"{count} cycles from {start:g} s run past the data end {t[-1]:g} s")
    return np.diff(np.interp(bounds, t, integral)) / period


def write_result(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for line in lines:
        say(line)
