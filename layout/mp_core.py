# mp_core layout

import atexit
import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PyCell library writes and removes a fixed file in the temporary folder when it
# loads, so two runs at once (the faults' copies) need a folder each.
tempfile.tempdir = tempfile.mkdtemp(prefix="mp_core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = Path("build/gds/mp_core.gds")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# slice devices, widths in um at the short length
SHORT = 0.13
SWITCH_W, SWITCH_FINGERS = 6, 1
SN_DUMMY_W = 2
X_DUMMY_W = SN_DUMMY_W  # equal: unequal dummies moved the offset that the model sees
INPUT_N, INPUT_P = 3, 1
INVERTER_N, INVERTER_P = 2, 6
# latch: wide where a pulse starts, narrow where it ends
LEADING_N, LEADING_P = 6, 6
TRAILING_N, LATCH_P = 3, 3
LOAD_N, LOAD_P = INPUT_N, INPUT_P

# replica switches and spike filter
REPLICA_W, REPLICA_FINGERS = 6, 1
SPIKE_R = (8, 6)

# replica amplifier inputs
AMPLIFIER_INPUTS = {"INP": "REP", "INM": "OUT"}

# unit devices: (w, l, ng)
FIXED = (16, 2, 8)
TRIM = (4, 2, 2)
UP_CASCODE = (20, 0.5, 2)
SOURCE = (20, 2.5, 5)
DOWN_CASCODE = (10, 0.5, 2)

# floorplan
# Keep the pSD of neighbouring 8-finger fixed shares 0.4 um apart (pSD.b).
PITCH = 20.1
UNIT_ORDER = ["D", "R1", "M2", "R2", "M1", "M3", "R3", "M4", "R4", "D"]
# ranges whose main units must sit on the replicas' centroid
CENTRED = ("100 uA",)
PAIR_ORDER = ["D", "A", "B", "B", "A", "D"]
ARRAY_X = 9.0
ARRAY_END = ARRAY_X + len(UNIT_ORDER) * PITCH
DOWN_Y = 0.5
# Keep the nBuLay of neighbouring slices' ntap rails 1.5 um apart (NBL.b).
SLICE_GAP = 1.25
# Space the slice's devices 0.75 um apart, not 1.2 um, so that four slices still fit over the arrays.
SLICE_SPACING = 0.75
# wells of the amplifier's input pair and its dummies: one a device, equal margins and gaps
OWN_MARGIN, OWN_GAP = 1.3, 2.8
AMPLIFIER_X, AMPLIFIER_Y = ARRAY_END + 8.0, 0.5
ZERO_X = AMPLIFIER_X + 1.0
# Miller cap: x from the amplifier's D1 tab
MILLER_CAP = (0.4, 1.0)
LEFT_TRUNKS = {"VDD": 1.0, "VSS": 2.0, "VBN": 3.0, "VBNC": 4.0, "VBP": 5.0, "VBPC": 6.0, "VGP": 7.0}
RIGHT_TRUNKS = {net: ARRAY_END + 1.5 + index for index, net in enumerate(("VDD", "VSS", "VBP", "REP", "OUT", "X"))}
UP_DRAINS = ["IUP1", "IUP2", "IUP3", "IUP4", "IUPR"]
DOWN_DRAINS = ["IDN1", "IDN2", "IDN3", "IDN4", "IDNR", "REP", "OUT"]

layout = top = None
canvas = []
pcells = {}
stubs = {}
reached = {}


def start(name):
    """A fresh layout with its top cell; the block scripts that import these helpers call it too."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas[:] = [top]
    for table in (pcells, stubs, reached):
        table.clear()
    return top


def write(path):
    """Write without timestamps, so that two builds give the same bytes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    bounds = top.dbbox()
    print(f"wrote {path}: {bounds.width():.1f} x {bounds.height():.1f} um")


# ---------------------------------------------------------------- shapes

def snap(value):
    return round(value * 200) / 200


@contextmanager
def drawing(cell):
    canvas.append(cell)
    yield cell
    canvas.pop()


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    canvas[-1].shapes(layout.layer(*LAYERS[layer])).insert(shape)


def hwire(layer, x1, x2, y, width=0.3):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def pad(layer, x, y):
    box(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(name, params, x, y, rotation=0):
    cell = pcell(name, params)
    trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
    canvas[-1].insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(x, y, bottom, upper):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)
    # The stack's inner metals are smaller than the minimum area, so pad them.
    if bottom in METALS:
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            pad(layer, x, y)


def label(net, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def claim(net, x, y1, y2):
    """Record a vertical M3 wire, refused where it would touch another net's."""
    drawn = stubs.setdefault(canvas[-1].cell_index(), [])
    for other, x_other, *span in drawn:
        near = abs(x_other - x) < 0.505 and (other != net or abs(x_other - x) > 0.001)
        if near and min(y1, y2) < max(span) + 0.5 and max(y1, y2) > min(span) - 0.5:
            sys.exit(f"M3 of {net} at x = {x:.3f} um runs into {other} at x = {x_other:.3f} um")
    drawn.append((net, x, y1, y2))


def stub(net, x, y1, y2):
    """Vertical M3 wire between two M2 shapes."""
    claim(net, x, y1, y2)
    vwire("Metal3", x, y1, y2)
    via(x, y1, "Metal2", "Metal3")
    via(x, y2, "Metal2", "Metal3")


def drop(net, x, y1, y2):
    """Vertical M3 wire with a via at y1 only, ending on another M3 wire of its net at y2."""
    claim(net, x, y1, y2)
    vwire("Metal3", x, y1, y2)
    via(x, y1, "Metal2", "Metal3")


def tap(kind, x1, x2, y):
    place(kind, {"w": f"{snap(x2 - x1):g}u", "l": "1u"}, x1, y)
    hwire("Metal2", x1 + 0.3, x2 - 0.3, y + 0.5, 0.4)
    x = x1 + 1.0
    while x < x2 - 0.8:
        via(x, y + 0.5, "Metal1", "Metal2")
        x += 3.0
    return y + 0.5


# ---------------------------------------------------------------- devices

def mos_span(kind, w, l, ng):
    cell = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    metal = layout.layer(*LAYERS["Metal1"])
    return snap(max(s.dbbox().center().x for s in cell.each_shape(metal)) + 0.15)


class Mos:
    """An nmos or pmos PCell, with its strip and gate positions read back from the cell."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        metal, poly = layout.layer(*LAYERS["Metal1"]), layout.layer(*LAYERS["GatPoly"])
        self.strips = sorted({snap(x + s.dbbox().center().x) for s in cell.each_shape(metal)})
        self.gates = sorted({(snap(x + s.dbbox().left), snap(x + s.dbbox().right)) for s in cell.each_shape(poly)})
        self.x, self.y, self.h = x, y, snap(w / ng)
        self.right = snap(self.strips[-1] + 0.15)
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (kind, w, l, ng)

    def rail(self, side):
        return self.y + self.h + 0.33 if side == "top" else self.y - 0.33

    def gate(self, side="top", level="Metal2", reach=()):
        # poly bar past the fingers' ends, a contact on each finger
        y = self.rail(side)
        centres = [(a + b) / 2 for a, b in self.gates]
        left, right = min(self.gates[0][0], centres[0] - 0.15), max(self.gates[-1][1], centres[-1] + 0.15)
        box("GatPoly", left, y - 0.15, right, y + 0.15)
        for x in centres:
            via(x, y, "GatPoly", level)
        middle = (left + right) / 2
        hwire("Metal1", min(left, middle - 0.2), max(right, middle + 0.2), y, 0.26)
        if level == "Metal2":
            hwire("Metal2", min([left, *reach]), max([right, *reach]), y)
        return y

    def strap(self, strips, y, reach=()):
        xs = [self.strips[i] for i in strips]
        for x in xs:
            via(x, y, "Metal1", "Metal2")
        if len(xs) == 1 and not reach:
            box("Metal2", xs[0] - 0.145, y - 0.25, xs[0] + 0.145, y + 0.25)
        else:
            hwire("Metal2", min([*xs, *reach]), max([*xs, *reach]), y)

    def tie_gate(self):
        # dummy: gate rail onto strip 0
        y, x = self.rail("top"), self.strips[0]
        hwire("Metal1", x, self.gates[0][0], y, 0.26)
        box("Metal1", x - 0.08, self.y + self.h / 2, x + 0.08, y)


def centre(device):
    return (device.x + device.right) / 2


class Resistor:
    """An rppd PCell with the centres of its two heads, first the lower (or, turned, the right) one."""

    def __init__(self, w, l, x, y, rotation=0):
        cell = place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x, y, rotation)
        trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
        metal = layout.layer(*LAYERS["Metal1"])
        heads = {(snap(c.x), snap(c.y)) for c in ((trans * s.dbbox()).center() for s in cell.each_shape(metal))}
        self.heads = sorted(heads, key=lambda p: (p[1], p[0]) if rotation % 2 == 0 else (-p[0], p[1]))


# ---------------------------------------------------------------- channel rows

class Rows:
    """What two_rows drew: tracks, the right end, the upper tap rail, devices and their strap levels."""

    def __init__(self, track, right, supply, placed, levels):
        self.track, self.right, self.supply, self.placed, self.levels = track, right, supply, placed, levels


def two_rows(x0, y0, lower, upper, tracks, upper_tap="ptap1", outward=None, local=(), links=(), spacing=1.2):
    """Lower row with gates up and upper row with gates down, wired by M3 stubs to M2 tracks between them.

    A device is (kind, w, l, ng, gate, even strips, odd strips[, options]); ("gap", d) leaves room.
    Options: "mirror" puts the gate contact on the left and the even-strip stub on the last strip,
    "well" names the NWell of an upper PMOS (VDD unless given), "own" gives it a well of its own with
    equal margins on both sides, at a fixed gap from the well before. A terminal goes to its track,
    else to its tap rail, else to a bus of outward. Tracks in local end at their last stubs.
    A net in links has no track: an M2 strap joins its strips in one row, at their common strap level."""
    outward = outward or {}
    linked = {net: [] for net in links}

    def tallest(row):
        return max(snap(spec[1] / spec[3]) for spec in row if spec[0] != "gap")

    lower_top = y0 + 2.2 + tallest(lower)
    lower_gate = lower_top + 0.33
    track = {net: snap(lower_gate + 0.8 * (index + 1)) for index, net in enumerate(tracks)}
    upper_bottom = snap(lower_gate + 0.8 * (len(tracks) + 1)) + 0.33
    upper_tap = snap(upper_bottom + tallest(upper) + 1.2)
    wells, right, placed, levels = [], x0, {"lower": [], "upper": []}, {}
    ends = {net: [] for net in local}

    def target(net, rails, x):
        if net in ends:
            ends[net].append(x)
        for table in (track, rails, outward):
            if net in table:
                return table[net]
        sys.exit(f"{net} has no track, rail or bus")

    def draw(spec, x, side):
        kind, w, l, ng, gate, even, odd = spec[:7]
        options = spec[7] if len(spec) > 7 else {}
        mirror = options.get("mirror", False)
        well = options.get("well", "VDD") if side == "upper" and kind == "pmos" else None
        h = snap(w / ng)
        y = lower_top - h if side == "lower" else upper_bottom
        device = Mos(kind, w, l, ng, x, y)
        placed[side].append(device)
        gate_x = x - 0.5 if mirror else device.right + 0.5
        end = max(device.right, gate_x)
        rails = {"VSS": y0 + 0.5} if side == "lower" else {well or "VSS": upper_tap + 0.5}
        inner = lower_top if side == "lower" else upper_bottom
        if well and options.get("own"):
            wells.append([well, snap(x - OWN_MARGIN), snap(device.right + OWN_MARGIN)])
        elif well and wells and wells[-1][0] == well:
            wells[-1][2] = end + 0.8
        elif well:
            wells.append([well, min(x, gate_x) - 0.8, end + 0.8])

        device.gate("top" if side == "lower" else "bottom", reach=[gate_x])
        for group, net in ((list(range(0, ng + 1, 2)), even), (list(range(1, ng + 1, 2)), odd)):
            first = group[-1] if mirror and group[0] == 0 and ng % 2 == 0 else group[0]
            if len(group) > 1:
                level = y + (0.3 if (group[0] == 0) == (side == "lower") else 0.7) * h
            elif side == "lower":
                level = min(y + h / 2, inner - 0.55)
            else:
                level = max(y + h / 2, inner + 0.55)
            # Short devices take their vias beyond the diffusion, clear of the gate rail.
            if not y <= level <= y + h:
                for index in group:
                    box("Metal1", device.strips[index] - 0.08, level, device.strips[index] + 0.08, y + h / 2)
            device.strap(group, level)
            levels[(device, group[0])] = level
            if net in linked:
                linked[net].append((device.strips[first], level))
                continue
            stub(net, device.strips[first], level, target(net, rails, device.strips[first]))
            if well and net == well and well in track:
                stub(well, device.strips[2], level, upper_tap + 0.5)
        stub(gate, gate_x, device.rail("top" if side == "lower" else "bottom"), target(gate, rails, gate_x))
        return end

    for side, specs in (("lower", lower), ("upper", upper)):
        x = x0 + 1.0
        for spec in specs:
            if spec[0] == "gap":
                x += spec[1]
                continue
            options = spec[7] if len(spec) > 7 else {}
            well = options.get("well", "VDD") if side == "upper" and spec[0] == "pmos" else None
            if well and options.get("own") and wells:
                x = max(x, wells[-1][2] + OWN_GAP + OWN_MARGIN)
            else:
                x += 2.4 if well and wells and wells[-1][0] != well else 0
                x += 0.5 if options.get("mirror") else 0
            x = draw(spec, x, side) + spacing
            right = max(right, x)

    # tracks, links, taps and wells
    for net, y in track.items():
        xs = ends.get(net) or [x0, right]
        hwire("Metal2", min(xs), max(xs), y)
    for net, points in linked.items():
        if len({y for _, y in points}) != 1:
            sys.exit(f"the strips of {net} are not at one level")
        hwire("Metal2", min(points)[0], max(points)[0], points[0][1])
    tap("ptap1", x0, right, y0)
    if not wells:
        tap("ptap1", x0, right, upper_tap)
    for net, left, end in wells:
        box("NWell", left, upper_bottom - 0.8, end, upper_tap + 1.5)
        tap("ntap1", left + 0.3, end - 0.3, upper_tap)
    return Rows(track, right, upper_tap + 0.5, placed, levels)


# ---------------------------------------------------------------- trunks

def to_trunk(net, y, x, side="left"):
    trunk = (LEFT_TRUNKS if side == "left" else RIGHT_TRUNKS)[net]
    hwire("Metal2", trunk, x, y)
    via(trunk, y, "Metal2", "Metal3")
    reached.setdefault((side, net), []).append(y)


def trunks():
    for (side, net), ys in reached.items():
        x = (LEFT_TRUNKS if side == "left" else RIGHT_TRUNKS)[net]
        vwire("Metal3", x, min(ys) - 0.5, max(ys) + 0.5)


# ---------------------------------------------------------------- matching checks

def check_mirror(title, left, right, *pairs):
    """Stop unless a pair and the pairs after it are mirror images about one axis, and return the axis."""
    axis = (left.x + right.right) / 2
    print(f"{title}: mirrored about x = {axis:.3f} um")
    for one, other in [(left, right), *zip(pairs[::2], pairs[1::2])]:
        if abs((one.x + other.right) / 2 - axis) > 0.001 or abs(one.right - one.x - other.right + other.x) > 0.001:
            sys.exit(f"{title}: not mirror-symmetric")
    return axis


# The drawn wiring from poly to Metal4, without diffusion, so that every source/drain strip is a
# node of its own and a group is read from where its strips are wired, not from the placement list.
CONDUCTORS = [("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
              ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0))]


class Nets:
    """Nets of the drawn top cell, probed by point."""

    def __init__(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS}
        chain = list(self.regions.values())
        for region in chain:
            self.l2n.connect(region)
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

    def at(self, layer, x, y):
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(x, y))
        if net is None:
            sys.exit(f"nothing on {layer} at ({x:.3f}, {y:.3f}) um")
        return net.circuit().name, net.cluster_id

    def strip(self, device, index):
        return self.at("Metal1", device.strips[index], device.y + device.h / 2)

    def gate(self, device):
        left, right = device.gates[0]
        return self.at("GatPoly", (left + right) / 2, device.y + device.h / 2)


def device_centre(device):
    return centre(device), device.y + device.h / 2


def group_centre(named, prefix):
    points = [device_centre(device) for device, name in named if name.startswith(prefix)]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def distance(one, other):
    return ((one[0] - other[0]) ** 2 + (one[1] - other[1]) ** 2) ** 0.5


def check_order(title, named, expected):
    """Stop unless each row of (device, traced name) reads as expected, from left to right and bottom to top."""
    rows = {}
    for device, name in named:
        rows.setdefault(snap(device.y), []).append((device.x, name))
    drawn = [[name for _, name in sorted(row)] for _, row in sorted(rows.items())]
    for index, (row, wanted) in enumerate(zip(drawn, expected)):
        print(f"{title}, row {index + 1}: {' '.join(row)}")
        if row != wanted:
            sys.exit(f"{title}, row {index + 1}: drawn {' '.join(row)}, meant {' '.join(wanted)}")
    if len(drawn) != len(expected):
        sys.exit(f"{title}: {len(drawn)} rows drawn, {len(expected)} meant")


def check_array(title, nets, rows, tracks, supply):
    """Name every device of an array by the drain track its cascode reaches, then check each row's order and
    the centroids of both ranges: unit M1 (25 uA) and M1 to M4 (100 uA) against the replica group."""
    named_tracks = {nets.at("Metal2", x, y): unit for unit, (x, y) in tracks.items()}
    named_tracks[supply] = "D"
    cascodes = []
    for device in rows["cascode"]:
        unit = named_tracks.get(nets.strip(device, 1))
        if unit is None:
            sys.exit(f"{title} cascodes: the drain at x = {device.x:.3f} um reaches no drain track")
        cascodes.append((device, unit))
    by_source = {nets.strip(device, 0): unit for device, unit in cascodes if unit != "D"}
    by_source[supply] = "D"
    expected = [name.rstrip("1234") if name.startswith("R") else name for name in UNIT_ORDER]
    for row, devices in rows.items():
        named = cascodes if row == "cascode" else [(device, by_source.get(nets.strip(device, 1))) for device in devices]
        for device, unit in named:
            if unit is None:
                sys.exit(f"{title} {row}: the drain at x = {device.x:.3f} um reaches no cascode of a unit")
        check_order(f"{title} {row}", named, [expected])
        replicas = group_centre(named, "R")
        offsets = {"25 uA": distance(group_centre(named, "M1"), replicas),
                   "100 uA": distance(group_centre(named, "M"), replicas)}
        print(f"{title} {row}: main units from the replicas' centroid, "
              + ", ".join(f"{key} {value:.3f} um" for key, value in offsets.items()))
        for key in CENTRED:
            if offsets[key] > 0.001:
                sys.exit(f"{title} {row}: the {key} range is {offsets[key]:.3f} um off the replicas' centroid")


def check_pair(nets, pair, track, x0, supply):
    """Name the input pair's devices by their gate nets and check the ABBA order and its centroids."""
    names = {nets.at("Metal2", x0, track["INP"]): "A", nets.at("Metal2", x0, track["INM"]): "B", supply: "D"}
    named = [(device, names.get(nets.gate(device))) for device in pair]
    if None in [name for _, name in named]:
        sys.exit("input pair: a gate is on neither input nor the supply")
    check_order("input pair", named, [PAIR_ORDER])
    wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    margins = []
    for device in pair:
        inside = db.DPoint(*device_centre(device)).to_itype(layout.dbu)
        around = [well.bbox().to_dtype(layout.dbu) for well in wells.each() if well.inside(inside)]
        margins.append(tuple(snap(value) for value in (device.x - around[0].left, around[0].right - device.right)))
    pitches = {snap(other.x - one.x) for one, other in zip(pair, pair[1:])}
    print(f"input pair: well margins {' '.join(f'{a:.2f}/{b:.2f}' for a, b in margins)} um, "
          f"pitch {' '.join(f'{value:.2f}' for value in sorted(pitches))} um")
    if len(set(margins)) != 1 or len(pitches) != 1:
        sys.exit("input pair: the devices do not see equal wells and spacing")
    offset = distance(group_centre(named, "A"), group_centre(named, "B"))
    print(f"input pair: A and B centroids {offset:.3f} um apart")
    if offset > 0.001:
        sys.exit("input pair: not common-centroid")


# ---------------------------------------------------------------- source unit arrays

def columns():
    return [(name, ARRAY_X + (index + 0.5) * PITCH) for index, name in enumerate(UNIT_ORDER)]


def drain_of(name, side):
    return f"{side}{name[1:]}" if name.startswith("M") else f"{side}R"


def up_array(y0):
    """PMOS up units: fixed share on VBP, trim share on VGP, cascode on VBPC."""
    fixed_h, trim_h = snap(FIXED[0] / FIXED[2]), snap(TRIM[0] / TRIM[2])
    yc = y0 + 2.8
    yt = yc + 11.9
    yf = yt + trim_h + 1.3
    ytop = yf + fixed_h + 1.3
    box("NWell", ARRAY_X - 1.0, y0, ARRAY_END + 1.0, ytop + 1.5)
    rails = (tap("ntap1", ARRAY_X, ARRAY_END, y0 + 0.5), tap("ntap1", ARRAY_X, ARRAY_END, ytop))

    rows = {"fixed": [], "trim": [], "cascode": []}
    drains = []
    for name, cx in columns():
        fixed = Mos("pmos", *FIXED, cx - mos_span("pmos", *FIXED) / 2, yf)
        trim = Mos("pmos", *TRIM, cx - 2.53, yt)
        cascode = Mos("pmos", *UP_CASCODE, cx - 1.03, yc)
        for row, device in (("fixed", fixed), ("trim", trim), ("cascode", cascode)):
            rows[row].append(device)

        # dummy column: every terminal on VDD
        if name == "D":
            fixed.strap(range(FIXED[2] + 1), yf + 0.5)
            trim.strap(range(TRIM[2] + 1), yt + 0.5)
            cascode.strap(range(3), yc + 7.5)
            for device in (fixed, trim, cascode):
                device.gate(level="Metal1")
                device.tie_gate()
            stub("VDD", cx, rails[0], rails[1])
            for y in (yf + 0.5, yt + 0.5, yc + 7.5):
                via(cx, y, "Metal2", "Metal3")
            continue

        # unit straps and gates
        fixed.strap(range(0, FIXED[2] + 1, 2), yf + 0.5)
        fixed.strap(range(1, FIXED[2] + 1, 2), yf + fixed_h - 0.5)
        fixed.gate()
        trim.strap([0, 2], yt + 0.5)
        trim.strap([1], yt + trim_h - 0.5, reach=[cx - 0.88])
        trim.gate()
        cascode.strap([0, 2], yc + 7.5)
        cascode.strap([1], yc + 2.5, reach=[cx + 0.88])
        level = cascode.gate(level="Metal1")
        via(cx, level, "Metal1", "Metal2")

        # join the shared source node, hand the drain on to its track
        stub(f"PU{name}", cx - 0.88, yc + 7.5, yf + fixed_h - 0.5)
        via(cx - 0.88, yt + trim_h - 0.5, "Metal2", "Metal3")
        drains.append((drain_of(name, "IUP"), cx + 0.88, yc + 2.5))

    # VDD straps, gate buses and rails
    hwire("Metal2", ARRAY_X, ARRAY_END, yf + 0.5)
    hwire("Metal2", ARRAY_X, ARRAY_END, yt + 0.5)
    for net, y in (("VBP", yf + fixed_h + 0.33), ("VGP", yt + trim_h + 0.33), ("VBPC", yc + 10.33)):
        to_trunk(net, y, ARRAY_END - PITCH)
    to_trunk("VBP", yf + fixed_h + 0.33, ARRAY_X, "right")
    for rail in rails:
        to_trunk("VDD", rail, ARRAY_X)
        to_trunk("VDD", rail, ARRAY_END, "right")

    return drains, rails[0], ytop + 1.5, rows


def down_array(y0):
    """NMOS down units: source on VBN, cascode on VBNC."""
    height = SOURCE[0] / SOURCE[2]
    ym = y0 + 2.0
    yc = ym + height + 1.3
    ytop = yc + 6.6
    rails = (tap("ptap1", ARRAY_X, ARRAY_END, y0), tap("ptap1", ARRAY_X, ARRAY_END, ytop))

    rows = {"source": [], "cascode": []}
    drains = []
    for name, cx in columns():
        source = Mos("nmos", *SOURCE, cx - mos_span("nmos", *SOURCE) / 2, ym)
        cascode = Mos("nmos", *DOWN_CASCODE, cx - 1.03, yc)
        rows["source"].append(source)
        rows["cascode"].append(cascode)

        # dummy column: every terminal on VSS
        if name == "D":
            source.strap(range(6), ym + 1.0)
            cascode.strap(range(3), yc + 1.5)
            for device in (source, cascode):
                device.gate(level="Metal1")
                device.tie_gate()
            stub("VSS", cx, rails[0], rails[1])
            for y in (ym + 1.0, yc + 1.5):
                via(cx, y, "Metal2", "Metal3")
            continue

        # unit straps and gates
        source.strap([0, 2, 4], ym + 1.0)
        source.strap([1, 3, 5], ym + height - 1.0)
        source.gate()
        cascode.strap([0, 2], yc + 1.5)
        cascode.strap([1], yc + 3.5, reach=[cx + 0.88])
        level = cascode.gate(level="Metal1")
        via(cx, level, "Metal1", "Metal2")

        # join the shared source node, hand the drain on to its track
        stub(f"ND{name}", cx - 0.88, yc + 1.5, ym + height - 1.0)
        drains.append((drain_of(name, "IDN"), cx + 0.88, yc + 3.5))

    # VSS strap, gate buses and rails
    hwire("Metal2", ARRAY_X, ARRAY_END, ym + 1.0)
    for net, y in (("VBN", ym + height + 0.33), ("VBNC", yc + DOWN_CASCODE[0] / DOWN_CASCODE[2] + 0.33)):
        to_trunk(net, y, ARRAY_END - PITCH)
    for rail in rails:
        to_trunk("VSS", rail, ARRAY_X)
        to_trunk("VSS", rail, ARRAY_END, "right")

    return drains, rails[1], rows


class Channel:
    """Horizontal M2 tracks between an array and the slices, one a net, each as long as its ends need."""

    def __init__(self, names, y_first, step):
        self.y = {net: snap(y_first + step * index) for index, net in enumerate(names)}
        self.ends = {net: [] for net in names}

    def reach(self, net, x):
        self.ends[net].append(x)
        return self.y[net]

    def to_trunk(self, net):
        x = RIGHT_TRUNKS[net]
        via(x, self.reach(net, x), "Metal2", "Metal3")
        reached.setdefault(("right", net), []).append(self.y[net])

    def draw(self):
        for net, xs in self.ends.items():
            hwire("Metal2", min(xs), max(xs), self.y[net])


# ---------------------------------------------------------------- range slices

def half_slice():
    """Up steering pair with its dummies and make-before-break generator, drawn with the up names.

    The down half is this drawing mirrored about the VSS rail at y = 0, with DN, DNB, IDN, ND, AD,
    GDN, GDB and SD1 to SD3 in place of UP, UPB, IUP, NU, AU, GUP, GUB and SU1 to SU3."""
    cell = layout.create_cell("mp_slice_half")
    side = {"mirror": True}
    # leave the p row open over each switch and its dummy
    steering = mos_span("nmos", SWITCH_W, SHORT, SWITCH_FINGERS) + mos_span("nmos", X_DUMMY_W, SHORT, 1)
    opening = ("gap", steering + 2 * (0.5 + SLICE_SPACING))
    # Leave room on the axis for the IUP feed between the two middle gate stubs.
    middle = ("gap", 0.4)
    lower = [("nmos", INPUT_N, SHORT, 1, "EN", "VSS", "SU1"),
             ("nmos", INPUT_N, SHORT, 1, "UP", "SU1", "NU"),
             ("nmos", SN_DUMMY_W, SHORT, 1, "NU", "SN", "SN"),
             ("nmos", SWITCH_W, SHORT, SWITCH_FINGERS, "GUP", "SN", "IUP"),
             ("nmos", TRAILING_N, SHORT, 1, "NU", "GUP", "SU2"),
             ("nmos", TRAILING_N, SHORT, 1, "GUB", "SU2", "VSS"),
             middle,
             ("nmos", LEADING_N, SHORT, 1, "GUP", "VSS", "SU3", side),
             ("nmos", LEADING_N, SHORT, 1, "AU", "SU3", "GUB", side),
             ("nmos", SWITCH_W, SHORT, SWITCH_FINGERS, "GUB", "X", "IUP", side),
             ("nmos", X_DUMMY_W, SHORT, 1, "AU", "X", "X", side),
             ("nmos", INVERTER_N, SHORT, 1, "NU", "AU", "VSS", side),
             ("nmos", LOAD_N, SHORT, 1, "UPB", "VSS", "VSS", side)]
    upper = [("pmos", INPUT_P, SHORT, 1, "EN", "NU", "VDD"),
             ("pmos", INPUT_P, SHORT, 1, "UP", "VDD", "NU"),
             opening,
             ("pmos", LEADING_P, SHORT, 1, "NU", "GUP", "VDD"),
             ("pmos", LATCH_P, SHORT, 1, "GUB", "VDD", "GUP"),
             middle,
             ("pmos", LATCH_P, SHORT, 1, "GUP", "GUB", "VDD", side),
             ("pmos", LATCH_P, SHORT, 1, "AU", "VDD", "GUB", side),
             opening,
             ("pmos", INVERTER_P, SHORT, 1, "NU", "AU", "VDD", side),
             ("pmos", LOAD_P, SHORT, 1, "UPB", "VDD", "VDD", side)]
    # Keep IUP off the gate tracks (next to GUP and GUB it put 1.9 fF from each gate on the source
    # node and moved the offset by -15 ps, extracted), UP off UPB (10.6 fF) and off NU (3.7 fF a
    # slice, whose kick made UP's falling edge depend on the pulse width), and the PFD buses away
    # from SN and X behind the quiet EN track.
    tracks = ["UPB", "NU", "GUB", "AU", "GUP", "UP", "EN", "IUP", "SN", "X"]
    inner = ["NU", "GUP", "IUP", "GUB", "AU"]
    series = ["SU1", "SU2", "SU3"]

    with drawing(cell):
        rows = two_rows(0.0, -0.5, lower, upper, tracks, upper_tap="ntap1", local=inner, links=series,
                        spacing=SLICE_SPACING)
        nmos, pmos = rows.placed["lower"], rows.placed["upper"]
        n_pairs = [device for index in range(6) for device in (nmos[5 - index], nmos[6 + index])]
        p_pairs = [device for index in range(4) for device in (pmos[3 - index], pmos[4 + index])]
        axis = check_mirror("slice n row", *n_pairs)
        if abs(check_mirror("slice p row", *p_pairs) - axis) > 0.001:
            sys.exit("the slice's n and p rows do not share an axis")

        # run the rails over the whole width to join the slices end to end
        hwire("Metal2", 0.0, rows.right, 0.0, 0.4)
        hwire("Metal2", 0.0, rows.right, rows.supply, 0.4)

        # feed the drain down the axis, between the latch's middle gate stubs
        top_edge = rows.supply + 1.0
        drop("IUP", axis, rows.track["IUP"], top_edge)

        # join SN, X and EN to their mirror images across the VSS rail; the mirrored switch takes
        # its X stub on the last strip with an even finger count, else on the first
        x_strip = nmos[8].strips[-1] if SWITCH_FINGERS % 2 == 0 else nmos[8].strips[0]
        joins = [("SN", nmos[3].strips[0], rows.levels[(nmos[3], 0)]),
                 ("X", x_strip, rows.levels[(nmos[8], 0)]),
                 ("EN", nmos[0].right + 0.5, nmos[0].rail("top"))]
        for net, x, y in joins:
            claim(net, x, 0.0, y)
            vwire("Metal3", x, 0.0, y)
    return cell, rows, axis, top_edge


def slice_cell(half):
    cell = layout.create_cell("mp_slice")
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M0)))
    return cell


class Slices:
    """Four slices side by side. Slice 1 is enabled from VDD, slices 2 to 4 from RANGE."""

    def __init__(self, half, x0, yb):
        cell, rows, axis, top_edge = half
        self.pitch = rows.right + SLICE_GAP
        self.origins = [x0 + index * self.pitch for index in range(4)]
        self.end = self.origins[-1] + rows.right
        self.feeds = [snap(x + axis) for x in self.origins]
        self.top, self.bottom = snap(yb + top_edge), snap(yb - top_edge)
        whole = slice_cell(cell)
        for x in self.origins:
            top.insert(db.DCellInstArray(whole.cell_index(), db.DTrans(db.DVector(snap(x), snap(yb)))))
        print(f"slices: 4 copies at a pitch of {self.pitch:.2f} um, down halves mirrored about y = {yb:.3f} um")

        track = rows.track
        ys = {"UP": track["UP"], "UPB": track["UPB"], "DN": -track["UP"], "DNB": -track["UPB"],
              "SN_up": track["SN"], "X_up": track["X"], "SN": -track["SN"], "X": -track["X"],
              "VSS": 0.0, "VDD": rows.supply, "VDD_down": -rows.supply,
              "EN": track["EN"], "EN_down": -track["EN"]}
        self.y = {net: snap(yb + y) for net, y in ys.items()}

        # bridge the buses, keeping slice 1's enable off RANGE
        for index in range(3):
            for net, y in self.y.items():
                if net.startswith("EN") and index == 0:
                    continue
                width = 0.4 if net.startswith("V") else 0.3
                hwire("Metal2", self.origins[index] + rows.right, self.origins[index + 1], y, width)

    def tie_first(self, up_rail, down_rail):
        """Tie slice 1's EN to VDD. The VDD column and a VSS column also feed the slices' rails from the arrays."""
        left, y = self.origins[0], self.y
        enable, ground = left - 0.7, left - 1.3
        for net, column in (("EN", enable), ("VDD", enable), ("VDD_down", enable), ("VSS", ground)):
            hwire("Metal2", column, left, y[net], 0.4 if net.startswith("V") else 0.3)
        claim("VDD", enable, y["VDD_down"], up_rail)
        vwire("Metal3", enable, y["VDD_down"], up_rail)
        for level in (y["VDD_down"], y["EN"], y["VDD"], up_rail):
            via(enable, level, "Metal2", "Metal3")
        claim("VSS", ground, down_rail, y["VSS"])
        vwire("Metal3", ground, down_rail, y["VSS"])
        for level in (down_rail, y["VSS"]):
            via(ground, level, "Metal2", "Metal3")


# ---------------------------------------------------------------- replica switches

def replica_switches(x0, y0, drains):
    """Always-on copies of the steering switches, one a slice on each side of REP."""
    lower = [("nmos", REPLICA_W, SHORT, REPLICA_FINGERS, "VDD", "REP", "IDNR")] * 4
    upper = [("nmos", REPLICA_W, SHORT, REPLICA_FINGERS, "VDD", "REP", "IUPR")] * 4
    rows = two_rows(x0, y0, lower, upper, ["REP", "VDD"], outward=drains)
    to_trunk("VSS", y0 + 0.5, x0)
    to_trunk("VSS", rows.supply, x0)
    to_trunk("VDD", rows.track["VDD"], x0)
    return rows


# ---------------------------------------------------------------- replica amplifier

def replica_amplifier(x0, y0):
    """Degenerated PMOS input pair in ABBA, each half in its own well, mirror load, output stage, reset switches."""
    mirror = {"mirror": True}
    lower = [("nmos", 4, 1, 1, "D2", "VSS", "D2"),
             ("nmos", 4, 1, 1, "D2", "D1", "VSS", mirror),
             ("nmos", 24, 1, 6, "D1", "VSS", "VGPA"),
             ("nmos", 0.3, 0.13, 1, "RESET_B", "VSS", "RST"),
             ("nmos", 1, 0.13, 1, "RESET_B", "VBP", "G7"),
             ("nmos", 1, 0.13, 1, "RST", "VGPA", "G7"),
             ("nmos", 1, 0.13, 1, "RST", "D2", "D1"),
             ("nmos", 16, 0.13, 4, "RST", "PARK", "INP")]
    upper = [("pmos", 2, 2, 1, "VBP", "VDD", "S1"),
             ("pmos", 2, 2, 1, "VBP", "VDD", "S2"),
             ("pmos", 12, 2, 6, "G7", "VDD", "VGPA"),
             ("gap", 4.75),  # clear of the reset switches' stubs below
             ("pmos", 0.5, 0.13, 1, "RESET_B", "VDD", "RST"),
             ("pmos", 1, 0.13, 1, "RST", "VBP", "G7"),
             ("pmos", 1, 0.13, 1, "RESET_B", "VGPA", "G7"),
             ("pmos", 16, 0.13, 4, "RESET_B", "PARK", "INP"),
             ("pmos", 20, 2, 4, "VDD", "VDD", "VDD", {"well": "VDD", "own": True}),
             ("pmos", 20, 2, 4, "INP", "S1", "D1", {"well": "S1", "own": True}),
             ("pmos", 20, 2, 4, "INM", "S2", "D2", {"well": "S2", "own": True}),
             ("pmos", 20, 2, 4, "INM", "S2", "D2", {"well": "S2", "own": True, "mirror": True}),
             ("pmos", 20, 2, 4, "INP", "S1", "D1", {"well": "S1", "own": True, "mirror": True}),
             ("pmos", 20, 2, 4, "VDD", "VDD", "VDD", {"well": "VDD", "own": True, "mirror": True})]
    tracks = ["D2", "D1", "VGPA", "RESET_B", "RST", "G7", "VBP", "PARK", "INM", "INP", "S1", "S2"]
    rows = two_rows(x0, y0, lower, upper, tracks, upper_tap="ntap1")
    track, right, supply, placed = rows.track, rows.right, rows.supply, rows.placed
    check_mirror("load mirror", *placed["lower"][:2])

    # Tie the end dummies' wells to VDD: the left one across the gap to the reset switches' well,
    # the right one over the pair on Metal4.
    left_dummy, right_dummy = placed["upper"][-6], placed["upper"][-1]
    reset_well = placed["upper"][-7]
    hwire("Metal2", reset_well.right, left_dummy.x, supply)
    for dummy in (left_dummy, right_dummy):
        claim("VDD", dummy.strips[2], supply, supply)
        via(dummy.strips[2], supply, "Metal2", "Metal4")
    hwire("Metal4", left_dummy.strips[2], right_dummy.strips[2], supply)

    # degeneration resistor: two series pieces above the pair, S1 and S2 heads on the right
    first = Resistor(0.5, 56.5, right + 1.0, supply + 2.0, rotation=1)
    second = Resistor(0.5, 56.5, right, supply + 3.5, rotation=1)
    for (x, y), net in ((first.heads[0], "S1"), (second.heads[0], "S2")):
        via(x, y, "Metal1", "Metal2")
        pad("Metal2", x, y)
        stub(net, x, y, track[net])
        hwire("Metal2", x0, x, track[net])
    (x1, y1), (x2, y2) = first.heads[1], second.heads[1]
    via(x1, y1, "Metal1", "Metal2")
    via(x2, y2, "Metal1", "Metal2")
    vwire("Metal2", x2, y1, y2)
    hwire("Metal2", x1, x2, y1)

    # Miller resistor towards the Miller cap, NC head on TopMetal1
    miller = Resistor(1, 24, right + 3.0, y0 + 0.6)
    (xv, yv), nc_head = miller.heads
    via(xv, yv, "Metal1", "Metal2")
    pad("Metal2", xv, yv)
    stub("VGPA", xv, yv, track["VGPA"])
    hwire("Metal2", x0, xv, track["VGPA"])
    via(*nc_head, "Metal1", "TopMetal1")
    d1_tab = (right + 6.0, track["D1"])
    hwire("Metal2", x0, d1_tab[0], d1_tab[1])

    to_trunk("VBP", track["VBP"], x0, "right")
    for pin, net in AMPLIFIER_INPUTS.items():
        to_trunk(net, track[pin], x0, "right")
    to_trunk("X", track["PARK"], x0, "right")
    to_trunk("VSS", y0 + 0.5, x0, "right")
    to_trunk("VDD", supply, x0 + 1.0, "right")
    return track, nc_head, d1_tab, supply + 4.5, placed["upper"][-6:]


# ---------------------------------------------------------------- capacitors

def top_plate_link(x_pad, y, x_plate):
    # via stack outside the MIM, TopMetal1 bridge at its minimum width
    via(x_pad, y, "Metal2", "TopMetal1")
    hwire("TopMetal1", x_pad, x_plate, y, 1.64)


def bottom_plate_link(x_pad, y, x_plate):
    via(x_pad, y, "Metal2", "Metal5")
    hwire("Metal5", x_pad, x_plate, y, 1.0)


def capacitor_array(w, l, x, y, columns, rows, gap=2.0):
    """MIM pieces with merged bottom plates and bridged top plates, one cap of the schematic."""
    for i in range(columns):
        for j in range(rows):
            place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x + i * (w + gap), y + j * (l + gap))
    width, height = columns * w + (columns - 1) * gap, rows * l + (rows - 1) * gap
    box("Metal5", x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    for i in range(columns - 1):
        for j in range(rows):
            xb = x + (i + 1) * w + i * gap
            hwire("TopMetal1", xb, xb + gap, y + j * (l + gap) + l / 2, 1.64)
    for i in range(columns):
        for j in range(rows - 1):
            yb = y + (j + 1) * l + j * gap
            vwire("TopMetal1", x + i * (w + gap) + w / 2, yb, yb + gap, 1.64)


def amplifier_caps(amplifier):
    """Zero and Miller caps beside the amplifier."""
    # The kit allows 5625 um2 in one MIM, so the 81.5 um zero cap is two pieces and the
    # 115 um Miller cap four. LVS adds their areas back up.
    track, nc_head, d1_tab, base = amplifier[:4]
    xz, yz = ZERO_X + 7.0, base + 2.0
    capacitor_array(81.5, 40.75, xz, yz, 1, 2)
    box("Metal5", RIGHT_TRUNKS["VSS"] - 0.5, yz + 19.5, xz, yz + 20.5)
    via(RIGHT_TRUNKS["VSS"], yz + 20.0, "Metal3", "Metal5")
    reached[("right", "VSS")].append(yz + 20.0)

    # zero resistor: two series pieces joined at the top, INP and NZ at the bottom
    first = Resistor(1, 86.5, ZERO_X, yz - 1.0)
    second = Resistor(1, 86.5, ZERO_X + 2.5, yz - 1.0)
    (xr, yr), (xt, yt) = first.heads
    (xn, yn), (xu, _) = second.heads
    hwire("Metal1", xt, xu, yt)
    via(xr, yr, "Metal1", "Metal2")
    to_trunk(AMPLIFIER_INPUTS["INP"], yr, xr, "right")
    via(xn, yn, "Metal1", "Metal2")
    hwire("Metal2", xn, xz - 1.8, yn)
    vwire("Metal2", xz - 1.8, yn, yz + 2.0)
    top_plate_link(xz - 1.8, yz + 2.0, xz)

    # Miller cap: NC on the top plate, D1 on the bottom plate
    xc, yc = snap(d1_tab[0] + MILLER_CAP[0]), MILLER_CAP[1]
    capacitor_array(57.5, 57.5, xc, yc, 2, 2)
    hwire("TopMetal1", nc_head[0], xc, nc_head[1], 1.64)
    bottom_plate_link(d1_tab[0], d1_tab[1], xc)


# ---------------------------------------------------------------- assembly

def main():
    # draw the down array and its drain tracks
    down_drains, down_rail, down_rows = down_array(DOWN_Y)
    below = Channel(DOWN_DRAINS, down_rail + 1.3, 0.8)

    # centre the band on the slices' VSS rail, with the up array above its drain tracks
    half = half_slice()
    top_edge = half[3]
    yb = snap(max(below.y.values()) + 1.0 + top_edge)
    above = Channel(UP_DRAINS, yb + top_edge + 1.0 + 0.8 * (len(UP_DRAINS) - 1), -0.8)
    up_drains, up_rail, _, up_rows = up_array(snap(max(above.y.values()) + 1.0))
    for net, x, y in up_drains:
        stub(net, x, y, above.reach(net, x))
    for net, x, y in down_drains:
        stub(net, x, y, below.reach(net, x))

    # place the replica switches at the left end of the band
    replica = replica_switches(ARRAY_X, yb - 7.75, {"IUPR": above.y["IUPR"], "IDNR": below.y["IDNR"]})
    for device in replica.placed["upper"]:
        above.reach("IUPR", device.strips[1])
    for device in replica.placed["lower"]:
        below.reach("IDNR", device.strips[1])
    x_rep = ARRAY_X + 0.5
    stub("REP", x_rep, replica.track["REP"], below.reach("REP", x_rep))
    below.to_trunk("REP")

    # place the slices, their drain feeds and slice 1's enables
    band = Slices(half, replica.right + 2.0, yb)
    band.tie_first(up_rail, down_rail)
    for number, x in enumerate(band.feeds, 1):
        drop(f"IUP{number}", x, above.reach(f"IUP{number}", x), band.top)
        drop(f"IDN{number}", x, below.reach(f"IDN{number}", x), band.bottom)

    # draw the spike filter after slice 4, R1 from SN to OUT and C12 from SN to X
    y = band.y
    spike = Resistor(*SPIKE_R, band.end + 2.0, y["SN"] + 1.5)
    (xs, ys), (xo, yo) = spike.heads
    via(xs - 2.0, ys, "Metal1", "Metal2")
    pad("Metal2", xs - 2.0, ys)
    stub("SN", xs - 2.0, ys, y["SN"])
    via(xo + 2.0, yo, "Metal1", "Metal2")
    pad("Metal2", xo + 2.0, yo)
    stub("OUT", xo + 2.0, yo, below.reach("OUT", xo + 2.0))
    below.to_trunk("OUT")
    x_cap, y_cap = snap(xs + 9.0), snap(yb - 26.0)
    place("cmim", {"w": "52u", "l": "52u"}, x_cap, y_cap)
    hwire("Metal2", band.end, x_cap - 4.0, y["SN"])
    hwire("Metal2", band.end, x_cap - 1.6, y["X"])
    top_plate_link(x_cap - 4.0, y["SN"], x_cap)
    bottom_plate_link(x_cap - 1.6, y["X"], x_cap)

    # Take X from the cap's bottom plate to the amplifier's reset gate on Metal5, since the
    # zero resistor's REP feed runs at the level of the band's X track beyond the cap.
    y_park = y_cap + 2.0
    box("Metal5", x_cap + 52.0, y_park - 0.5, RIGHT_TRUNKS["X"] + 0.5, y_park + 0.5)
    via(RIGHT_TRUNKS["X"], y_park, "Metal3", "Metal5")
    reached.setdefault(("right", "X"), []).append(y_park)
    if x_cap + 52.6 > RIGHT_TRUNKS["VDD"] - 0.8:
        sys.exit(f"the band ends at x = {x_cap + 52.6:.2f} um, beyond the arrays' right trunks")
    print(f"band: x = {ARRAY_X:.2f} to {x_cap + 52.6:.2f} um, inside the arrays' {ARRAY_END:.2f} um")
    above.draw()
    below.draw()

    # place the replica amplifier and its caps on the right
    amplifier = replica_amplifier(AMPLIFIER_X, AMPLIFIER_Y)
    amplifier_caps(amplifier)
    trunks()

    # label the ports and the inner nets that benches probe, in the top cell
    for net in ("VDD", "VSS", "VBN", "VBNC", "VBP", "VBPC", "VGP"):
        ys_trunk = reached[("left", net)]
        label(net, "Metal3", LEFT_TRUNKS[net], (min(ys_trunk) + max(ys_trunk)) / 2)
    for net in ("REP", "OUT"):
        ys_trunk = reached[("right", net)]
        label(net, "Metal3", RIGHT_TRUNKS[net], (min(ys_trunk) + max(ys_trunk)) / 2)
    gap = band.origins[1] - SLICE_GAP / 2
    for net in ("UP", "UPB", "DN", "DNB"):
        label(net, "Metal2", gap, y[net])
    label("RANGE", "Metal2", gap + band.pitch, y["EN"])
    label("X", "Metal2", band.end + 0.5, y["X"])
    label("SN", "Metal2", band.end + 0.5, y["SN"])
    for net in ("RESET_B", "VGPA"):
        label(net, "Metal2", AMPLIFIER_X + 0.5, amplifier[0][net])
    for number, x in enumerate(band.feeds, 1):
        label(f"IUP{number}", "Metal2", x, above.y[f"IUP{number}"])
        label(f"IDN{number}", "Metal2", x, below.y[f"IDN{number}"])

    # check the matched groups on the drawn wiring
    nets = Nets()
    supplies = {net: nets.at("Metal3", LEFT_TRUNKS[net], reached[("left", net)][0]) for net in ("VDD", "VSS")}
    for title, rows, channel, drains, supply in (("up", up_rows, above, UP_DRAINS, "VDD"),
                                                 ("down", down_rows, below, DOWN_DRAINS[:5], "VSS")):
        tracks = {("R" if net.endswith("R") else f"M{net[-1]}"): (min(channel.ends[net]), channel.y[net])
                  for net in drains}
        check_array(title, nets, rows, tracks, supplies[supply])
    check_pair(nets, amplifier[4], amplifier[0], AMPLIFIER_X, supplies["VDD"])

    write(OUTPUT)


if __name__ == "__main__":
    start("mp_core")
    main()
