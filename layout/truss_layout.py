import contextlib
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
LICON = (66, 44)
CAPM = (89, 44)
METALS = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
STACK = list(METALS)

# Cut between each metal and the one above: layer, size, space, enclosure below, enclosure above
CUTS = {
    "li": ((67, 44), 0.17, 0.19, 0.0, 0.06),
    "met1": ((68, 44), 0.15, 0.17, 0.085, 0.085),
    "met2": ((69, 44), 0.20, 0.20, 0.085, 0.085),
    "met3": ((70, 44), 0.20, 0.20, 0.09, 0.09),
}
# Least pad on each metal, so that a lone cut meets the minimum area
PADS = {"li": (0.36, 0.17), "met1": (0.29, 0.29), "met2": (0.29, 0.29), "met3": (0.5, 0.5), "met4": (0.5, 0.5)}

GRID = 0.005
SOURCE_DRAIN = 0.29  # diffusion beside each gate: a contact and its spacings
GATE_BAR = (0.17, 0.5)  # gate contact bar above the diffusion, from and to


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.moves = [db.DCplxTrans()]

    @contextlib.contextmanager
    def moved(self, x=0.0, y=0.0, mirror=False):
        """Draw in a frame moved to (x, y); mirror turns x into -x first."""
        self.moves.append(self.moves[-1] * db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y))
        try:
            yield
        finally:
            self.moves.pop()

    def rect(self, layer, x1, y1, x2, y2):
        box = self.moves[-1] * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, metal, text, x, y):
        point = self.moves[-1] * db.DPoint(x, y)
        number = METALS[metal][0]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.DText(text, snap(point.x), snap(point.y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred; returns their extent."""
        columns = max(1, math.floor((x2 - x1 - size) / (size + space) + 1e-9) + 1)
        rows = max(1, math.floor((y2 - y1 - size) / (size + space) + 1e-9) + 1)
        pitch = size + space
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                self.rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size

    def via(self, x, y, lower, upper, width=0.0, height=0.0):
        """Cuts from metal lower up to metal upper, centred on (x, y), with a pad on every metal between."""
        spans = {}
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            layer, size, space, below, above = CUTS[metal]
            extent = self.cuts(layer, x - width / 2 - size / 2, y - height / 2 - size / 2, x + width / 2 + size / 2, y + height / 2 + size / 2, size, space)
            for side, enclosure in ((metal, below), (STACK[STACK.index(metal) + 1], above)):
                box = spans.get(side, extent)
                spans[side] = (min(box[0], extent[0] - enclosure), min(box[1], extent[1] - enclosure),
                               max(box[2], extent[2] + enclosure), max(box[3], extent[3] + enclosure))
        for metal, (x1, y1, x2, y2) in spans.items():
            least_x, least_y = PADS[metal]
            grow_x, grow_y = max(0, least_x - (x2 - x1)) / 2, max(0, least_y - (y2 - y1)) / 2
            self.rect(METALS[metal], x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)

    def wire(self, metal, x1, y1, x2, y2, width):
        """A straight wire from (x1, y1) to (x2, y2), its ends covering both points."""
        half = width / 2
        self.rect(METALS[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# DEVICES

def mosfet(d, kind, x0, y0, width, length, fingers):
    """A multi-finger lvt MOSFET with its lower left diffusion corner at (x0, y0).

    Gates run upwards and meet in a poly bar above the diffusion. Returns the x of each source and
    drain strip (even ones are the source) and the box of the gate's li bar."""
    pitch = length + SOURCE_DRAIN
    right = x0 + fingers * pitch + SOURCE_DRAIN
    top = y0 + width
    d.rect(DIFF, x0, y0, right, top)
    d.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)

    # GATES
    gates = [x0 + SOURCE_DRAIN + i * pitch for i in range(fingers)]
    bar_left, bar_right = gates[0], gates[-1] + length
    if bar_right - bar_left < 0.33:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.165, middle + 0.165
    for gate in gates:
        d.rect(POLY, gate, y0 - 0.13, gate + length, top + GATE_BAR[1])
    d.rect(POLY, bar_left, top + GATE_BAR[0], bar_right, top + GATE_BAR[1])
    d.rect(LVTN, gates[0] - 0.18, y0 - 0.18, gates[-1] + length + 0.18, top + 0.18)
    extent = d.cuts(LICON, bar_left + 0.05, top + 0.25, bar_right - 0.05, top + 0.42, 0.17, 0.17)
    d.rect(NPC, extent[0] - 0.1, extent[1] - 0.1, extent[2] + 0.1, extent[3] + 0.1)
    gate_bar = (extent[0] - 0.08, extent[1], extent[2] + 0.08, extent[3])
    d.rect(METALS["li"], *gate_bar)

    # SOURCE AND DRAIN STRIPS
    strips = []
    for i in range(fingers + 1):
        middle = x0 + i * pitch + SOURCE_DRAIN / 2
        strips.append(middle)
        extent = d.cuts(LICON, middle - 0.085, y0 + 0.06, middle + 0.085, top - 0.06, 0.17, 0.17)
        d.rect(METALS["li"], extent[0], extent[1] - 0.08, extent[2], extent[3] + 0.08)
        extent = d.cuts(CUTS["li"][0], middle - 0.085, extent[1] - 0.08, middle + 0.085, extent[3] + 0.08, 0.17, 0.19)
        d.rect(METALS["met1"], middle - 0.115, extent[1] - 0.06, middle + 0.115, extent[3] + 0.06)
    return strips, gate_bar


def tap(d, kind, x1, y1, x2, y2):
    """A contacted tap (kind "p" on a p-well, "n" on an n-well) with li over its contacts; returns the li box."""
    d.rect(TAP, x1, y1, x2, y2)
    d.rect(PSDM if kind == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    extent = d.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    tall = y2 - y1 > x2 - x1
    li = (extent[0] - 0.08 * (not tall), extent[1] - 0.08 * tall, extent[2] + 0.08 * (not tall), extent[3] + 0.08 * tall)
    d.rect(METALS["li"], *li)
    return li


def tap_pin(d, kind, x1, y1, x2, y2):
    """A tall tap with a met1 strip over its contacts; returns the point near the strip's top."""
    li = tap(d, kind, x1, y1, x2, y2)
    extent = d.cuts(CUTS["li"][0], li[0], li[1], li[2], li[3], 0.17, 0.19)
    d.rect(METALS["met1"], li[0] - 0.03, extent[1] - 0.06, li[2] + 0.03, extent[3] + 0.06)
    return (li[0] + li[2]) / 2, extent[3] - 0.1


def tap_ring(d, kind, x1, y1, x2, y2, width=0.41):
    """A rectangular ring of tap, its outer edge on the box."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        tap(d, kind, *box)


def wired_mosfet(d, kind, x0, y0, width, length, fingers):
    """mosfet() with its sources joined on met1 below the diffusion and its drains above the gate bar.

    Returns the points on met1 from which each pin can rise: the gate pad left of the device, the
    drain bus, and the source bus brought out to the right of the device."""
    strips, gate_bar = mosfet(d, kind, x0, y0, width, length, fingers)
    sources, drains = strips[::2], strips[1::2]
    source_y, drain_y = y0 - 0.45, y0 + width + 0.8
    right = x0 + fingers * (length + SOURCE_DRAIN) + SOURCE_DRAIN
    for x in sources:
        d.wire("met1", x, source_y, x, y0 + 0.3, 0.23)
    d.wire("met1", sources[0], source_y, right + 0.45, source_y, 0.3)
    for x in drains:
        d.wire("met1", x, y0 + width - 0.3, x, drain_y, 0.23)
    d.wire("met1", drains[0], drain_y, drains[-1], drain_y, 0.3)
    gate_y = (gate_bar[1] + gate_bar[3]) / 2
    d.rect(METALS["li"], x0 - 0.53, gate_bar[1], gate_bar[2], gate_bar[3])
    d.via(x0 - 0.35, gate_y, "li", "met1")
    return {"gate": (x0 - 0.35, gate_y), "drain": (drains[0], drain_y), "source": (right + 0.45, source_y)}, right


def isolated_pwell(d, x1, y1, x2, y2, ring=1.1):
    """Deep n-well over the box with an n-well ring on its edge; the well inside the ring is an isolated p-well."""
    d.rect(DNWELL, x1, y1, x2, y2)
    for box in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + ring), (x1 - 0.4, y2 - ring, x2 + 0.4, y2 + 0.4),
                (x1 - 0.4, y1 - 0.4, x1 + ring, y2 + 0.4), (x2 - ring, y1 - 0.4, x2 + 0.4, y2 + 0.4)):
        d.rect(NWELL, *box)


def mim_plate(d, x, y, side, via_pitch=1.6):
    """One cap_mim_m3_1 plate, lower left corner of its capm at (x, y): bottom plate on met3, top plate on met4."""
    d.rect(CAPM, x, y, x + side, y + side)
    d.rect(METALS["met3"], x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    d.rect(METALS["met4"], x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    d.cuts(CUTS["met3"][0], x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, 0.2, via_pitch - 0.2)


def tie_down(d, x, y, side, edge):
    """Cuts from a plate's met4 strap down to its bottom plate, on a met3 ledge outside its capm on one edge."""
    middle, reach = side / 2, 1.6
    if edge in ("left", "right"):
        ledge = x + side if edge == "right" else x - 0.55
        d.rect(METALS["met3"], ledge, y + middle - reach, ledge + 0.55, y + middle + reach)
        cut = x + side + 0.22 if edge == "right" else x - 0.42
        d.cuts(CUTS["met3"][0], cut, y + middle - reach + 0.1, cut + 0.2, y + middle + reach - 0.1, 0.2, 0.2)
    else:
        ledge = y + side if edge == "top" else y - 0.55
        d.rect(METALS["met3"], x + middle - reach, ledge, x + middle + reach, ledge + 0.55)
        cut = y + side + 0.22 if edge == "top" else y - 0.42
        d.cuts(CUTS["met3"][0], x + middle - reach + 0.1, cut, x + middle + reach - 0.1, cut + 0.2, 0.2, 0.2)


def plate_array(d, left, bottom, side, columns, rows, units, gap=2.0, shared=False, entry=()):
    """A grid of MIM plates, the lower left capm corner of the grid at (left, bottom).

    units lists the (row, column) places of the unit plates, and every other place is a dummy with
    both plates on VSS. Units are strapped to their neighbours on met4, and so are dummies, except
    between the two places in entry, where a wire comes in. shared puts one met3 sheet under every
    plate (the units' bottom plate is then VSS too); otherwise the units share a sheet of their own and
    each dummy has its own bottom plate. Returns {(row, column): lower left corner}."""
    pitch = side + gap
    places = {(row, column): (left + column * pitch, bottom + row * pitch) for row in range(rows) for column in range(columns)}
    if shared:
        d.rect(METALS["met3"], left - 0.5, bottom - 0.5, left + columns * pitch - gap + 0.5, bottom + rows * pitch - gap + 0.5)
    else:
        corners = [places[place] for place in units]
        d.rect(METALS["met3"], min(x for x, _ in corners) - 0.2, min(y for _, y in corners) - 0.2,
               max(x for x, _ in corners) + side + 0.2, max(y for _, y in corners) + side + 0.2)
    for x, y in places.values():
        mim_plate(d, x, y, side)
    for (row, column), (x, y) in places.items():
        unit = (row, column) in units
        for other, edge in (((row, column + 1), "right"), ((row + 1, column), "top")):
            if other not in places or (other in units) != unit or {(row, column), other} == set(entry):
                continue
            if edge == "right":
                d.rect(METALS["met4"], x + side - 1, y + side / 2 - 2, x + pitch + 1, y + side / 2 + 2)
            else:
                d.rect(METALS["met4"], x + side / 2 - 2, y + side - 1, x + side / 2 + 2, y + pitch + 1)
            if unit:
                continue
            if shared:
                if edge == "right":
                    d.cuts(CUTS["met3"][0], x + side + 0.3, y + side / 2 - 1.8, x + pitch - 0.3, y + side / 2 + 1.8, 0.2, 0.2)
                else:
                    d.cuts(CUTS["met3"][0], x + side / 2 - 1.8, y + side + 0.3, x + side / 2 + 1.8, y + pitch - 0.3, 0.2, 0.2)
            else:
                tie_down(d, x, y, side, edge)
                tie_down(d, *places[other], side, "left" if edge == "right" else "bottom")
    return places


# PUMP

def pump_stage(d, nfet, pfet, reach):
    """One stage about x = 0: branch x on the left and its mirror image, branch y, on the right.

    y = 0 is the bottom of the stage's deep n-well. The source line (the previous stage's output)
    runs at y = 1.05 on met1, the output leaves upwards from the n-tap at x = 0, and the X and Y
    lines run on met2 out to x = -reach and x = reach. Returns the heights of the X and Y lines."""
    nfet_width, nfet_length, fingers = nfet
    pfet_width, pfet_length = pfet
    ring = 1.1
    strip = 2.3  # half width of the n-well strip between the two p-wells
    finger = nfet_width / fingers
    nfet_span = fingers * (nfet_length + SOURCE_DRAIN) + SOURCE_DRAIN
    nfet_x = -strip - 0.5 - nfet_span
    tap_x = nfet_x - 0.30 - 0.41
    nfet_y = ring + 0.5
    well_top = nfet_y + finger + GATE_BAR[1] + 0.4 + ring
    well_x = tap_x - 0.35 - ring
    pfet_span = pfet_length + 2 * SOURCE_DRAIN
    pfet_y = nfet_y + finger - pfet_width
    x_line, y_line = well_top + 0.85, well_top + 1.65

    # WELLS
    # The deep n-well and the n-well strip sit at the stage output. The p-wells (at X and Y) then
    # rise above them by no more than a pfet drain already does in its own well, so no junction is
    # forward-biased beyond what the schematic has, and the deep n-well never falls below a p-well.
    isolated_pwell(d, well_x, 0, -well_x, well_top, ring)
    d.rect(NWELL, -strip, 0, strip, well_top)
    output = tap(d, "n", -0.205, ring + 0.9, 0.205, pfet_y + pfet_width)
    extent = d.cuts(CUTS["li"][0], -0.085, output[1], 0.085, output[3], 0.17, 0.19)
    d.rect(METALS["met1"], -0.115, extent[1] - 0.06, 0.115, extent[3] + 0.06)

    # SOURCE LINE
    source = nfet_x + SOURCE_DRAIN / 2
    d.wire("met1", source, 1.05, -source, 1.05, 0.3)

    gates = []
    for mirror, drain_line, gate_line in ((False, x_line, y_line), (True, y_line, x_line)):
        with d.moved(mirror=mirror):
            # NFET IN ITS OWN P-WELL, BODY TIED TO ITS GATE
            strips, gate_bar = mosfet(d, "n", nfet_x, nfet_y, finger, nfet_length, fingers)
            body = tap(d, "p", tap_x, nfet_y, tap_x + 0.41, gate_bar[3])
            d.rect(METALS["li"], body[0], gate_bar[1], gate_bar[2], gate_bar[3])
            gate_x = (body[0] + body[2]) / 2
            d.via(gate_x, (gate_bar[1] + gate_bar[3]) / 2, "li", "met1")
            d.wire("met1", gate_x, gate_bar[1], gate_x, gate_line, 0.29)
            d.via(gate_x, gate_line, "met1", "met2")
            gates.append(gate_x)
            for strip_x in strips[::2]:
                d.wire("met1", strip_x, 1.05, strip_x, nfet_y + 0.3, 0.23)
            for strip_x in strips[1::2]:
                d.wire("met1", strip_x, nfet_y + 0.3, strip_x, drain_line, 0.23)
                d.via(strip_x, drain_line, "met1", "met2")

            # PFET IN THE N-WELL STRIP, SOURCE ON THE OUTPUT TAP
            strips, gate_bar = mosfet(d, "p", -0.505 - pfet_span, pfet_y, pfet_width, pfet_length, 1)
            d.rect(METALS["li"], strips[1] - 0.085, pfet_y + pfet_width / 2 - 0.085, 0, pfet_y + pfet_width / 2 + 0.085)
            d.wire("met1", strips[0], pfet_y + 0.3, strips[0], drain_line, 0.23)
            d.via(strips[0], drain_line, "met1", "met2")
            # The gate riser sits 0.06 um off the gate's centre and narrower than the nfet's, so that it
            # clears the drain riser beside a short pfet.
            gate_x = (gate_bar[0] + gate_bar[2]) / 2 + 0.06
            d.via(gate_x, (gate_bar[1] + gate_bar[3]) / 2, "li", "met1")
            d.wire("met1", gate_x, gate_bar[1], gate_x, gate_line, 0.23)
            d.via(gate_x, gate_line, "met1", "met2")

    # X AND Y LINES
    far = max(abs(x) for x in gates)
    d.wire("met2", -reach, x_line, far, x_line, 0.3)
    d.wire("met2", reach, y_line, -far, y_line, 0.3)
    return x_line, y_line, well_x


def truss_pump(layout):
    # SIZES
    cp_side = 22.0  # Cp, 1 pF
    cs_side = 30.0
    cs_plates = 12  # CS, 22 pF
    cs_columns = 3
    nfet = (10.0, 0.5, 2)  # width, length, fingers
    pfet = (4.0, 0.5)
    stages = 4

    # PLACEMENT
    gap = 2.0  # between plates
    bus_gap = 4.5  # between the Cp columns and their dummies, for the clock buses
    inner = 13.0  # from the axis to the inner edge of each Cp column
    reach = 10.5  # from the axis to the top-plate vias
    stage_offset = 6.0  # from the bottom of a Cp row to the bottom of its stage's deep n-well
    pitch = cp_side + gap
    rows = stages + 2
    d = Drawing(layout, "truss_pump")

    # CP ARRAY
    # Row 0 and the last row are dummies, and so are the outer columns. The stages sit in the
    # middle column, between the plates of their two branches.
    columns = {"dummy_x": -(inner + cp_side + bus_gap + cp_side), "x": -(inner + cp_side), "middle": -cp_side / 2,
               "y": inner, "dummy_y": inner + cp_side + bus_gap}
    dummies = []
    for row in range(rows):
        for name, left in columns.items():
            if name == "middle" and 0 < row < rows - 1:
                continue
            mim_plate(d, left, row * pitch, cp_side)
            if name.startswith("dummy") or row in (0, rows - 1):
                dummies.append((row, name, left))

    # CP DUMMY RING
    # Every dummy has both plates on VSS. Neighbours along the ring are strapped on met4, and each
    # strap is tied down to the bottom plates at both ends.
    order = list(columns)
    for row, name, left in dummies:
        y = row * pitch
        for other_row, other_name, other_left in dummies:
            if other_row == row and order.index(other_name) == order.index(name) + 1:
                d.rect(METALS["met4"], left + cp_side - 1, y + cp_side / 2 - 2, other_left + 1, y + cp_side / 2 + 2)
                tie_down(d, left, y, cp_side, "right")
                tie_down(d, other_left, y, cp_side, "left")
            if other_name == name and other_row == row + 1 and name.startswith("dummy"):
                d.rect(METALS["met4"], left + cp_side / 2 - 2, y + cp_side - 1, left + cp_side / 2 + 2, y + pitch + 1)
                tie_down(d, left, y, cp_side, "top")
                tie_down(d, left, y + pitch, cp_side, "bottom")

    # STAGES
    for stage in range(1, stages + 1):
        bottom = stage * pitch + stage_offset
        with d.moved(0, bottom):
            x_line, y_line, well_x = pump_stage(d, nfet, pfet, reach)

        # TOP PLATES
        for mirror, line in ((False, x_line), (True, y_line)):
            with d.moved(0, bottom, mirror):
                d.via(-reach, line, "met2", "met4")
                d.wire("met4", -inner - 0.5, line, -reach, line, 0.5)

        # STAGE OUTPUT
        # The n-tap column carries the output up to the source line of the next stage.
        if stage < stages:
            d.wire("met1", 0, bottom + 2.0, 0, bottom + pitch + 1.05, 0.23)
    first = pitch + stage_offset
    last = stages * pitch + stage_offset
    entry = rows * pitch + 3.0
    d.wire("met1", 0, -6.0, 0, first + 1.05, 0.3)
    d.wire("met1", 0, last + 2.0, 0, entry, 0.3)

    # SUBSTRATE TIE
    ring_bottom, ring_top = pitch + 0.5, last - 0.4 + (y_line + 1.5)
    tap_ring(d, "p", well_x - 2.2, ring_bottom, -well_x + 2.2, ring_top)
    d.via(-5.5, ring_bottom + 0.205, "li", "met2")
    d.wire("met2", -5.5, ring_bottom + 0.205, -5.5, cp_side + 0.5, 0.3)
    d.rect(METALS["met3"], -6.0, cp_side, -5.0, cp_side + 0.8)
    d.via(-5.5, cp_side + 0.5, "met2", "met3")

    # CLOCK BUSES
    # Each side has CKB2 on the inner bus and CK2 on the outer one. X1 and Y2 (and so on) take CK2.
    buses = {"CKB2": inner + cp_side + 1.5, "CK2": inner + cp_side + 2.7}
    joins = {"CKB2": -2.5, "CK2": -4.0}
    bus_top = stages * pitch + cp_side / 2 + 1.5
    for net, bus in buses.items():
        d.wire("met2", -bus, joins[net], bus, joins[net], 0.6)
        for side in (-1, 1):
            d.wire("met2", side * bus, joins[net], side * bus, bus_top, 0.6)
    for stage in range(1, stages + 1):
        middle = stage * pitch + cp_side / 2
        for side, phase in ((-1, stage % 2), (1, 1 - stage % 2)):
            bus = buses["CK2" if phase else "CKB2"]
            with d.moved(mirror=side > 0):
                d.rect(METALS["met3"], -(inner + cp_side), middle - 1.5, -bus - 0.35, middle + 1.5)
                d.via(-bus, middle, "met2", "met3", height=2.4)

    # STORAGE CAPACITOR
    cs_pitch = cs_side + gap
    cs_rows = -(-cs_plates // cs_columns)
    grid_columns, grid_rows = cs_columns + 2, cs_rows + 2
    cs_left = -(grid_columns * cs_pitch - gap) / 2
    cs_bottom = rows * pitch + 6.0
    units = [(row, column) for row in range(1, cs_rows + 1) for column in range(1, cs_columns + 1)][:cs_plates]
    plate_array(d, cs_left, cs_bottom, cs_side, grid_columns, grid_rows, units, gap, True, ((0, 1), (0, 2)))
    entry_x = cs_left + 2 * cs_pitch - gap / 2

    # VCP INTO THE STORAGE CAPACITOR
    d.wire("met1", 0, entry, entry_x, entry, 0.3)
    d.via(entry_x, entry, "met1", "met4")
    d.wire("met4", entry_x, entry, entry_x, cs_bottom + cs_pitch + cs_side / 2, 0.8)

    # VSS FROM THE CP RING TO THE STORAGE CAPACITOR
    right = columns["dummy_y"] + cp_side / 2
    d.rect(METALS["met4"], right - 4, rows * pitch - gap - 1, right + 4, cs_bottom + 1)

    # PORTS
    d.label("met1", "VIN", 0, -5.8)
    d.label("met4", "VSS", columns["dummy_x"] + cp_side / 2, cp_side / 2)
    d.label("met2", "CK2", 0, joins["CK2"])
    d.label("met2", "CKB2", 0, joins["CKB2"])
    d.label("met4", "VCP", entry_x, entry + 1.0)
    return d.cell


# BOOSTER

POCKET_RING = 1.1
POCKET_DEVICE = (POCKET_RING + 1.06, POCKET_RING + 0.5)  # lower left diffusion corner in its deep n-well


def pocket_size(fingers, finger, length):
    x0, y0 = POCKET_DEVICE
    span = fingers * (length + SOURCE_DRAIN) + SOURCE_DRAIN
    return x0 + span + 0.5 + POCKET_RING, y0 + finger + GATE_BAR[1] + 0.4 + POCKET_RING


def precharge_pocket(d, fingers, finger, length, reach):
    """One part of a precharge device in its own isolated p-well, the deep n-well's lower left corner at
    (0, 0). The body, the deep n-well and the gate are one net, on a met1 strip over the p-tap, and the
    drain bus runs out to x = width + reach.

    Returns the met1 points of the pins: a source strip's x, the drain bus's y and the gate strip's x."""
    ring = POCKET_RING
    x0, y0 = POCKET_DEVICE
    width, height = pocket_size(fingers, finger, length)
    isolated_pwell(d, 0, 0, width, height, ring)
    strips, gate_bar = mosfet(d, "n", x0, y0, finger, length, fingers)
    body = tap(d, "p", ring + 0.35, y0, ring + 0.76, gate_bar[3])
    well = tap(d, "n", 0.15, y0, 0.56, gate_bar[3])
    d.rect(METALS["li"], well[0], gate_bar[1], gate_bar[2], gate_bar[3])
    gate_x = (body[0] + body[2]) / 2
    extent = d.cuts(CUTS["li"][0], gate_x - 0.085, body[1], gate_x + 0.085, body[3], 0.17, 0.19)
    d.rect(METALS["met1"], gate_x - 0.145, extent[1] - 0.06, gate_x + 0.145, extent[3] + 0.06)

    # SOURCE AND DRAIN BUSES
    sources, drains = strips[::2], strips[1::2]
    source_y, drain_y = y0 - 0.45, y0 + finger + 0.8
    for x in sources:
        d.wire("met1", x, source_y, x, y0 + 0.3, 0.23)
    d.wire("met1", sources[0], source_y, sources[-1], source_y, 0.3)
    for x in drains:
        d.wire("met1", x, y0 + finger - 0.3, x, drain_y, 0.23)
    d.wire("met1", drains[0], drain_y, width + reach, drain_y, 0.3)
    return {"source": sources[len(sources) // 2], "drain": drain_y, "gate": gate_x, "bottom": y0}


def schmitt_half(d, y0, sizes):
    """The devices of one Schmitt output cell, left of x = 0 and facing it, on one row from y0 up.

    Nets are named as in the CK2 cell (A, B, CK2, CKB2, CKB, GA, FA); returns [(net, x, y)], the met1
    points from which each pin rises to its track, and the height of the row's top."""
    keep, stack, hold, main = sizes["keep"], sizes["stack"], sizes["hold"], sizes["main"]
    pins = []

    def place(kind, right, size, nets):
        width, length, fingers = size
        x0 = right - (fingers * (length + SOURCE_DRAIN) + SOURCE_DRAIN)
        points, _ = wired_mosfet(d, kind, x0, y0, width / fingers, length, fingers)
        pins.extend((net, *points[pin]) for pin, net in zip(("gate", "drain", "source"), nets))
        return x0

    # NFETS ON THE SUBSTRATE
    x = place("n", -1.5, keep, ("CK2", "VIN", "FA"))
    pins.append(("VSS", *tap_pin(d, "p", x - 1.305, y0, x - 0.895, y0 + keep[0])))
    x = place("n", x - 3.0, stack, ("B", "CK2", "FA"))
    x = place("n", x - 1.6, stack, ("B", "FA", "VSS"))
    tall = max(size[0] / size[2] for size in sizes.values())
    pins.append(("VSS", *tap_pin(d, "p", x - 2.15, y0, x - 1.74, y0 + tall)))

    # PFETS IN THE N-WELL ON A
    well_right = x - 2.65
    pins.append(("A", *tap_pin(d, "n", well_right - 0.71, y0, well_right - 0.3, y0 + tall)))
    x = place("p", well_right - 1.9, hold, ("CK2", "VSS", "GA"))
    x = place("p", x - 1.6, main, ("CKB", "CK2", "GA"))
    x = place("p", x - 1.6, main, ("CKB2", "GA", "A"))
    d.rect(NWELL, x - 0.9, y0 - 0.75, well_right, y0 + tall + GATE_BAR[1] + 0.4)
    return pins, y0 + tall


MIRRORED = {"A": "B", "B": "A", "CK2": "CKB2", "CKB2": "CK2", "CKB": "CK", "GA": "GB", "FA": "FB"}


def truss_booster(layout):
    # SIZES
    cf_side = 30.0
    cf_plates = 50  # each flying capacitor, 90 pF
    cf_columns = 5
    precharge = (3000.0, 0.35, 10.0)  # xn6 and xn7: width, length, finger width
    pockets = 15  # p-wells for each precharge device, each within 15 um of its tap
    cells = {"keep": (10.0, 0.15, 1), "stack": (100.0, 0.5, 10), "hold": (2.0, 0.5, 1), "main": (20.0, 0.35, 2)}

    # PLACEMENT
    gap = 2.0
    inner = 43.0  # from the axis to each flying capacitor's dummies
    trunk = 36.0  # A and B run up here on met4
    clock = 38.5  # CK and CKB rise here on met3
    ground = 40.5  # VSS meets the dummy rings here
    well_gap = 6.3
    pitch = cf_side + gap
    d = Drawing(layout, "truss_booster")

    # FLYING CAPACITORS
    # CF1 (A over CK) on the left and CF2 (B over CKB) its mirror image on the right. A comes out
    # on met4 between two inner dummies, and CK on met2 beneath them.
    cf_rows = -(-cf_plates // cf_columns)
    grid_columns, grid_rows = cf_columns + 2, cf_rows + 2
    units = [(row, column) for row in range(1, cf_rows + 1) for column in range(1, cf_columns + 1)][:cf_plates]
    split = grid_rows // 2 - 1
    entry_y = (split + 1) * pitch - gap / 2
    for mirror in (False, True):
        with d.moved(mirror=mirror):
            left = -inner - grid_columns * pitch + gap
            places = plate_array(d, left, 0, cf_side, grid_columns, grid_rows, units, gap, False,
                                 ((split, grid_columns - 1), (split + 1, grid_columns - 1)))
            last = places[(split, cf_columns)][0]
            d.wire("met4", last + cf_side / 2, entry_y, -trunk, entry_y, 1.0)
            d.via(last + cf_side / 2 - 6, entry_y, "met2", "met3", width=6)
            d.wire("met2", last + cf_side / 2 - 9, entry_y, -clock, entry_y, 0.6)
            d.via(-clock, entry_y, "met2", "met3")

    # PRECHARGE PAIR
    # xn6 (A from VIN, gate and body on B) and xn7 (its mirror) are split into p-wells laid as a
    # checkerboard, so each row holds one of each and the two columns are mirror images. Each deep
    # n-well sits on its own p-well's net, so no well junction is forward-biased while A and B swing.
    total, length, finger = precharge
    fingers = round(total / finger / pockets)
    rows = pockets  # each row holds one p-well of each device
    lines = {}
    well_width, well_height = pocket_size(fingers, finger, length)
    base = entry_y - (rows * (well_height + well_gap) - well_gap) / 2
    for row in range(rows):
        y = base + row * (well_height + well_gap)
        for mirror in (False, True):
            own, other = ("A", "B") if (row % 2 == 0) != mirror else ("B", "A")
            with d.moved(-well_gap / 2 - well_width if not mirror else well_gap / 2 + well_width, y, mirror):
                pins = precharge_pocket(d, fingers, finger, length, well_gap / 2)
            side = -1 if not mirror else 1
            source_x = side * (well_gap / 2 + well_width - pins["source"])
            gate_x = side * (well_gap / 2 + well_width - pins["gate"])
            heights = {"A": y + pins["bottom"] + 3.0, "B": y + pins["bottom"] + 6.5}
            d.via(source_x, heights[own], "met1", "met3")
            d.via(gate_x, heights[other], "met1", "met3")
            lines.setdefault((row, own), []).append(source_x)
            lines.setdefault((row, other), []).append(gate_x)
        d.via(0, y + pins["drain"], "met1", "met2")
        for net in ("A", "B"):
            end = -trunk if net == "A" else trunk
            far = max(lines[(row, net)], key=lambda x: abs(x - end))
            line_y = y + pins["bottom"] + (3.0 if net == "A" else 6.5)
            d.wire("met3", end, line_y, far, line_y, 0.5)
            d.via(end, line_y, "met3", "met4")

    # SCHMITT CELLS
    cell_y = base + rows * (well_height + well_gap) + 0.5
    pins = []
    for mirror in (False, True):
        with d.moved(mirror=mirror):
            found, top = schmitt_half(d, cell_y, cells)
        for net, x, y in found:
            if mirror:
                net = MIRRORED.get(net, net)
            pins.append((net, -x if mirror else x, y))

    # TRACKS
    # One met2 track a net above the cells. GA and GB share one height, as do FA and FB.
    order = ["VIN", "VSS", ("FA", "FB"), ("GA", "GB"), "CK2", "CKB2", "A", "B", "CK", "CKB"]
    heights = {}
    for n, names in enumerate(order):
        for net in (names if isinstance(names, tuple) else (names,)):
            heights[net] = top + 2.0 + 0.7 * n
    for net, x, y in pins:
        d.wire("met1", x, y, x, heights[net], 0.29)
        d.via(x, heights[net], "met1", "met2")
    ends = {"A": [-trunk], "B": [trunk], "CK": [-clock], "CKB": [clock], "VSS": [-ground, ground], "VIN": [0.0]}
    for net, height in heights.items():
        xs = [x for name, x, _ in pins if name == net] + ends.get(net, [])
        d.wire("met2", min(xs), height, max(xs), height, 0.3)
    for side, net in ((-1, "A"), (1, "B")):
        d.via(side * trunk, heights[net], "met2", "met4")
        d.wire("met4", side * trunk, base, side * trunk, heights[net], 1.0)
    for side, net in ((-1, "CK"), (1, "CKB")):
        d.via(side * clock, heights[net], "met2", "met3")
        d.wire("met3", side * clock, entry_y, side * clock, heights[net], 0.5)
    for side in (-1, 1):
        d.via(side * ground, heights["VSS"], "met2", "met4")
        d.wire("met4", side * (inner + 0.5), heights["VSS"], side * ground, heights["VSS"], 0.8)
    d.wire("met2", 0, -2.0, 0, heights["VIN"], 0.3)

    # PORTS
    d.label("met2", "VIN", 0, -1.5)
    d.label("met2", "VSS", 0, heights["VSS"])
    d.label("met2", "CK", -clock, entry_y)
    d.label("met2", "CKB", clock, entry_y)
    d.label("met2", "CK2", 0, heights["CK2"])
    d.label("met2", "CKB2", 0, heights["CKB2"])
    return d.cell


# OSCILLATOR

def well_group(d, x, y0, well, body, devices, run=12.0):
    """Devices side by side from x, on one well: "n" (an n-well on body), "sub" (the substrate) or
    "pocket" (an isolated p-well whose deep n-well is also on body).

    devices lists (kind, width, length, fingers, (drain, gate, source)). A device is split into parts
    of at most run um, with a tap between parts, so that no diffusion is 15 um or more from a tap.
    Returns [(net, x, y)], the met1 points from which each pin rises, and the group's extent in x
    (the well's, or the deep n-well's for a pocket)."""
    tall = max(width / fingers for _, width, _, fingers, _ in devices)
    tap_kind = "n" if well == "n" else "p"
    pins = []
    if well == "pocket":
        ring = POCKET_RING
        well_tap = tap(d, "n", x + 0.15, y0, x + 0.56, y0 + tall)
        body_tap = tap(d, "p", x + ring + 0.35, y0, x + ring + 0.76, y0 + tall)
        d.rect(METALS["li"], well_tap[0], body_tap[1], body_tap[2], body_tap[1] + 0.5)
        middle = (body_tap[0] + body_tap[2]) / 2
        extent = d.cuts(CUTS["li"][0], middle - 0.085, body_tap[1], middle + 0.085, body_tap[3], 0.17, 0.19)
        d.rect(METALS["met1"], middle - 0.145, extent[1] - 0.06, middle + 0.145, extent[3] + 0.06)
        pins.append((body, middle, extent[3] - 0.1))
        device_x = x + ring + 1.6
    else:
        pins.append((body, *tap_pin(d, tap_kind, x, y0, x + 0.41, y0 + tall)))
        device_x = x + 1.61
    right, since_tap = device_x, 0.0
    for kind, width, length, fingers, nets in devices:
        pitch = length + SOURCE_DRAIN
        most = max(1, math.floor((run - SOURCE_DRAIN) / pitch))
        parts = [most] * (fingers // most) + ([fingers % most] if fingers % most else [])
        for part in parts:
            span = part * pitch + SOURCE_DRAIN
            if since_tap and since_tap + span > run:
                pins.append((body, *tap_pin(d, tap_kind, right + 1.0, y0, right + 1.41, y0 + tall)))
                device_x, since_tap = right + 2.61, 0.0
            points, right = wired_mosfet(d, kind, device_x, y0, width / fingers, length, part)
            pins.extend((net, *points[pin]) for pin, net in zip(("drain", "gate", "source"), nets))
            device_x = right + 1.6
            since_tap += span + 1.6
    top = y0 + tall + GATE_BAR[1] + 0.4
    if well == "n":
        d.rect(NWELL, x - 0.3, y0 - 0.5, right + 0.4, top)
        return pins, (x - 0.3, right + 0.4)
    if well == "pocket":
        # A long pocket also needs an n-tap at its right end.
        edge = right + 1.0 + POCKET_RING
        isolated_pwell(d, x, y0 - POCKET_RING - 0.5, edge, top + POCKET_RING, POCKET_RING)
        pins.append((body, *tap_pin(d, "n", edge - 0.9, y0, edge - 0.49, y0 + tall)))
        return pins, (x - 0.4, edge + 0.4)
    return pins, (x, right + 0.6)


def truss_ro(layout):
    # SIZES
    # Widths in um are whole devices, drawn as fingers of at most finger_max.
    finger_max = 10.0
    header = (40.0, 0.35)  # xhdx, VRING from VIN
    driver_header = (20.0, 0.35)  # xhpd, VPD from VIN
    well_switch = (2.0, 0.35)  # xwell, VBD from VIN
    stack_length = 0.35
    feedback = (0.42, 1.0)
    cells = [  # delay cells: name, input, output, nfet width, nfet length, pfet width
        ("xr1", "R0", "R1", 30.0, 0.5, 0.42),
        ("xr2", "R1", "R2", 30.0, 0.5, 0.42),
        ("xr3", "R2", "R3", 30.0, 0.5, 0.42),
        ("xr4", "R3", "R4", 30.0, 0.5, 0.42),
        ("xtap1", "R2", "T0", 30.0, 0.5, 0.42),
        ("xtap2", "T0", "T1", 60.0, 0.5, 0.84),
    ]
    gated = {"cut": (1.68, 0.35), "stack": (0.42, 0.35), "pull": (30.0, 0.5), "stop": (1.0, 0.15)}
    ring_timing = 3.0  # xcr0 to xcr4, MIM side
    first_stage = {"pull_up": (2.6, 0.35), "cut": (1.0, 0.35)}  # stacked pull-up with feedback
    stages = [  # stage, pull-up, pull-down, pull-down body, MIM side, precharge, start-up diode
        (1, None, (7.8, 0.35), "VBD", 5.0, (4.0, 0.15), (0.42, 1.0)),
        (2, (8.0, 0.35), (20.0, 0.35), "VBD", 9.0, (6.0, 0.15), (0.42, 1.0)),
        (3, (40.0, 0.35), (130.0, 0.35), "VBD", 20.0, (4.0, 0.15), (1.6, 0.35)),
        (4, (120.0, 0.35), (360.0, 0.35), "VSS", 36.0, (7.0, 0.15), (3.14, 0.35)),
        (5, (460.0, 0.35), (1380.0, 0.35), "VSS", 60.0, (20.0, 0.15), (9.22, 0.35)),
    ]
    output_series = (920.0, 0.35)  # xpy5x and xpyb5x, gated by the lagging phase
    gate_off = (0.42, 0.5)
    tap_off = (1.0, 0.15)  # xt0off and xt1off
    threshold = {  # DIS threshold: drain, gate, source, body, width, length
        "xdispd": ("DIS", "VSS", "VSS", "VSS", 0.42, 1.0),
        "xls1": ("DIS", "DIS", "LS1", "VSS", 0.42, 4.0),
        "xls2": ("LS1", "LS1", "LSG", "VSS", 0.42, 4.0),
        "xlsk": ("LSG", "VSS", "VSS", "VSS", 40.0, 1.0),
        "xmdis": ("NA", "LSG", "VSS", "VSS", 0.42, 4.0),
        "xnapu": ("DIS", "NA", "NA", "NA", 1.0, 4.0),
        "xdxn": ("DX", "NA", "VSS", "VSS", 2.0, 0.15),
    }
    threshold_pfets = {"xdxp": ("DX", "NA", "DIS", "DIS", 0.42, 2.0), "xdxk": ("VSS", "DIS", "DX", "DX", 0.42, 1.0)}
    capacitors = [("xnacap", "NA", "DIS", 5.0), ("xdxhold", "DX", "VSS", 32.0)]  # top plate, bottom plate, side

    # NETLIST
    devices = []  # (section, kind, drain, gate, source, body, width, length)
    section = "supply"

    def add(kind, drain, gate, source, body, size):
        devices.append((section, kind, drain, gate, source, body, *size))

    add("p", "VRING", "DX", "VIN", "VIN", header)
    section = "ring"
    for name, a, y, nfet_width, nfet_length, pfet_width in cells:
        x = "X" + name[1:].upper()
        add("p", x, a, "VRING", a, (pfet_width, stack_length))
        add("p", y, a, x, a, (pfet_width, stack_length))
        add("p", "VSS", y, x, "VSS", feedback)
        add("n", y, a, "VSS", "VBD", (nfet_width, nfet_length))
    add("p", "GS", "STOP", "VRING", "VSS", gated["cut"])
    add("p", "GX", "R4", "GS", "R4", gated["stack"])
    add("p", "R0", "R4", "GX", "R4", gated["stack"])
    add("p", "VSS", "R0", "GX", "VSS", feedback)
    add("n", "R0", "R4", "VSS", "VBD", gated["pull"])
    add("n", "R0", "STOP", "VSS", "VSS", gated["stop"])
    add("n", "T0", "DX", "VSS", "VSS", tap_off)
    add("n", "T1", "DX", "VSS", "VSS", tap_off)

    mims = [("R" + str(n), "VSS", ring_timing) for n in range(5)]
    first, last = stages[0][0], stages[-1][0]
    for stage, pull_up, pull_down, body, side, precharge, diode in stages:
        section = f"stage {stage}"
        for branch, other in (("", "B"), ("B", "")):
            g, g_other = f"G{branch}{stage}", f"G{other}{stage}"
            source = ("T1" if not branch else "T0") if stage == first else f"X{branch}{stage}"
            drain = ("CK" if not branch else "CKB") if stage == last else f"X{branch}{stage + 1}"
            if stage == first:
                middle = f"M{branch}{stage}"
                add("p", middle, source, "VIN", "VIN", first_stage["pull_up"])
                add("p", drain, source, middle, "VIN", first_stage["pull_up"])
                add("p", "VSS", drain, middle, "VSS", first_stage["cut"])
            elif stage == last:
                middle, lagging = ("CKM", f"XB{stage - 1}") if not branch else ("CKBM", f"X{stage - 1}")
                add("p", middle, source, "VIN", "VIN", pull_up)
                add("p", drain, lagging, middle, "VIN", output_series)
            else:
                add("p", drain, source, "VIN", "VIN", pull_up)
            add("n", drain, g, "VSS", body, pull_down)
            mims.append((g, source, side))
            add("n", "VIN", g_other, g, g_other, precharge)
            add("p", g, g, "VPD", g, diode)
            add("n", g, "DX", "VSS", "VSS", gate_off)
    section = "supply"
    add("p", "VPD", "DX", "VIN", "VIN", driver_header)
    add("p", "VBD", "DX", "VIN", "VIN", well_switch)
    section = "threshold"
    for drain, gate, source, body, width, length in threshold.values():
        add("n", drain, gate, source, body, (width, length))
    for drain, gate, source, body, width, length in threshold_pfets.values():
        add("p", drain, gate, source, body, (width, length))
    mims += [(top, bottom, side) for _, top, bottom, side in capacitors]

    # WELL GROUPS
    # The supply headers, the ring, each driver stage and the DIS threshold are placed in that order,
    # so that a bootstrapped gate stays short: its MIM's coupling must not be lost to wiring. Within a
    # section, pfets share an n-well by body net and nfets on VBD share an isolated p-well, and every
    # other nfet body off VSS has a p-well of its own.
    groups = {}
    for section, kind, drain, gate, source, body, width, length in devices:
        well = "n" if kind == "p" else "sub" if body == "VSS" else "pocket"
        fingers = max(1, math.ceil(width / finger_max - 1e-9))
        groups.setdefault((well, body, section), []).append((kind, width, length, fingers, (drain, gate, source)))
    sections = ["supply", "ring"] + [f"stage {stage}" for stage, *_ in stages] + ["threshold"]
    ring_order = [a for _, a, _, _, _, _ in cells] + ["R4"]

    def rank(key):
        well, body, section = key
        within = (0 if (well, body) == ("n", "VIN") else 2 if (well, body) == ("n", "VSS") else 1 if well == "n" else
                  4 if body == "VBD" else 3 if well == "pocket" else 5)
        return sections.index(section), within, ring_order.index(body) if body in ring_order else 0, body

    order = sorted(groups, key=rank)
    # Space between the extents of neighbouring groups. A pocket's extent includes its n-well ring.
    spacing = {("n", "n"): 1.5, ("n", "sub"): 1.0, ("sub", "n"): 1.0, ("sub", "sub"): 1.6,
               ("pocket", "pocket"): 6.0, ("pocket", "n"): 4.2, ("n", "pocket"): 4.2,
               ("pocket", "sub"): 2.5, ("sub", "pocket"): 2.5}
    margin = {"n": 0.3, "sub": 0.0, "pocket": 0.4}  # from a group's x to its extent

    # DEVICE ROW
    # Groups are aligned at the top, so that the short devices of the ring rise little to the tracks.
    d = Drawing(layout, "truss_ro")
    tallest = max(width / fingers for group in groups.values() for _, width, _, fingers, _ in group)
    pins = []
    x, previous = 0.0, None
    for key in order:
        if previous:
            x += spacing[(previous, key[0])] + margin[key[0]]
        tall = max(width / fingers for _, width, _, fingers, _ in groups[key])
        found, (left, right) = well_group(d, x, tallest - tall, key[0], key[1], groups[key])
        pins += found
        x, previous = right, key[0]

    # CAPACITORS
    # One plate each, in a row above the tracks, each placed over the pins of its signal nets. The bottom
    # plate comes down on met3 at the plate's left edge and the top plate on met4 at its right edge.
    track_pitch = 0.9
    track_base = tallest + GATE_BAR[1] + 2.5

    def middle(mim):
        xs = [px for net, px, _ in pins if net in mim[:2] and net not in ("VIN", "VSS")]
        return sum(xs) / len(xs)

    drops, places = [], []
    mim_x = -1e9
    for top, bottom, side in sorted(mims, key=middle):
        mim_x = max(mim_x, middle((top, bottom)) - side / 2)
        drops.append((bottom, mim_x + 1.0, "met3"))
        drops.append((top, mim_x + side - 1.5, "met4"))
        places.append((mim_x, side))
        mim_x += side + 4.0
    nets = sorted({net for net, _, _ in pins} | {net for net, _, _ in drops})
    ends = {net: [x for name, x, _ in pins if name == net] + [x for name, x, _ in drops if name == net] for net in nets}

    # TRACKS
    # Short nets take the lowest tracks, and nets whose spans do not overlap share a height.
    heights, tracks = {}, []
    for net in sorted(nets, key=lambda net: (max(ends[net]) - min(ends[net]), net)):
        left, right = min(ends[net]), max(ends[net])
        for n, spans in enumerate(tracks):
            if all(right + 1.5 < start or end + 1.5 < left for start, end in spans):
                break
        else:
            n = len(tracks)
            tracks.append([])
        tracks[n].append((left, right))
        heights[net] = track_base + track_pitch * n
        d.wire("met2", left, heights[net], right, heights[net], 0.38)
    for net, px, py in pins:
        d.wire("met1", px, py, px, heights[net], 0.29)
        d.via(px, heights[net], "met1", "met2")
    mim_y = track_base + track_pitch * len(tracks) + 3.0
    for net, px, metal in drops:
        d.via(px, heights[net], "met2", metal)
        d.wire(metal, px, heights[net], px, mim_y + 1.0, 0.6 if metal == "met3" else 0.8)
    for mim_x, side in places:
        mim_plate(d, mim_x, mim_y, side)

    # PORTS
    for net in ("VIN", "VSS", "DIS", "STOP", "CK", "CKB"):
        d.label("met2", net, min(ends[net]), heights[net])
    return d.cell


BLOCKS = {"truss_pump": truss_pump, "truss_booster": truss_booster, "truss_ro": truss_ro}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in BLOCKS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
