#!/usr/bin/env python3
"""SPICE netlist of the PFD from its cell netlist"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "mp_pfd"
PORTS = ["VDD", "VSS", "REF", "FB", "RESET_B", "UP", "UPB", "DN", "DNB"]
SUPPLIES = ["VDD", "VSS"]
PROJECT = Path(__file__).resolve().parent.parent
SPEF = Path("build/flow/results/ihp-sg13g2/mp_pfd/base/6_final.spef")
SPEF_UNITS = {"PF": 1e-12, "FF": 1e-15}


def fail(message):
    print(f"pfd_spice: error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    cells = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = cells / "spice" / "sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            fail(f"kit file not found: {path}")
    return liberty, spice


def read_kit_cells(spice_path):
    """Map each cell name to its port list and its .subckt text."""
    cells = {}
    name = None
    block = []
    for line in spice_path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            block = [line]
            ports = words[2:]
        elif name is not None:
            block.append(line)
            if words and words[0].lower() == ".ends":
                cells[name] = (ports, "\n".join(block))
                name = None
    if not cells:
        fail(f"no .subckt found in {spice_path}")
    return cells


def run_yosys(source, liberty, json_path):
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {source}",
        f"hierarchy -check -top {TOP}",
        f"write_json {json_path}",
    ])
    print(f"pfd_spice: yosys reads {source}")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        log = (result.stdout + result.stderr).splitlines()
        shown = [line for line in log if "error" in line.lower()] or log[-20:]
        sys.stderr.write("\n".join(shown) + "\n")
        fail(f"yosys failed with exit code {result.returncode}")
    with open(json_path) as handle:
        return json.load(handle)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def net_names(module):
    """Name every bit: ports first, then visible wires, then generated wires."""
    names = {}
    for port, info in module["ports"].items():
        for bit in info["bits"]:
            if bit in names:
                fail(f"ports {names[bit]} and {port} are the same net")
            names[bit] = port
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in ranked:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if bit in names or not isinstance(bit, int):
                continue
            names[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")
    return names


def cell_lines(module, kit_cells):
    names = net_names(module)
    lines = []
    used = []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_cells:
            fail(f"cell {instance} is of type {kind}, which is not in the kit's SPICE")
        ports = kit_cells[kind][0]
        nets = []
        for port in ports:
            if port in SUPPLIES:
                nets.append(port)
                continue
            bits = cell["connections"].get(port)
            if bits is None:
                fail(f"pin {port} of {instance} ({kind}) is not connected")
            if len(bits) != 1:
                fail(f"pin {port} of {instance} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                fail(f"pin {port} of {instance} is tied to constant '{bit}': use a tie cell")
            nets.append(names[bit])
        extra = set(cell["connections"]) - set(ports)
        if extra:
            fail(f"{instance} ({kind}) has pins {sorted(extra)} that the kit's SPICE lacks")
        lines.append(f"X{spice_name(instance)} {' '.join(nets)} {kind}")
        if kind not in used:
            used.append(kind)
    if not lines:
        fail(f"{TOP} contains no cells")
    return lines, used


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(path):
    """Total capacitance of each net in farads, by net name."""
    scale = None
    names = {}
    totals = {}
    in_name_map = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if in_name_map and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                fail(f"{path}:{number}: name map line not understood: {line}")
            names[key] = spef_name(words[1])
            continue
        in_name_map = key == "*NAME_MAP"
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                fail(f"{path}:{number}: capacitance unit not understood: {line}")
            scale = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif key == "*D_NET":
            if scale is None:
                fail(f"{path}:{number}: *D_NET ahead of *C_UNIT")
            if len(words) != 3:
                fail(f"{path}:{number}: *D_NET line not understood: {line}")
            if re.fullmatch(r"\*\d+", words[1]):
                if words[1] not in names:
                    fail(f"{path}:{number}: {words[1]} is not in the name map")
                net = names[words[1]]
            else:
                net = spef_name(words[1])
            try:
                totals[net] = float(words[2]) * scale
            except ValueError:
                fail(f"{path}:{number}: capacitance of {net} is '{words[2]}', not a number")
    if not totals:
        fail(f"{path} holds no *D_NET")
    return totals


def wire_lines(module, totals, spef):
    """One capacitor to VSS for each SPEF net, on the net of the same name."""
    names = net_names(module)
    netnames = module["netnames"]
    lines = []
    for net, capacitance in sorted(totals.items()):
        info = netnames.get(net)
        if info is None:
            fail(f"net {net} of {spef} is not a net of {TOP}")
        bits = info["bits"]
        if len(bits) != 1 or not isinstance(bits[0], int):
            fail(f"net {net} of {spef} is not a single net of {TOP} (bits {bits})")
        node = names[bits[0]]
        lines.append(f"Cwire_{node} {node} VSS {capacitance:.4e}")
    unrouted = sorted(set(netnames) - set(totals))
    if unrouted:
        print(f"pfd_spice: nets without capacitance in {spef}: {' '.join(unrouted)}")
    return lines


def main():
    if len(sys.argv) != 3:
        fail("usage: pfd_spice.py SOURCE.sv OUTPUT.spice")
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        fail(f"source not found: {source}")
    liberty, kit_spice = kit_paths()
    kit_cells = read_kit_cells(kit_spice)

    # read the netlist through yosys
    with tempfile.TemporaryDirectory() as scratch:
        design = run_yosys(source, liberty, Path(scratch) / f"{TOP}.json")
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"yosys wrote no module {TOP}")
    found = sorted(SUPPLIES + list(module["ports"]))
    if found != sorted(PORTS):
        fail(f"ports {' '.join(found)} differ from {' '.join(PORTS)}")

    # routed wiring, where the flow has run
    wires = []
    spef = PROJECT / SPEF
    if spef.is_file():
        totals = read_spef(spef)
        wires = wire_lines(module, totals, SPEF)
        print(f"pfd_spice: {len(wires)} nets of {SPEF} with {sum(totals.values()) * 1e15:.2f} fF in all")
        if spef.stat().st_mtime < source.stat().st_mtime:
            print(f"pfd_spice: note: {SPEF} is older than {source}, so its capacitances are of an earlier layout")
        wires = [
            f"* Wiring capacitance of the routed layout: each net's total from {SPEF.as_posix()}",
            "* (OpenRCX at the nominal corner, written by make flow), coupling counted to VSS.",
            *wires,
        ]
    else:
        print(f"pfd_spice: {SPEF} not found (no routed run), so the netlist has no wiring capacitance")

    # write the subcircuit and the kit cells it uses
    lines, used = cell_lines(module, kit_cells)
    text = [
        f"* {TOP}: generated by scripts/pfd_spice.py from {source.as_posix()}, do not edit",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        *wires,
        f".ends {TOP}",
        "",
        f"* kit cells, copied from {kit_spice.name}",
    ]
    for kind in used:
        text += [kit_cells[kind][1], ""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text))
    print(f"pfd_spice: wrote {output} with {len(lines)} cells of {len(used)} kinds")


if __name__ == "__main__":
    main()
