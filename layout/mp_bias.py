# mp_bias layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import mp_core as core  # noqa: E402

OUTPUT = Path("build/gds/mp_bias.gds")

# NMOS mirror units (4u/2.5u fingers): A is M1 (reference, gate IBIAS), B is M6, C is M13
N_UNIT = (4, 2.5)
N_MIRROR = {"A": ("IBIAS", "VSS", "NR1"), "B": ("VBN", "VSS", "NR2"), "C": ("VBN", "VSS", "NR4"),
            "D": ("VSS", "VSS", "VSS")}
N_ORDER = ["D", "B", "A", "A", "B", "C", "D"]

# PMOS mirror units (2u/2u): A is M4, B is M8
P_UNIT = (2, 2)
P_MIRROR = {"A": ("VBP", "VDD", "PR1"), "B": ("VBP", "VDD", "PR3"), "D": ("VDD", "VDD", "VDD")}
P_ORDER = ["D", "A", "A", "B", "B", "A", "A", "D"]

# cascodes, start-up and diodes: (kind, w, l, ng, gate, even strips, odd strips)
N_OTHERS = [("nmos", 4, 0.5, 1, "VBNC", "NR1", "IBIAS"),   # M2
            ("nmos", 4, 0.5, 1, "VBNC", "NR2", "VBP"),     # M7
            ("nmos", 2, 0.5, 1, "VBNC", "NR4", "VBPC"),    # M12
            ("nmos", 2, 0.5, 1, "VSS", "VSS", "VSS"),
            ("nmos", 0.5, 1, 1, "IBIAS", "VBNC", "IBIAS"),  # M3
            ("nmos", 1, 3.5, 1, "VBNC", "VSS", "VBNC")]     # M10
# Draw M5 and M9 in 2u fingers, as tall as the mirror's; LVS merges them. Two-finger devices
# 2u high are avoided, since their single-strip strap pad touches the other strap.
P_OTHERS = [("pmos", 8, 0.5, 4, "VBPC", "PR1", "VBP"),     # M5
            ("pmos", 2, 0.5, 1, "VBPC", "PR3", "VBNC"),    # M9
            ("pmos", 2, 0.5, 1, "VBPC", "PR3", "VBNC"),
            ("pmos", 2, 0.5, 1, "VDD", "VDD", "VDD"),
            ("pmos", 1, 2.5, 1, "VBPC", "VDD", "VBPC")]    # M11

TRACKS = ["IBIAS", "VBN", "VBNC", "VBP", "VBPC", "NR1", "NR2", "NR4", "PR1", "PR3"]
LOCAL = ["NR1", "NR2", "NR4", "PR1", "PR3"]
OUTPUTS = ["IBIAS", "VBN", "VBNC", "VBP", "VBPC"]
RESISTOR = (0.5, 20)

# Shift the PMOS row and its cascodes so that no M3 stub of one row meets another net's of the other.
UPPER_SHIFT = 3.0
CASCODE_GAP = 0.0


def mirror_row(kind, unit, table, order, fingers):
    return [(kind, unit[0] * fingers, unit[1], fingers, *table[name]) for name in order]


def check_mirror_row(title, placed, specs, table):
    """Stop unless the row is dummy-ended and each pair of units shares a centroid.

    The nets come from the placed devices' specs, not from the drawn shapes."""
    by_nets = {nets: name for name, nets in table.items()}
    row = sorted((core.centre(device), by_nets[tuple(spec[4:7])]) for device, spec in zip(placed, specs))
    names = [name for _, name in row]
    groups = {}
    for x, name in row:
        groups.setdefault(name, []).append(x)
    centres = {name: sum(xs) / len(xs) for name, xs in groups.items() if name != "D"}
    print(f"{title}: {' '.join(names)}; centroids " + ", ".join(f"{n} {x:.3f}" for n, x in sorted(centres.items())))
    if names[0] != "D" or names[-1] != "D":
        sys.exit(f"{title}: no dummy at each end")
    paired = [name for name, xs in groups.items() if name != "D" and len(xs) > 1]
    if any(abs(centres[name] - centres[paired[0]]) > 0.001 for name in paired):
        sys.exit(f"{title}: the split devices are not common-centroid")


def main():
    n_mirror = mirror_row("nmos", N_UNIT, N_MIRROR, N_ORDER, 1)
    p_mirror = mirror_row("pmos", P_UNIT, P_MIRROR, P_ORDER, 1)
    lower = n_mirror + N_OTHERS
    upper = [("gap", UPPER_SHIFT), *p_mirror, ("gap", CASCODE_GAP), *P_OTHERS]
    rows = core.two_rows(0.0, 0.0, lower, upper, TRACKS, upper_tap="ntap1", local=LOCAL)

    # matching of the mirror rows
    check_mirror_row("nmos mirror", rows.placed["lower"][:len(n_mirror)], n_mirror, N_MIRROR)
    check_mirror_row("pmos mirror", rows.placed["upper"][:len(p_mirror)], p_mirror, P_MIRROR)

    # R1 from IBIAS to VBN, upright beyond the rows
    x_r = rows.right + 1.5
    resistor = core.Resistor(*RESISTOR, x_r, 1.6)
    for (x, y), net in zip(resistor.heads, ("IBIAS", "VBN")):
        core.via(x, y, "Metal1", "Metal2")
        core.pad("Metal2", x, y)
        core.stub(net, x, y, rows.track[net])
        core.hwire("Metal2", rows.right, x, rows.track[net])

    # label the ports on the tracks' left ends and on the rails
    for net in OUTPUTS:
        core.label(net, "Metal2", 0.5, rows.track[net])
    core.label("VSS", "Metal2", 1.0, 0.5)
    core.label("VDD", "Metal2", 5.0, rows.supply)
    core.write(OUTPUT)


if __name__ == "__main__":
    core.start("mp_bias")
    main()
