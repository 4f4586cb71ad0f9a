# Deliberate test faults for the guard-ring deck.  Each case is a copy of the
# real layout with the ring broken in one known way.
#
#   klayout -b -r tests/cases/guard_ring_cases.py -rd input=build/gds/comparator.gds -rd output=DIR
#
# writes DIR/NAME.gds for every case in CASES and PREPARED.  Errors are raised as
# RuntimeError, because KLayout exits 0 on SystemExit.

import os

import pya

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
PSDM = (94, 20)
TEXT_LAYERS = [(number, 5) for number in range(67, 72)]
RING_LAYERS = [TAP, PSDM, LICON, LI, MCON, MET1]


def as_region(area):
    return area if isinstance(area, pya.Region) else pya.Region(area)


class Ring:
    def __init__(self, path, prepare=None):
        self.layout = pya.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()

        ptap = (self.region(TAP) & self.region(PSDM)) - self.region(NWELL)
        loops = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
        if len(loops) != 1:
            raise RuntimeError(f"guard_ring_cases: expected one p-tap ring in {path}, found {len(loops)}")
        ring = loops[0]
        self.outer = ring.bbox()
        self.inner = pya.Polygon(list(ring.each_point_hole(0))).bbox()
        self.band = pya.Region(self.outer) - pya.Region(self.inner)
        if ring.holes() != 1 or (pya.Region(ring) ^ self.band).area() != 0:
            raise RuntimeError(f"guard_ring_cases: the ring in {path} is not a rectangular band")

        outer, inner = self.outer, self.inner
        self.sides = {
            "left": pya.Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": pya.Box(inner.right, outer.bottom, outer.right, outer.top),
            "bottom": pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": pya.Box(outer.left, inner.top, outer.right, outer.top),
        }

        if prepare:
            prepare(self)
        self.top.flatten(-1, True)

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def region(self, layer):
        return pya.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def gates_inside(self):
        gates = (self.region(POLY) & self.region(DIFF)) & pya.Region(self.inner)
        if gates.is_empty():
            raise RuntimeError("guard_ring_cases: no gate inside the ring")
        return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)

    def replace(self, layer, region):
        shapes = self.shapes(layer)
        shapes.clear()
        shapes.insert(region)

    def cut(self, layer, area):
        self.replace(layer, self.region(layer) - as_region(area))

    # a window across one side at its middle, tall microns along it
    def window(self, side, tall):
        box = self.sides[side]
        size = self.dbu(tall)
        if side in ("left", "right"):
            start = (box.bottom + box.top - size) // 2
            return pya.Box(box.left, start, box.right, start + size)
        start = (box.left + box.right - size) // 2
        return pya.Box(start, box.bottom, start + size, box.top)

    def move_ring(self, area, dx):
        for layer in RING_LAYERS:
            everything = self.region(layer)
            inside = everything & as_region(area)
            self.replace(layer, (everything - as_region(area)) + inside.moved(dx, 0))

    def write(self, path):
        self.layout.write(path)


def ring_removed(ring):
    for layer in (TAP, LICON, LI, MCON, MET1):
        ring.cut(layer, ring.band)


def ring_moved_aside(ring):
    ring.move_ring(ring.band, ring.outer.width() // 2)


# The left side is moved in past the gate of the leftmost device inside the
# ring, which is the left dummy of the pair.
def dummy_outside(ring):
    side = ring.sides["left"]
    ring.move_ring(side, ring.gates_inside()[0].right + ring.dbu(0.005) - side.left)


# The left dummy is moved left, before the layout is flattened, until its
# gate stands `spacing` um from the gate beside it.
def dummy_moved(spacing):
    def prepare(ring):
        dummy, neighbour = ring.gates_inside()[:2]
        centre = dummy.center()
        found = [instance for instance in ring.top.each_inst() if instance.bbox().contains(centre)]
        if not found:
            raise RuntimeError("guard_ring_cases: no instance holds the left dummy gate")
        holder = min(found, key=lambda instance: abs(instance.bbox().center().x - centre.x))
        holder.transform(pya.Trans(neighbour.left - dummy.right - ring.dbu(spacing), 0))
        gates = ring.region(POLY) & ring.region(DIFF)
        if not any(polygon.bbox().right == neighbour.left - ring.dbu(spacing) for polygon in gates.each()):
            raise RuntimeError("guard_ring_cases: the left dummy gate did not move as planned")
    return prepare


def tap_gap(ring):
    ring.cut(TAP, ring.window("left", 1.0))


def tap_gaps_two_sides(ring):
    ring.cut(TAP, ring.window("left", 1.0))
    ring.cut(TAP, ring.window("right", 1.0))


def tap_gap_long(length):
    def plant(ring):
        ring.cut(TAP, ring.window("left", length))
    return plant


def tap_corner_removed(ring):
    ring.cut(TAP, pya.Box(ring.outer.left, ring.outer.bottom, ring.inner.left, ring.inner.bottom))


def psdm_gap(ring):
    ring.cut(PSDM, ring.window("left", 1.0))


def li_gap(ring):
    ring.cut(LI, ring.window("top", 1.0))


def li_removed(ring):
    ring.cut(LI, ring.band)


def met1_side_removed(ring):
    ring.cut(MET1, ring.sides["right"])


def met1_corner_removed(ring):
    ring.cut(MET1, pya.Box(ring.inner.right, ring.inner.top, ring.outer.right, ring.outer.top))


def met1_cut(ring):
    ring.cut(MET1, ring.window("left", 0.005))


def licon_side_removed(ring):
    ring.cut(LICON, ring.sides["left"])


def mcon_side_removed(ring):
    ring.cut(MCON, ring.sides["top"])


# Three licon of the left column are taken out and one is put back, so
# that the gap below it is exactly `gap` um and the gap above it is shorter.
def licon_gap(gap):
    def plant(ring):
        column = ring.region(LICON) & pya.Region(ring.sides["left"])
        contacts = sorted((polygon.bbox() for polygon in column.each()), key=lambda box: box.bottom)
        lefts = {box.left for box in contacts[2:-2]}
        if len(contacts) < 12 or len(lefts) != 1:
            raise RuntimeError("guard_ring_cases: the left side has no regular licon column")
        middle = len(contacts) // 2
        below, removed, above = contacts[middle], contacts[middle + 1:middle + 4], contacts[middle + 4]
        bottom = below.top + ring.dbu(gap)
        added = pya.Box(below.left, bottom, below.right, bottom + below.height())
        if above.bottom - added.top >= ring.dbu(gap):
            raise RuntimeError("guard_ring_cases: the gap above the added licon is not the shorter one")
        licon = ring.region(LICON)
        for box in removed:
            licon -= pya.Region(box)
        ring.replace(LICON, licon + pya.Region(added))
    return plant


def labels_removed(ring):
    for layer in TEXT_LAYERS:
        shapes = ring.shapes(layer)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string in ("xp", "xn"):
                shapes.erase(shape)


CASES = {
    "ring_removed": ring_removed,
    "ring_moved_aside": ring_moved_aside,
    "dummy_outside": dummy_outside,
    "tap_gap": tap_gap,
    "tap_gaps_two_sides": tap_gaps_two_sides,
    "tap_gap_3p000": tap_gap_long(3.000),
    "tap_gap_3p005": tap_gap_long(3.005),
    "tap_corner_removed": tap_corner_removed,
    "psdm_gap": psdm_gap,
    "li_gap": li_gap,
    "li_removed": li_removed,
    "met1_side_removed": met1_side_removed,
    "met1_corner_removed": met1_corner_removed,
    "met1_cut": met1_cut,
    "licon_side_removed": licon_side_removed,
    "mcon_side_removed": mcon_side_removed,
    "licon_gap_0p700": licon_gap(0.700),
    "licon_gap_0p705": licon_gap(0.705),
    "labels_removed": labels_removed,
}

# cases that change the layout before it is flattened
PREPARED = {
    "dummy_at_reach": dummy_moved(2.000),
    "dummy_past_reach": dummy_moved(2.005),
}

os.makedirs(output, exist_ok=True)
for name, plant in CASES.items():
    ring = Ring(input)
    plant(ring)
    ring.write(os.path.join(output, f"{name}.gds"))
    print(f"guard_ring_cases: wrote {name}")
for name, prepare in PREPARED.items():
    Ring(input, prepare).write(os.path.join(output, f"{name}.gds"))
    print(f"guard_ring_cases: wrote {name}")
