# mp_ubuf layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import mp_core as core  # noqa: E402

db = core.db
OUTPUT = Path("build/gds/mp_ubuf.gds")

# input pair units (w, l, ng), A on INP and D1, B on INM and D2
PAIR_UNIT = (40, 0.5, 8)
PAIR_ORDER = "ABBAABBA"
PAIR_DUMMY = (5, 0.5, 1)
PAIR_DRAINS = {"INP": "D1", "INM": "D2"}

# load mirror units, A is XM4 (drain D1), B the diode XM3 (drain D2)
MIRROR_UNIT = (12, 3, 3)
MIRROR_ORDER = "ABBA"
MIRROR_DUMMY = (4, 3, 1)

# output driver XM5: 100 um, in step with the 250 uA of XM6, which keeps the systematic offset near zero
SINK = (100, 0.5, 25)

# tail and output source rows, 2 um fingers at l = 2 um: XMT and the four XM6 pieces, with the
# bottom of each row's Activ, its gate side and the tap its sources run to
TAIL = (40, 2, 20)
SOURCE_ROWS = [([TAIL, (26, 2, 13)], 22.6, "bottom", 25.8),
               ([(68, 2, 34)], 28.0, "top", 25.8),
               ([(66, 2, 33)], 31.66, "bottom", 34.86),
               ([(40, 2, 20)], 37.06, "top", 34.86)]

# floorplan
VBP_TRUNK, VDD_TRUNK, OUT_TRUNK = -1.0, -2.0, 90.0
RC_X = 94.0
OUT_VIA = (102.5, 17.0)
CX_ORIGIN = (0.6, 0.8)
CX_SIDE, CC_SIDE = 74, 38
# 3 um between the two MIMs keeps their TopMetal1 apart (TM1.b)
CC_ORIGIN = (CX_ORIGIN[0] + CX_SIDE + 3.0, 25.6)
# the Miller zero resistor, its upper head kept below CC's bottom plate
RC_L, RC_TOP = 18, 23.7

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "PolyRes": (128, 0)}
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]


# ---------------------------------------------------------------- input band

def lower_row():
    dummy = ("nmos", *MIRROR_DUMMY, "VSS", "VSS", "VSS")
    units = {"A": ("nmos", *MIRROR_UNIT, "D2", "VSS", "D1"), "B": ("nmos", *MIRROR_UNIT, "D2", "VSS", "D2")}
    return [dummy, *[units[name] for name in MIRROR_ORDER], dummy, ("gap", 2.0), ("nmos", *SINK, "D1", "VSS", "OUT")]


def upper_row():
    well = {"well": "S"}
    dummy = ("pmos", *PAIR_DUMMY, "S", "S", "S", well)
    units = {"A": ("pmos", *PAIR_UNIT, "INP", "S", "D1", well), "B": ("pmos", *PAIR_UNIT, "INM", "S", "D2", well)}
    return [dummy, *[units[name] for name in PAIR_ORDER], dummy]


# ---------------------------------------------------------------- source rows

def source_rows():
    """Tail and output sources in one VDD well: gates on VBP, even strips to the taps on Metal1."""
    devices, gates, drains, rails = [], [], [], {}
    for specs, y, side, tap_y in SOURCE_ROWS:
        x, row = 1.0, []
        for spec in specs:
            row.append(core.Mos("pmos", *spec, x, y))
            x = row[-1].right + 1.2
        devices.append(row)
        rails[tap_y] = max(rails.get(tap_y, 0.0), row[-1].right + 0.5)
        for device in row:
            gates.append(device.gate(side, reach=[VBP_TRUNK]))
            for strip in device.strips[::2]:
                core.box("Metal1", strip - 0.08, min(y + 1.0, tap_y + 0.5), strip + 0.08, max(y + 1.0, tap_y + 0.5))
            device.strap(range(1, len(device.strips), 2), y + 1.0)
        drains.append(y + 1.0)
    taps = [core.tap("ntap1", 0.5, right, tap_y) for tap_y, right in sorted(rails.items())]
    return devices, taps, gates, drains


# ---------------------------------------------------------------- connectivity check

class Nets:
    """The drawn shapes flattened, traced from poly to Metal4, so that a finger's net can be read back."""

    def __init__(self):
        layout, top = core.layout, core.top
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        # Leave the resistor's body out, so that its heads stay apart.
        self.regions["GatPoly"] -= self.regions["PolyRes"]
        self.named = {}

    def trace(self, layer, x, y):
        probe = db.Region(db.Box(db.Point(round(x * 1000) - 1, round(y * 1000) - 1),
                                 db.Point(round(x * 1000) + 1, round(y * 1000) + 1)))
        found = {name: db.Region() for name in STACK}
        found[layer] = self.regions[layer].interacting(probe)
        while True:
            before = sum(found[name].count() for name in STACK)
            for lower, upper in zip(STACK, STACK[1:]):
                found[upper] += self.regions[upper].interacting(found[lower])
                found[lower] += self.regions[lower].interacting(found[upper])
                found[upper] = found[upper].merged()
                found[lower] = found[lower].merged()
            if sum(found[name].count() for name in STACK) == before:
                return found

    def name(self, net, layer, x, y):
        self.named[net] = self.trace(layer, x, y)

    def of(self, layer, region):
        hits = [net for net, found in self.named.items() if not found[layer].interacting(region).is_empty()]
        return hits[0] if len(hits) == 1 else "?" if not hits else "+".join(hits)

    def fingers(self, devices):
        """Gate net and the nets of the strips on each side of every finger, left to right."""
        result = []
        channels = self.regions["GatPoly"] & self.regions["Activ"]
        for device in devices:
            box = db.Region(db.DBox(device.x, device.y, device.right, device.y + device.h).to_itype(0.001))
            for channel in sorted(channels.interacting(box).each(), key=lambda p: p.bbox().left):
                bounds = channel.bbox()
                middle = (bounds.top + bounds.bottom) // 2
                sides = []
                for x in (bounds.left - 190, bounds.right + 190):
                    sides.append(self.of("Metal1", db.Region(db.Box(x - 1, middle - 1, x + 1, middle + 1))))
                gate = self.of("GatPoly", db.Region(channel))
                result.append((bounds.center().x / 1000, gate, *sides))
        return result


def check_order(title, fingers, key, groups):
    """Stop unless the row reads dummy, common-centroid groups, dummy, and print the centroids."""
    names = [groups.get(key(finger), "?") for finger in fingers]
    runs = []
    for name in names:
        if runs and runs[-1][0] == name:
            runs[-1][1] += 1
        else:
            runs.append([name, 1])
    print(f"{title}: {' '.join(f'{name}{count}' for name, count in runs)}")
    first = [finger[0] for finger, name in zip(fingers, names) if name == "A"]
    second = [finger[0] for finger, name in zip(fingers, names) if name == "B"]
    if "?" in names or not first or len(first) != len(second):
        sys.exit(f"{title}: fingers on unexpected nets")
    centroids = sum(first) / len(first), sum(second) / len(second)
    distance = abs(centroids[0] - centroids[1])
    print(f"{title}: centroids {centroids[0]:.3f} and {centroids[1]:.3f} um, {1000 * distance:.1f} nm apart")
    if names[0] != "D" or names[-1] != "D" or distance > 0.005:
        sys.exit(f"{title}: not common-centroid with dummies at both ends")
    return distance


def check_matching(band):
    nets = Nets()
    probe_x = 0.5
    for net in ("INP", "INM", "D1", "D2"):
        nets.name(net, "Metal2", probe_x, band.track[net])
    nets.name("VSS", "Metal2", probe_x + 1.0, 0.5)
    nets.name("S", "Metal2", probe_x + 1.0, band.supply)

    pair = nets.fingers(band.placed["upper"])
    def gate(finger):
        _, net, left, right = finger
        return net if {left, right} == {"S", PAIR_DRAINS.get(net, "S")} else "?"

    check_order("input pair", pair, gate, {"INP": "A", "INM": "B", "S": "D"})
    mirror = nets.fingers(band.placed["lower"][:len(MIRROR_ORDER) + 2])

    def drain(finger):
        _, gate, left, right = finger
        if gate == "VSS":
            return "dummy" if left == right == "VSS" else "?"
        return ({left, right} - {"VSS"}).pop() if gate == "D2" and "VSS" in (left, right) else "?"

    check_order("load mirror", mirror, drain, {"D1": "A", "D2": "B", "dummy": "D"})


# ---------------------------------------------------------------- capacitors and resistor

def clear_of_stubs(x, y, room=0.7):
    """The nearest place to x on the level y that no Metal3 stub comes within room of."""
    drawn = [(other, min(span), max(span)) for _, other, *span in core.stubs[core.top.cell_index()]]
    near = [other for other, low, high in drawn if low - room <= y <= high + room]
    step = 0
    while True:
        for candidate in (x + step, x - step):
            if all(abs(candidate - other) >= room for other in near):
                return core.snap(candidate)
        step += 0.05


def capacitors():
    # CX: top plate OUT, bottom plate VSS reached at the input band's ptap rail
    x, y = CX_ORIGIN
    core.place("cmim", {"w": f"{CX_SIDE}u", "l": f"{CX_SIDE}u"}, x, y)
    for via_x in (4.0, 20.0, 40.0, 60.0):
        core.via(clear_of_stubs(via_x, 0.5), 0.5, "Metal2", "Metal5")

    # CC: top plate NC, bottom plate OUT with a tab down to the OUT via stack
    xc, yc = CC_ORIGIN
    core.place("cmim", {"w": f"{CC_SIDE}u", "l": f"{CC_SIDE}u"}, xc, yc)
    ox, oy = OUT_VIA
    core.box("Metal5", ox - 2.0, oy - 1.0, ox + 2.0, yc)
    core.hwire("Metal2", OUT_TRUNK, ox, oy)
    core.via(OUT_TRUNK, oy, "Metal2", "Metal3")
    core.via(ox, oy, "Metal2", "TopMetal1")
    core.hwire("TopMetal1", x + CX_SIDE - 1.0, ox, oy, 1.64)
    return xc, yc


def miller_resistor(band, cc):
    resistor = core.Resistor(1, RC_L, RC_X, RC_TOP - RC_L)
    (xd, yd), (xn, yn) = resistor.heads
    core.via(xd, yd, "Metal1", "Metal2")
    core.vwire("Metal2", xd, yd, band.track["D1"])
    core.hwire("Metal2", band.right, xd, band.track["D1"])
    core.via(xn, yn, "Metal1", "TopMetal1")
    core.vwire("TopMetal1", xn, yn, cc[1] + 1.5, 1.64)


# ---------------------------------------------------------------- assembly

def main(output=OUTPUT):
    core.start("mp_ubuf")
    band = core.two_rows(0.0, 0.0, lower_row(), upper_row(), ["OUT", "D2", "D1", "INM", "INP"], upper_tap="ntap1")
    check_matching(band)

    devices, rails, gates, drains = source_rows()

    # NWell over the source rows
    right = max(row[-1].right for row in devices) + 0.8
    top = max(device.y + device.h for row in devices for device in row)
    core.box("NWell", 0.2, SOURCE_ROWS[0][1] - 1.0, right, max(rails[-1], top) + 1.5)

    # join the gates and taps to their trunks
    for y in gates:
        core.via(VBP_TRUNK, y, "Metal2", "Metal3")
    core.vwire("Metal3", VBP_TRUNK, min(gates), max(gates))
    for y in rails:
        core.hwire("Metal2", VDD_TRUNK, 1.0, y, 0.4)
        core.via(VDD_TRUNK, y, "Metal2", "Metal3")
    core.vwire("Metal3", VDD_TRUNK, min(rails), max(rails))

    # tail drain down to the S rail, output drains to the OUT trunk
    tail = devices[0][0]
    claimed = [x for _, x, *_ in core.stubs[core.top.cell_index()]]
    x_tail = max(tail.strips[1::2], key=lambda x: min(abs(x - other) for other in claimed))
    core.stub("S", x_tail, drains[0], band.supply)
    out_ys = [band.track["OUT"]]
    for row, y in zip(devices, drains):
        pieces = [device for device in row if device is not tail]
        core.hwire("Metal2", pieces[0].strips[1], OUT_TRUNK, y)
        core.via(OUT_TRUNK, y, "Metal2", "Metal3")
        out_ys.append(y)
    core.hwire("Metal2", band.right, OUT_TRUNK, band.track["OUT"])
    core.via(OUT_TRUNK, band.track["OUT"], "Metal2", "Metal3")
    core.vwire("Metal3", OUT_TRUNK, min(out_ys), max(out_ys))

    cc = capacitors()
    miller_resistor(band, cc)

    # ports
    core.label("VDD", "Metal2", 0.0, rails[0])
    core.label("VSS", "Metal2", 1.0, 0.5)
    core.label("VBP", "Metal2", 0.0, gates[0])
    core.label("INP", "Metal2", 0.5, band.track["INP"])
    core.label("INM", "Metal2", 0.5, band.track["INM"])
    core.label("OUT", "Metal2", OUT_TRUNK + 2.0, OUT_VIA[1])
    core.write(output)


if __name__ == "__main__":
    main()
