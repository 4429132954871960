"""Draws the core pair with its resistor and the TIA's matched pairs from the kit's PCells, one GDS a cell."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "metal2.text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
}

VIA = 0.19
RAIL = 0.4
GAP = 2.0           # active to active between devices
SPINE = 1.0         # tie spine beyond the outer dummies
TAP_DROP = 3.0      # tap strip below the row

# ISOLATED WELLS OF THE CORE
# Active sits 1.2 um inside the ring's hole, where nBuLay, 0.65 um under the ring, encloses it by 1.85 um (nmosi.b 1.24)
BOX_EDGE = 1.2
RING = 1.05         # the isolbox ring's NWell width
BOX_CLEAR = 1.5     # ring to ring and ring to dummy, NBL.b and NBL.e with room
TAP_WIDTH = 1.0
TAP_GAP = 0.6       # body tap to device active
END_TAP = 1.0
TAP_BELOW = 1.5     # ring to the substrate tap strip


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, master, x, y, mirror=False, rotate=False):
        if rotate:
            transform = pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))
        elif mirror:
            transform = pya.DTrans(pya.DTrans.M90, pya.DVector(x + master.dbbox().right + master.dbbox().left, y))
        else:
            transform = pya.DTrans(pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(master.cell_index(), transform))
        return transform

    def shapes(self, master, layer, transform):
        index = self.layout.layer(*LAYERS[layer])
        found = {(box.left, box.bottom, box.right, box.top) for box in (shape.dbbox() for shape in master.shapes(index).each())}
        return [pya.DBox(*corners).transformed(transform) for corners in sorted(found)]

    def via1(self, x, y):
        self.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("metal2", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.box("metal3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    def label(self, net, x, y):
        self.box("metal2.pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.cell.shapes(self.layout.layer(*LAYERS["metal2.text"])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def row(drawing, kind, devices, rails, tie, tap_kind, ports):
    """One row of transistors with M2 rails across it, dummies at both ends and a tie strip below.

    devices: (parameters, mirror, outer net, inner net, gate net); outer strips are the even ones of the PCell.
    rails: net -> y of its M2 rail. Only the nets in ports are labelled. Returns the x extent and the top of the row.
    """
    x = 0.0
    strips = []
    gates = []
    top = 0.0
    for parameters, mirror, outer, inner, gate in devices:
        master = drawing.pcell(kind, **parameters)
        transform = drawing.place(master, x, 0, mirror=mirror)
        activ = max(drawing.shapes(master, "activ", transform), key=lambda box: box.area())
        metal = [box for box in drawing.shapes(master, "metal1", pya.DTrans()) if box.height() >= activ.height() - 1e-6]
        for index, box in enumerate(sorted(metal, key=lambda box: box.left)):
            strips.append((box.transformed(transform).center().x, outer if index % 2 == 0 else inner))
        fingers = sorted((box for box in drawing.shapes(master, "gatpoly", transform) if box.height() > activ.height()), key=lambda box: box.left)
        top = activ.top
        gates.append((fingers, gate))
        x = activ.right + GAP

    left = -SPINE
    right = x - GAP + SPINE
    tap_y = -TAP_DROP

    # GATE BARS
    for fingers, gate in gates:
        centers = [finger.center().x for finger in fingers]
        drawing.box("gatpoly", fingers[0].left, top + 0.18, fingers[-1].right, top + 0.78)
        for center in centers:
            drawing.box("cont", center - 0.08, top + 0.40, center + 0.08, top + 0.56)
        if gate == tie:
            reach = left if centers[0] < (left + right) / 2 else right
            drawing.box("metal1", min(centers[0] - 0.2, reach - 0.2), top + 0.28, max(centers[-1] + 0.2, reach + 0.2), top + 0.68)
            continue
        # Vias sit between the poly contacts, beside the contact of a single finger.
        if len(centers) == 1:
            drawing.box("metal1", centers[0] - 0.2, top + 0.28, centers[0] + 0.8, top + 0.68)
            drawing.via1(centers[0] + 0.6, top + 0.48)
            continue
        drawing.box("metal1", centers[0] - 0.2, top + 0.28, centers[-1] + 0.2, top + 0.68)
        for first, second in zip(centers, centers[1:]):
            drawing.via1((first + second) / 2, top + 0.48)

    # RAILS
    real = [fingers for fingers, gate in gates if gate != tie]
    gate_net = next(gate for fingers, gate in gates if gate != tie)
    drawing.box("metal2", real[0][0].left, top + 0.28, real[-1][-1].right, top + 0.68)
    for net, y in rails.items():
        start, end = (left, right) if net == tie else (strips[0][0] - 0.2, strips[-1][0] + 0.2)
        drawing.box("metal2", start, y - RAIL / 2, end, y + RAIL / 2)
    for strip_x, net in strips:
        drawing.via1(strip_x, rails[net])

    # TIE AND SPINES
    tap = drawing.pcell(tap_kind, w=f"{round(right - left + 1.0, 2)}u", l="1u")
    drawing.place(tap, left - 0.5, tap_y - 0.5)
    for spine in (left, right):
        drawing.box("metal2", spine - 0.25, tap_y, spine + 0.25, top + 0.68)
        drawing.via1(spine, tap_y)
        drawing.via1(spine, top + 0.48)

    # PORTS
    drawing.label(gate_net, (left + right) / 2, top + 0.48)
    for net, y in rails.items():
        if net in ports:
            drawing.label(net, (left + right) / 2, y)
    return left, right, top


def core(layout):
    drawing = Drawing(layout, "enkib_core")
    unit = dict(w="100u", l="2u", ng="5")
    dummy = dict(w="20u", l="2u", ng="1")

    # D U U U0 U U D, mirrored about unit 0, every unit in a box of its own with its own source and drain
    units = [("source1", "drain1"), ("source2", "drain2"), ("source0", "drain0"), ("source3", "drain3"), ("source4", "drain4")]
    master = drawing.pcell("nmos", **unit)
    device = max(drawing.shapes(master, "activ", pya.DTrans()), key=lambda box: box.area())
    hole_width = BOX_EDGE + TAP_WIDTH + TAP_GAP + device.width() + BOX_EDGE
    hole_height = BOX_EDGE + device.height() + 0.78 + BOX_EDGE
    ring = drawing.pcell("isolbox", l=f"{round(hole_width + 2 * RING, 3)}u", w=f"{round(hole_height + 2 * RING, 3)}u",
                         cont_ring="O")
    bottom = BOX_EDGE
    top = bottom + device.height()
    rails = {"vss": bottom + 2.5, "source": bottom + 7.5, "drain": bottom + 12.5, "sb": bottom + 17.5}

    # DUMMIES AND BOXES
    dummy_master = drawing.pcell("nmos", **dummy)
    dummy_width = max(drawing.shapes(dummy_master, "activ", pya.DTrans()), key=lambda box: box.area()).width()
    x = END_TAP + BOX_CLEAR
    strips, fingers, dummies, rings = [], [], [], []
    dummies.append(drawing.place(dummy_master, x, bottom))
    x += dummy_width + BOX_CLEAR + RING
    for index, (source, drain) in enumerate(units):
        mirror = index >= len(units) // 2 + 1
        drawing.place(ring, x, 0)
        rings.append(x)
        tap_x = x + hole_width - BOX_EDGE - TAP_WIDTH if mirror else x + BOX_EDGE
        device_x = x + BOX_EDGE if mirror else tap_x + TAP_WIDTH + TAP_GAP
        transform = drawing.place(master, device_x, bottom, mirror=mirror)
        metal = sorted((box for box in drawing.shapes(master, "metal1", pya.DTrans()) if box.height() >= device.height() - 1e-6),
                       key=lambda box: box.left)
        centres = [box.transformed(transform).center().x for box in metal]
        strips += [(centre, source if number % 2 == 0 else drain) for number, centre in enumerate(centres)]
        fingers.append(sorted((box for box in drawing.shapes(master, "gatpoly", transform) if box.height() > device.height()),
                              key=lambda box: box.left))

        # Body tap beside the outer source strip, joined to it on Metal1
        well_tap = drawing.pcell("ptap1", w=f"{round(device.height(), 2)}u", l=f"{TAP_WIDTH}u")
        drawing.place(well_tap, tap_x + TAP_WIDTH, bottom, rotate=True)
        outer = centres[0]
        drawing.box("metal1", min(tap_x + 0.2, outer), bottom, max(tap_x + TAP_WIDTH - 0.2, outer), top)
        x += hole_width + 2 * RING + BOX_CLEAR
    x += BOX_CLEAR - RING - BOX_CLEAR
    dummies.append(drawing.place(dummy_master, x, bottom, mirror=True))
    left, right = 0.0, x + dummy_width + BOX_CLEAR + END_TAP

    # GATE BARS
    for row_fingers in fingers:
        centres = [finger.center().x for finger in row_fingers]
        drawing.box("gatpoly", row_fingers[0].left, top + 0.18, row_fingers[-1].right, top + 0.78)
        drawing.box("metal1", centres[0] - 0.2, top + 0.28, centres[-1] + 0.2, top + 0.68)
        for centre in centres:
            drawing.box("cont", centre - 0.08, top + 0.40, centre + 0.08, top + 0.56)
        for first, second in zip(centres, centres[1:]):
            drawing.via1((first + second) / 2, top + 0.48)
    drawing.box("metal2", fingers[0][0].left, top + 0.28, fingers[-1][-1].right, top + 0.68)

    # RAILS
    # vss runs the whole row. Each unit's source and drain rails span its own strips only.
    drawing.box("metal2", left + END_TAP / 2, rails["vss"] - RAIL / 2, right - END_TAP / 2, rails["vss"] + RAIL / 2)
    spans = {}
    for strip_x, net in strips:
        y = rails[net.rstrip("0123456789")]
        low, high = spans.get(net, (strip_x, strip_x))[:2]
        spans[net] = (min(low, strip_x), max(high, strip_x), y)
        drawing.via1(strip_x, y)
    for low, high, y in spans.values():
        drawing.box("metal2", low - 0.2, y - RAIL / 2, high + 0.2, y + RAIL / 2)

    # RING SUPPLY
    # Each ring's contact row is joined on Metal2 above the boxes
    ring_y = hole_height + 0.54
    drawing.box("metal2", rings[0], ring_y - RAIL / 2, rings[-1] + hole_width, ring_y + RAIL / 2)
    for ring_x in rings:
        for along in (0.25, 0.5, 0.75):
            drawing.via1(ring_x + along * hole_width, ring_y)

    # DUMMIES TIED TO THE SUBSTRATE
    # Gate, source and drain of each dummy sit on the vss rail, and a substrate tap stands beside it
    for transform in dummies:
        strips_x = [box.transformed(transform).center().x for box in drawing.shapes(dummy_master, "metal1", pya.DTrans())
                    if box.height() >= device.height() - 1e-6]
        finger = next(box for box in drawing.shapes(dummy_master, "gatpoly", transform) if box.height() > device.height())
        drawing.box("gatpoly", finger.left, top + 0.18, finger.right, top + 0.78)
        drawing.box("cont", finger.center().x - 0.08, top + 0.40, finger.center().x + 0.08, top + 0.56)
        drawing.box("metal1", finger.center().x - 0.2, top + 0.28, finger.center().x + 0.2, top + 0.68)
        drawing.via1(finger.center().x, top + 0.48)
        drawing.box("metal2", finger.center().x - 0.2, rails["vss"], finger.center().x + 0.2, top + 0.68)
        for strip_x in strips_x:
            drawing.via1(strip_x, rails["vss"])
    end_tap = drawing.pcell("ptap1", w=f"{round(device.height(), 2)}u", l=f"{TAP_WIDTH}u")
    for tap_x in (left, right - TAP_WIDTH):
        drawing.place(end_tap, tap_x + TAP_WIDTH, bottom, rotate=True)
        drawing.via1(tap_x + TAP_WIDTH / 2, rails["vss"])

    # SUBSTRATE TAP BELOW THE BOXES
    strip_y = -2 * RING - TAP_BELOW - TAP_WIDTH
    strip = drawing.pcell("ptap1", w=f"{round(right - left, 2)}u", l=f"{TAP_WIDTH}u")
    drawing.place(strip, left, strip_y)
    for tap_x in (left, right - TAP_WIDTH):
        drawing.box("metal1", tap_x + 0.2, strip_y + 0.2, tap_x + TAP_WIDTH - 0.2, bottom + 1.0)

    # DEGENERATION
    # The resistor runs along the row under the tap strip, its sb end on the left
    resistor = drawing.pcell("rppd", w="2u", l="70.5u", b="0")
    middle = (left + right) / 2
    y = strip_y - 4.0
    transform = drawing.place(resistor, middle + 70.5 / 2, y, rotate=True)
    ends = sorted(drawing.shapes(resistor, "metal1", transform), key=lambda box: box.left)
    sb_end, vss_end = ends[0], ends[-1]
    drawing.box("metal1", vss_end.left, vss_end.bottom, vss_end.right, strip_y + 0.5)
    x = sb_end.center().x
    drawing.via1(x, sb_end.center().y)
    drawing.box("metal2", x - 0.15, sb_end.center().y, x + 0.15, sb_end.center().y + 1.0)
    drawing.via2(x, sb_end.center().y + 1.0)
    drawing.box("metal3", x - 0.15, sb_end.center().y + 1.0, x + 0.15, rails["sb"])
    drawing.via2(x, rails["sb"])
    drawing.box("metal2", x - 1.0, rails["sb"] - RAIL / 2, x + 1.0, rails["sb"] + RAIL / 2)

    # PORTS
    drawing.label("vg", middle, top + 0.48)
    drawing.label("vdd", middle, ring_y)
    drawing.label("vss", middle, rails["vss"])
    drawing.label("sb", x, rails["sb"])
    for net, (low, high, y) in spans.items():
        drawing.label(net, (low + high) / 2, y)
    return drawing.cell


def sources(layout):
    drawing = Drawing(layout, "enkib_tia_sources")
    half = dict(w="20u", l="9u", ng="2")
    dummy = dict(w="10u", l="9u", ng="1")

    # D A B B A D, each source split into two halves of two fingers
    devices = [
        (dummy, False, "vdd", "vdd", "vdd"),
        (half, False, "vdd", "da", "vbp"),
        (half, False, "vdd", "db", "vbp"),
        (half, True, "vdd", "db", "vbp"),
        (half, True, "vdd", "da", "vbp"),
        (dummy, True, "vdd", "vdd", "vdd"),
    ]
    rails = {"vdd": 1.25, "da": 4.5, "db": 7.75}
    left, right, top = row(drawing, "pmos", devices, rails, "vdd", "ntap1", ["vdd", "da", "db"])
    drawing.box("nwell", left - 1.0, -TAP_DROP - 1.0, right + 1.0, top + 1.2)
    return drawing.cell


def loads(layout):
    drawing = Drawing(layout, "enkib_tia_loads")
    half = dict(w="7u", l="10u", ng="1")

    # D A1 B1 A2 B2 B2 A2 B1 A1 D, each device split into two single fingers placed about the middle
    upper_a = ("loada", "outn")
    upper_b = ("loadb", "outp")
    lower_a = ("vss", "loada")
    lower_b = ("vss", "loadb")
    order = [upper_a, upper_b, lower_a, lower_b]
    devices = [(half, False, "vss", "vss", "vss")]
    devices += [(half, False, outer, inner, "cm") for outer, inner in order]
    devices += [(half, True, outer, inner, "cm") for outer, inner in reversed(order)]
    devices += [(half, True, "vss", "vss", "vss")]
    rails = {"vss": 0.8, "loada": 2.2, "loadb": 3.6, "outn": 5.0, "outp": 6.4}
    row(drawing, "nmos", devices, rails, "vss", "ptap1", ["vss", "outn", "outp"])
    return drawing.cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (core, sources, loads):
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(folder / f"{cell.name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
