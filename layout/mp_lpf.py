# mp_lpf layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import mp_core as core  # noqa: E402

OUTPUT = Path("build/gds/mp_lpf.gds")

# R1 and its dummies, (w, l) in um
RESISTOR = (1, 7.5)
# Keep SalBlock, EXTBlock and pSD of neighbours 0.42 um apart (Sal.b), not abutting, which leaves notches.
RESISTOR_PITCH = 1.85
RESISTOR_ORDER = ["D", "R1", "D"]

# The kit allows 5625 um2 in one MIM, so C1 (115 um square) is four 57.5 um pieces. C2 (36.5 um
# square) is a strip as tall as C1, which keeps the block a rectangle. LVS adds the areas up.
C1_PIECE, C1_GAP = 57.5, 2.0
C1_SIDE = 2 * C1_PIECE + C1_GAP
C2_AREA = 36.5 * 36.5
C2_WIDTH = core.snap(C2_AREA / C1_SIDE)
MIM_X = MIM_Y = 0.6

# The gap between C1 and C2 holds the two top-plate via stacks: each Metal5 pad clears both
# bottom plates and each TopMetal1 square clears the other plate by 1.64 um (TM1.b).
PLATE_GAP = 3.6
STACK_INSET = 1.12
C2_X = MIM_X + C1_SIDE + PLATE_GAP

TAP_Y = 1.2
RESISTOR_X, RESISTOR_Y = 106.0, 4.0


def resistor_row():
    """Dummy, R1, dummy side by side."""
    placed = []
    for index, name in enumerate(RESISTOR_ORDER):
        resistor = core.Resistor(*RESISTOR, RESISTOR_X + index * RESISTOR_PITCH, RESISTOR_Y)
        placed.append((name, resistor))
    return placed


def tie_dummy(resistor, rail_y):
    # short both heads over the body and drop onto the tap row
    (xb, yb), (_, yt) = resistor.heads
    core.vwire("Metal1", xb, yb, yt, 0.3)
    core.vwire("Metal1", xb, rail_y, yb, 0.3)


def check_row(placed, nets):
    """Stop unless R1 sits at the middle of its row with a dummy on VSS at each end, read from the heads' nets."""
    row = sorted((resistor.heads[0][0], nets[id(resistor)]) for _, resistor in placed)
    print("resistor row: " + " ".join("/".join(wired) for _, wired in row))
    working = [x for x, wired in row if wired != ("VSS", "VSS")]
    middle = (row[0][0] + row[-1][0]) / 2
    if row[0][1] != ("VSS", "VSS") or row[-1][1] != ("VSS", "VSS") or len(working) != 1:
        sys.exit("resistor row: R1 is not between two dummies tied to VSS")
    print(f"resistor row: R1 at x = {working[0]:.3f} um, row centre at x = {middle:.3f} um")
    if abs(working[0] - middle) > 0.001:
        sys.exit("resistor row: R1 is not at the centre of its row")


def main():
    top_edge = MIM_Y + C1_SIDE
    gap_left = MIM_X + C1_SIDE

    # place C1 and C2
    core.capacitor_array(C1_PIECE, C1_PIECE, MIM_X, MIM_Y, 2, 2, gap=C1_GAP)
    core.place("cmim", {"w": f"{C2_WIDTH:g}u", "l": f"{C1_SIDE:g}u"}, C2_X, MIM_Y)

    # draw the tap row under C1 and tie it up to the bottom plates
    x_end = gap_left - 1.0
    rail = core.tap("ptap1", 1.0, x_end, TAP_Y)
    x = 3.0
    while x < x_end - 1.0:
        core.via(x, rail, "Metal2", "Metal5")
        x += 12.0

    # place R1 between its dummies
    placed = resistor_row()
    nets = {}
    for name, resistor in placed:
        if name == "D":
            tie_dummy(resistor, rail)
            nets[id(resistor)] = ("VSS", "VSS")
    r1 = [resistor for name, resistor in placed if name == "R1"][0]
    (xn, yn), (xv, yv) = r1.heads
    nets[id(r1)] = ("NZ", "VCTRL")
    check_row(placed, nets)

    # take NZ up beside C1 and VCTRL up beside C2, at heights that keep their TopMetal1 apart
    x_nz, x_vctrl = gap_left + STACK_INSET, C2_X - STACK_INSET
    for x_head, y_head, x_stack, plate_x in ((xn, yn, x_nz, gap_left - 1.0), (xv, yv, x_vctrl, C2_X + 1.0)):
        core.via(x_head, y_head, "Metal1", "Metal2")
        core.hwire("Metal2", x_head, x_stack, y_head)
        core.via(x_stack, y_head, "Metal2", "TopMetal1")
        core.hwire("TopMetal1", x_stack, plate_x, y_head, 1.64)
    if abs(yv - yn) < 3.28:
        sys.exit("the NZ and VCTRL stacks are closer than two TopMetal1 widths")

    # join the bottom plates across the gap above the stacks
    core.box("Metal5", gap_left, yv + 1.5, C2_X, top_edge + 0.6)

    # label the ports
    core.label("VCTRL", "Metal2", (xv + x_vctrl) / 2, yv)
    core.label("VSS", "Metal2", 10.0, rail)
    core.write(OUTPUT)


if __name__ == "__main__":
    core.start("mp_lpf")
    main()
