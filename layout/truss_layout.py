import contextlib
import itertools
import math
import sys
from collections import Counter
from dataclasses import dataclass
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

    def via(self, x, y, lower, upper, width=0.0, height=0.0, pads=None):
        """Cuts from metal lower up to metal upper, centred on (x, y), with a pad on every metal between.

        pads overrides the least pad of some metals, as (width, height)."""
        spans = {}
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            layer, size, space, below, above = CUTS[metal]
            extent = self.cuts(layer, x - width / 2 - size / 2, y - height / 2 - size / 2, x + width / 2 + size / 2, y + height / 2 + size / 2, size, space)
            for side, enclosure in ((metal, below), (STACK[STACK.index(metal) + 1], above)):
                box = spans.get(side, extent)
                spans[side] = (min(box[0], extent[0] - enclosure), min(box[1], extent[1] - enclosure),
                               max(box[2], extent[2] + enclosure), max(box[3], extent[3] + enclosure))
        for metal, (x1, y1, x2, y2) in spans.items():
            least_x, least_y = (pads or {}).get(metal, PADS[metal])
            grow_x, grow_y = max(0, least_x - (x2 - x1)) / 2, max(0, least_y - (y2 - y1)) / 2
            self.rect(METALS[metal], x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)

    def wire(self, metal, x1, y1, x2, y2, width):
        """A straight wire from (x1, y1) to (x2, y2), its ends covering both points."""
        half = width / 2
        self.rect(METALS[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# NETLIST

MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p", "sky130_fd_pr__cap_mim_m3_1": "mim"}
PINS = {"n": 4, "p": 4, "mim": 2}
PARAMETERS = {"n": {"w", "l", "m", "ad", "as", "pd", "ps"}, "p": {"w", "l", "m", "ad", "as", "pd", "ps"},
              "mim": {"w", "l", "m"}}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    kind: str  # "n", "p" or "mim"
    nets: tuple  # drain, gate, source, body; or top plate, bottom plate
    width: float  # of one copy, um
    length: float
    copies: int
    section: str = ""
    cluster: int = 0


def heading(comment):
    """A comment in capitals, such as RING SUPPLY or SCHMITT CELL, CK2."""
    return sum(character.isalpha() for character in comment) >= 2 and comment == comment.upper()


def parse_instance(fields, number, section="", cluster=0):
    name = fields[0]
    first = next((n for n, field in enumerate(fields) if "=" in field), len(fields))
    if first < 2:
        raise NetlistError(f"line {number}: {name} has no nets or model")
    model, nets = fields[first - 1], tuple(fields[1:first - 1])
    if model not in MODELS:
        raise NetlistError(f"line {number}: {name} has unknown model {model}")
    kind = MODELS[model]
    if len(nets) != PINS[kind]:
        raise NetlistError(f"line {number}: {name} has {len(nets)} nets, {model} takes {PINS[kind]}")
    values = {}
    for field in fields[first:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS[kind]:
            raise NetlistError(f"line {number}: {name} has unknown parameter '{field}'")
        if key in values:
            raise NetlistError(f"line {number}: {name} gives {key} twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {name} has '{field}', which is not a number") from None
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {number}: {name} has no {key}")
        if values[key] <= 0:
            raise NetlistError(f"line {number}: {name} has {key} of {values[key]:g}")
    copies = values.get("m", 1.0)
    if copies < 1 or copies != int(copies):
        raise NetlistError(f"line {number}: {name} has m={copies:g}, not a whole count")
    return Instance(name.lower(), kind, nets, values["w"], values["l"], int(copies), section, cluster)


def parse_subcircuit(lines, name):
    """The instances of subcircuit name, each with the capital heading above it as its section.

    A run of comment lines after an instance starts a new cluster, so each commented group of devices
    (a driver stage, say) can be kept together. Every line inside the subcircuit must be a comment, a
    kit instance with its sizes, or .ends."""
    joined = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))

    instances, inside, section, cluster, follows_instance = [], False, "", 0, False
    for number, text in joined:
        if not inside:
            fields = text.split()
            inside = len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name
            continue
        if text.startswith("*"):
            comment = text[1:].strip()
            if heading(comment):
                section = comment
                cluster += 1
            elif follows_instance:
                cluster += 1
            follows_instance = False
            continue
        code = text.split(";")[0].split(" $ ")[0].strip()
        if not code:
            continue
        fields = code.split()
        if fields[0].lower() == ".ends":
            return instances
        if not fields[0].lower().startswith("x"):
            raise NetlistError(f"line {number}: '{code}' is not a kit instance")
        instances.append(parse_instance(fields, number, section, cluster))
        follows_instance = True
    if not inside:
        raise NetlistError(f"no subcircuit {name}")
    raise NetlistError(f"subcircuit {name} has no .ends")


def read_subcircuit(path, name):
    return parse_subcircuit(Path(path).read_text().splitlines(), name)


def by_name(instances, path):
    found = {instance.name: instance for instance in instances}

    def get(name, nets):
        if name not in found:
            raise NetlistError(f"{path}: no instance {name}")
        if found[name].nets != tuple(nets):
            raise NetlistError(f"{path}: {name} is on {' '.join(found[name].nets)}, the drawing has {' '.join(nets)}")
        return found[name]
    return get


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


def wired_mosfet(d, kind, x0, y0, width, length, fingers, source_reach=0.45):
    """mosfet() with its sources joined on met1 below the diffusion and its drains above the gate bar.

    Returns the points on met1 from which each pin can rise: the gate pad left of the device, the
    drain bus, and the source bus brought out to the right of the device."""
    strips, gate_bar = mosfet(d, kind, x0, y0, width, length, fingers)
    sources, drains = strips[::2], strips[1::2]
    source_y, drain_y = y0 - 0.45, y0 + width + 0.8
    right = x0 + fingers * (length + SOURCE_DRAIN) + SOURCE_DRAIN
    for x in sources:
        d.wire("met1", x, source_y, x, y0 + 0.3, 0.23)
    d.wire("met1", sources[0], source_y, right + source_reach, source_y, 0.3)
    for x in drains:
        d.wire("met1", x, y0 + width - 0.3, x, drain_y, 0.23)
    d.wire("met1", drains[0], drain_y, drains[-1], drain_y, 0.3)
    gate_y = (gate_bar[1] + gate_bar[3]) / 2
    d.rect(METALS["li"], x0 - 0.53, gate_bar[1], gate_bar[2], gate_bar[3])
    d.via(x0 - 0.35, gate_y, "li", "met1")
    return {"gate": (x0 - 0.35, gate_y), "drain": (drains[0], drain_y), "source": (right + source_reach, source_y)}, right


def isolated_pwell(d, x1, y1, x2, y2, ring=1.1):
    """Deep n-well over the box with an n-well ring on its edge; the well inside the ring is an isolated p-well."""
    d.rect(DNWELL, x1, y1, x2, y2)
    for box in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + ring), (x1 - 0.4, y2 - ring, x2 + 0.4, y2 + 0.4),
                (x1 - 0.4, y1 - 0.4, x1 + ring, y2 + 0.4), (x2 - ring, y1 - 0.4, x2 + 0.4, y2 + 0.4)):
        d.rect(NWELL, *box)


def mim_plate(d, x, y, side, via_pitch=1.6, height=None):
    """One cap_mim_m3_1 plate, lower left corner of its capm at (x, y): bottom plate on met3, top plate on met4.

    side is the plate's w along x, and height its l (side again unless given)."""
    height = side if height is None else height
    d.rect(CAPM, x, y, x + side, y + height)
    d.rect(METALS["met3"], x - 0.2, y - 0.2, x + side + 0.2, y + height + 0.2)
    d.rect(METALS["met4"], x + 0.2, y + 0.2, x + side - 0.2, y + height - 0.2)
    d.cuts(CUTS["met3"][0], x + 0.4, y + 0.4, x + side - 0.4, y + height - 0.4, 0.2, via_pitch - 0.2)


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
        # One sheet a row of units, joined to the next row over the columns that both fill, so that
        # a dummy that finishes a short last row keeps its own bottom plate.
        spans = {}
        for row, column in units:
            low, high = spans.get(row, (column, column))
            spans[row] = (min(low, column), max(high, column))
        for row, (low, high) in spans.items():
            y = places[(row, low)][1]
            d.rect(METALS["met3"], places[(row, low)][0] - 0.2, y - 0.2, places[(row, high)][0] + side + 0.2, y + side + 0.2)
            if row + 1 in spans:
                above = spans[row + 1]
                d.rect(METALS["met3"], places[(row, max(low, above[0]))][0] - 0.2, y + side,
                       places[(row, min(high, above[1]))][0] + side + 0.2, y + pitch)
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


def pump_sizes(schematic):
    """Stage count, Cp plate side and plates a Cp, CS plate side and count, and the switches, from the
    pump's schematic. Every stage must have the sizes of stage 1."""
    instances = read_subcircuit(schematic, "truss_pump")
    get = by_name(instances, schematic)
    stages = sum(1 for i in instances if i.kind == "mim" and i.name.startswith("xc") and i.name.endswith("x"))
    if stages < 1:
        raise NetlistError(f"{schematic}: no pump stage")
    found = []
    for stage in range(1, stages + 1):
        previous = "VIN" if stage == 1 else f"V{stage - 1}"
        output = "VCP" if stage == stages else f"V{stage}"
        x, y = f"X{stage}", f"Y{stage}"
        clocks = ("CK2", "CKB2") if stage % 2 else ("CKB2", "CK2")
        sizes = []
        for branch, own, other, clock in (("x", x, y, clocks[0]), ("y", y, x, clocks[1])):
            plate = get(f"xc{stage}{branch}", (own, clock))
            nfet = get(f"xn{stage}{branch}", (own, other, previous, other))
            pfet = get(f"xp{stage}{branch}", (own, other, output, output))
            sizes.append(((plate.width, plate.length, plate.copies), (nfet.width * nfet.copies, nfet.length),
                          (pfet.width * pfet.copies, pfet.length)))
        found.append(sizes)
    if any(sizes != [found[0][0], found[0][0]] for sizes in found):
        raise NetlistError(f"{schematic}: the drawing needs every pump branch sized alike")
    (side, height, plates), nfet, pfet = found[0][0]
    if side != height:
        raise NetlistError(f"{schematic}: Cp plates are drawn square, not {side:g} by {height:g}")
    storage = get("xcs", ("VCP", "VSS"))
    if storage.width != storage.length:
        raise NetlistError(f"{schematic}: CS plates are drawn square")
    return stages, side, plates, storage.width, storage.copies, nfet, pfet


def truss_pump(layout, schematic="circuits/truss_pump.spice"):
    # SIZES
    stages, cp_side, cp_plates, cs_side, cs_plates, (nfet_width, nfet_length), pfet = pump_sizes(schematic)
    if pfet[0] > FINGER_MOST:
        raise NetlistError(f"{schematic}: the pump pfet is drawn as one finger, not {pfet[0]:g} um")
    # The pfet stands beside the nfet's fingers, between the source line and the X line, so a
    # finger must be at least 0.4 um taller than the pfet.
    fingers = max(1, min(math.ceil(nfet_width / 5.0 - 1e-9), math.floor(nfet_width / (pfet[0] + 0.4) + 1e-9)))
    if nfet_width / fingers < pfet[0] + 0.4:
        raise NetlistError(f"{schematic}: a pump nfet of {nfet_width:g} um is too narrow beside a {pfet[0]:g} um pfet")
    nfet = (nfet_width, nfet_length, fingers)
    cs_columns = max(3, round(math.sqrt(cs_plates)))

    # PLACEMENT
    gap = 2.0  # between plates
    bus_gap = 4.5  # between the Cp columns and their dummies, for the clock buses
    finger = nfet_width / fingers
    nfet_span = fingers * (nfet_length + SOURCE_DRAIN) + SOURCE_DRAIN
    half_width = 2.3 + 0.5 + nfet_span + 0.71 + 0.35 + 1.1  # from the axis to the stage's deep n-well edge
    well_top = 1.6 + finger + GATE_BAR[1] + 0.4 + 1.1
    reach = max(10.5, half_width + 3.67)  # from the axis to the top-plate vias
    inner = max(reach + 2.5, cp_side / 2 + gap)  # from the axis to the inner edge of each Cp column
    pitch = max(cp_side + gap, well_top + 8.0)
    # The X and Y lines must land on the top plates, so the stage comes down on small plates.
    stage_offset = min(6.0, cp_side - 0.5 - (well_top + 1.65))
    cp_width = cp_plates * cp_side + (cp_plates - 1) * gap
    rows = stages + 2
    d = Drawing(layout, "truss_pump")

    # CP ARRAY
    # Row 0 and the last row are dummies, and so are the outer columns. The stages sit in the
    # middle column, between the plates of their two branches. A Cp of several plates lies along
    # its row, its plates joined on both metals.
    columns = {"dummy_x": [-(inner + cp_width + bus_gap + cp_side)],
               "x": [-(inner + cp_side) - n * (cp_side + gap) for n in range(cp_plates)],
               "middle": [-cp_side / 2],
               "y": [inner + n * (cp_side + gap) for n in range(cp_plates)],
               "dummy_y": [inner + cp_width + bus_gap]}
    dummies = []
    for row in range(rows):
        for name, lefts in columns.items():
            if name == "middle" and 0 < row < rows - 1:
                continue
            for left in lefts:
                mim_plate(d, left, row * pitch, cp_side)
                if name.startswith("dummy") or row in (0, rows - 1):
                    dummies.append((row, left))
                elif left != min(lefts):
                    y = row * pitch
                    d.rect(METALS["met3"], left - gap - 0.2, y - 0.2, left + 0.2, y + cp_side + 0.2)
                    d.rect(METALS["met4"], left - gap - 1, y + cp_side / 2 - 2, left + 1, y + cp_side / 2 + 2)

    # CP DUMMY RING
    # Every dummy has both plates on VSS. Neighbours along the ring are strapped on met4, and each
    # strap is tied down to the bottom plates at both ends.
    outer = (columns["dummy_x"][0], columns["dummy_y"][0])
    for row, left in dummies:
        y = row * pitch
        following = [other for name, lefts in columns.items() for other in lefts
                     if other > left and (name != "middle" or row in (0, rows - 1))]
        if following and (row, min(following)) in dummies:
            other_left = min(following)
            d.rect(METALS["met4"], left + cp_side - 1, y + cp_side / 2 - 2, other_left + 1, y + cp_side / 2 + 2)
            tie_down(d, left, y, cp_side, "right")
            tie_down(d, other_left, y, cp_side, "left")
        if left in outer and row < rows - 1:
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
    ring_bottom, ring_top = pitch + stage_offset - 5.5, last - 0.4 + (y_line + 1.5)
    tap_ring(d, "p", well_x - 2.2, ring_bottom, -well_x + 2.2, ring_top)
    d.via(-5.5, ring_bottom + 0.205, "li", "met2")
    d.wire("met2", -5.5, ring_bottom + 0.205, -5.5, cp_side + 0.5, 0.3)
    d.rect(METALS["met3"], -6.0, cp_side, -5.0, cp_side + 0.8)
    d.via(-5.5, cp_side + 0.5, "met2", "met3")

    # CLOCK BUSES
    # Each side has CKB2 on the inner bus and CK2 on the outer one. X1 and Y2 (and so on) take CK2.
    buses = {"CKB2": inner + cp_width + 1.5, "CK2": inner + cp_width + 2.7}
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
                d.rect(METALS["met3"], -(inner + cp_width), middle - 1.5, -bus - 0.35, middle + 1.5)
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
    # The strap lands on a dummy of the Cp array's last row and on one of CS's first row, away from
    # the VCP entry.
    centres = [left + cp_side / 2 for name, lefts in columns.items() for left in lefts]
    centres.sort(key=lambda x: x != columns["dummy_y"][0] + cp_side / 2)
    plates = [cs_left + column * cs_pitch for column in range(grid_columns)]
    right = next(x for x in centres if abs(x - entry_x) > 6.0
                 and any(min(x + 4, left + cs_side - 0.2) - max(x - 4, left + 0.2) >= 1.0 for left in plates))
    d.rect(METALS["met4"], right - 4, (rows - 1) * pitch + cp_side - 1, right + 4, cs_bottom + 1)

    # PORTS
    d.label("met1", "VIN", 0, -5.8)
    d.label("met4", "VSS", columns["dummy_x"][0] + cp_side / 2, cp_side / 2)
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
    points from which each pin rises to its track, the height of the row's top and the row's left edge."""
    pins = []

    def group(well, body, names, right):
        devices = [("n" if well == "sub" else "p", sizes[name][0] / sizes[name][2], sizes[name][1], sizes[name][2],
                    SCHMITT[name][:3]) for name in names]
        _, _, last = group_plan(well, devices, LOWER)
        left, edge = group_extent(well, last)
        origin = right - edge
        with d.moved(origin, y0):
            found = well_group(d, well, body, devices, LOWER)
        pins.extend((net, origin + x, y0 + y) for net, x, y in found)
        return origin + left

    # NFETS ON THE SUBSTRATE
    x = group("sub", "VSS", ("xn0", "xn1", "xn2"), -1.5)

    # PFETS IN THE N-WELL ON A
    x = group("n", "A", ("xp0", "xp1", "xp2"), x - SPACING[("n", "sub")])
    return pins, y0 + max(size[0] / size[2] for size in sizes.values()), x


SCHMITT = {  # the CK2 cell and its mirror in the CKB2 cell, drain, gate, source, body
    "xn2": ("VIN", "CK2", "FA", "VSS"), "xn1": ("CK2", "B", "FA", "VSS"), "xn0": ("FA", "B", "VSS", "VSS"),
    "xp2": ("VSS", "CK2", "GA", "A"), "xp1": ("CK2", "CKB", "GA", "A"), "xp0": ("GA", "CKB2", "A", "A"),
}
SCHMITT_MIRRORS = {"xn2": "xn5", "xn1": "xn4", "xn0": "xn3", "xp2": "xp5", "xp1": "xp4", "xp0": "xp3"}


def booster_sizes(schematic):
    """The flying capacitors' plate side and count, the precharge pair's fingers and the Schmitt
    cells' devices, from the booster's schematic. Each mirrored pair must be sized alike."""
    get = by_name(read_subcircuit(schematic, "truss_booster"), schematic)

    def alike(first, second):
        if (first.width, first.length, first.copies) != (second.width, second.length, second.copies):
            raise NetlistError(f"{schematic}: {first.name} and {second.name} are drawn as mirror images and must be sized alike")
        return first

    plates = alike(get("xcf1", ("A", "CK")), get("xcf2", ("B", "CKB")))
    if plates.width != plates.length:
        raise NetlistError(f"{schematic}: CF plates are drawn square, not {plates.width:g} by {plates.length:g}")
    precharge = alike(get("xn6", ("VIN", "B", "A", "B")), get("xn7", ("VIN", "A", "B", "A")))
    cells = {}
    for name, nets in SCHMITT.items():
        mirror = tuple(MIRRORED.get(net, net) for net in nets)
        device = alike(get(name, nets), get(SCHMITT_MIRRORS[name], mirror))
        finger, fingers = fingers_of(device)
        cells[name] = (finger * fingers, device.length, fingers)
    return plates.width, plates.copies, precharge, cells


MIRRORED = {"A": "B", "B": "A", "CK2": "CKB2", "CKB2": "CK2", "CKB": "CK", "GA": "GB", "FA": "FB"}


def truss_booster(layout, schematic="circuits/truss_booster.spice"):
    # SIZES
    cf_side, cf_plates, precharge, cells = booster_sizes(schematic)
    finger, fingers_total = fingers_of(precharge)
    length = precharge.length

    # PRECHARGE POCKETS
    # Each pocket holds at most the fingers that keep its far diffusion within 15 um of its tap, and
    # every pocket holds the same count, so that the drawn width is exactly the schematic's.
    most = max(1, math.floor((13.1 - SOURCE_DRAIN) / (length + SOURCE_DRAIN)))
    pockets = next(count for count in range(-(-fingers_total // most), fingers_total + 1) if fingers_total % count == 0)
    fingers = fingers_total // pockets

    # PLACEMENT
    # The Schmitt cells set how far the trunks and the flying capacitors sit from the axis.
    probe = Drawing(db.Layout(), "probe")
    _, _, cell_left = schmitt_half(probe, 0.0, cells)
    gap = 2.0
    trunk = max(36.0, -cell_left - 0.5)  # A and B run up here on met4
    clock = trunk + 2.5  # CK and CKB rise here on met3
    ground = trunk + 4.5  # VSS meets the dummy rings here
    inner = trunk + 7.0  # from the axis to each flying capacitor's dummies
    well_gap = 6.3
    pitch = cf_side + gap

    # The flying capacitors take the column count that gives the smallest block beside the
    # precharge column, which is about 60 um taller for the Schmitt cells and tracks.
    column_height = pockets * (pocket_size(fingers, finger, length)[1] + well_gap) + 60.0

    def block_area(columns):
        height = max((-(-cf_plates // columns) + 2) * pitch, column_height)
        return 2 * (inner + (columns + 2) * pitch) * height

    cf_columns = min(range(3, max(3, cf_plates) + 1), key=block_area)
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
            found, top, _ = schmitt_half(d, cell_y, cells)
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
    d.wire("met2", 0, min(-2.0, base), 0, heights["VIN"], 0.3)

    # PORTS
    d.label("met2", "VIN", 0, -1.5)
    d.label("met2", "VSS", 0, heights["VSS"])
    d.label("met2", "CK", -clock, entry_y)
    d.label("met2", "CKB", clock, entry_y)
    d.label("met2", "CK2", 0, heights["CK2"])
    d.label("met2", "CKB2", 0, heights["CKB2"])
    return d.cell


# OSCILLATOR

FINGER_MOST = 10.0  # widest finger, um
TAP_RUN = 12.0  # most diffusion between taps, so that none is 15 um or more from one
SUPPLIES = ("VIN", "VSS")
BOOTSTRAP_WEIGHT = 4.0  # a MIM's top plate net counts this many times, to keep bootstrapped gates short
SEARCHED = 12  # larger clusters move a cell only MOVE_REACH places at a time, to bound the run time
MOVE_REACH = 4
PERMUTED = 8  # clusters of up to this many cells try every order
SMALL_NFET = 4.0  # um, total width
RAIL_LEAST = 7  # a net on this many sources and drains is a rail, which joins no cells
RING_SECTIONS = ("RING SUPPLY", "RING", "RING TIMING", "GATED STAGE", "TAPS", "DISABLED STATE")
ROW_WIDTH = 330.0  # clusters wrap to a new row beyond this

# Strip geometry. Upper strips are mirrored and rise on met3, whose pads need wider pin spacing.
LOWER = {"gap": 1.6, "source_reach": 0.45, "tap_after": 1.0, "device_after_tap": 1.2}
UPPER = {"gap": 1.7, "source_reach": 0.6, "tap_after": 1.3, "device_after_tap": 1.2}
RISER_PAD = {"met3": (0.37, 0.66)}  # narrow met3 pads, so that upper pins can be 0.75 um apart

# Space between the extents of neighbouring items in a strip. A pocket's extent includes its n-well ring.
SPACING = {("n", "n"): 1.5, ("n", "sub"): 1.0, ("sub", "n"): 1.0, ("sub", "sub"): 1.6,
           ("pocket", "pocket"): 6.0, ("pocket", "n"): 4.2, ("n", "pocket"): 4.2,
           ("pocket", "sub"): 2.5, ("sub", "pocket"): 2.5, ("mim", "mim"): 4.0}
MIM_SPACING = 2.5
MIM_GAP = 2.0  # between the copies of one MIM
CLUSTER_GAP = 6.5
WELL_CLEARANCE = 7.0  # between strips that face each other or sit back to back
TRACK_PITCH = 0.7
CHANNEL_LEAST = 6.5  # between the faces of a row's strips, for the well spacings
TRACK_MARGIN = 1.0  # from a strip's face to the nearest track
MIM_MARGIN = 1.6  # from a MIM's capm to the nearest track, so that a via's met3 pad on it is 1.34 um away
SPINE_PITCH = 1.2


def fingers_of(instance):
    """Finger width and count: each copy is split into equal fingers of at most FINGER_MOST."""
    per_copy = max(1, math.ceil(instance.width / FINGER_MOST - 1e-9))
    return instance.width / per_copy, per_copy * instance.copies


def well_of(instance):
    """The well an instance sits in: an n-well on its body, the substrate, or an isolated p-well on its body."""
    if instance.kind == "mim":
        return ("mim", instance.name)
    body = instance.nets[3]
    if instance.kind == "p":
        return ("n", body)
    return ("sub", body) if body == "VSS" else ("pocket", body)


def group_plan(well, devices, style, at=None):
    """Where each part of each device goes, and the taps between parts, from the group's x = 0.

    devices lists (kind, finger width, length, fingers, nets), and at gives the least x of some
    devices. A tap goes in wherever a part would end more than TAP_RUN from the last tap. Returns
    [(device, fingers, x0)], the x of each tap between parts and the right edge of the last diffusion."""
    last_tap = POCKET_RING + 0.76 if well == "pocket" else 0.41
    x = POCKET_RING + 1.6 if well == "pocket" else 1.61
    parts, taps, right = [], [], x
    for index, (_, _, length, fingers, _) in enumerate(devices):
        x = max(x, (at or {}).get(index, x))
        pitch = length + SOURCE_DRAIN
        most = max(1, math.floor((TAP_RUN - SOURCE_DRAIN) / pitch))
        for part in [most] * (fingers // most) + ([fingers % most] if fingers % most else []):
            span = part * pitch + SOURCE_DRAIN
            if x + span - last_tap > TAP_RUN and right > last_tap:
                tap_x = max(right + style["tap_after"], x - style["device_after_tap"] - 0.41)
                taps.append(tap_x)
                last_tap = tap_x + 0.41
                x = max(x, last_tap + style["device_after_tap"])
            parts.append((index, part, x))
            right = x + span
            x = right + style["gap"]
    return parts, taps, right


def group_extent(well, right):
    if well == "n":
        return -0.3, right + 0.4
    if well == "pocket":
        return -0.4, right + 1.0 + POCKET_RING + 0.4
    return 0.0, right + 0.6


def well_group(d, well, body, devices, style, at=None):
    """Devices side by side from x = 0 with their diffusion bottom at y = 0, on one well: "n" (an
    n-well on body), "sub" (the substrate) or "pocket" (an isolated p-well whose deep n-well is also
    on body). Returns [(net, x, y)], the met1 points from which each pin rises."""
    tall = max(width for _, width, _, _, _ in devices)
    tap_kind = "n" if well == "n" else "p"
    pins = []
    if well == "pocket":
        ring = POCKET_RING
        well_tap = tap(d, "n", 0.15, 0, 0.56, tall)
        body_tap = tap(d, "p", ring + 0.35, 0, ring + 0.76, tall)
        d.rect(METALS["li"], well_tap[0], body_tap[1], body_tap[2], body_tap[1] + 0.5)
        middle = (body_tap[0] + body_tap[2]) / 2
        extent = d.cuts(CUTS["li"][0], middle - 0.085, body_tap[1], middle + 0.085, body_tap[3], 0.17, 0.19)
        d.rect(METALS["met1"], middle - 0.145, extent[1] - 0.06, middle + 0.145, extent[3] + 0.06)
        pins.append((body, middle, extent[3] - 0.1))
    else:
        pins.append((body, *tap_pin(d, tap_kind, 0, 0, 0.41, tall)))
    parts, taps, right = group_plan(well, devices, style, at)
    for x in taps:
        pins.append((body, *tap_pin(d, tap_kind, x, 0, x + 0.41, tall)))
    for index, fingers, x0 in parts:
        kind, width, length, _, nets = devices[index]
        points, _ = wired_mosfet(d, kind, x0, 0, width, length, fingers, style["source_reach"])
        pins.extend((net, *points[pin]) for pin, net in zip(("drain", "gate", "source"), nets))
    top = tall + GATE_BAR[1] + 0.4
    if well == "n":
        d.rect(NWELL, -0.3, -0.5, right + 0.4, top)
    elif well == "pocket":
        # A long pocket also needs an n-tap at its right end.
        edge = right + 1.0 + POCKET_RING
        isolated_pwell(d, 0, -POCKET_RING - 0.5, edge, top + POCKET_RING, POCKET_RING)
        pins.append((body, *tap_pin(d, "n", edge - 0.9, 0, edge - 0.49, tall)))
    return pins


def mim_drops(instance):
    """x of the bottom plate's met3 drop and the top plate's met4 drop, from the plate's left edge."""
    return 1.0, max(instance.width - 1.5, 2.4)


def mim_span(instance):
    """Width of a MIM's plates, its copies side by side."""
    return instance.copies * instance.width + (instance.copies - 1) * MIM_GAP


# PLACEMENT

def runs(sequence):
    """Neighbours on the same well join into one item; every MIM is an item of its own."""
    items = []
    for instance in sequence:
        well = well_of(instance)
        if items and items[-1][0] == well and well[0] != "mim":
            items[-1][1].append(instance)
        else:
            items.append((well, [instance]))
    return items


def device_list(members):
    return [(i.kind, fingers_of(i)[0], i.length, fingers_of(i)[1], i.nets[:3]) for i in members]


def lay_strip(sequence, style, cell_of, starts):
    """Places a strip's items from x = 0, no cell's first device left of its start in starts.

    Returns [(well, members, origin, at)], the rough x of every pin, the x of each cell's first
    device and the strip's width."""
    placed, pins, firsts, x, previous = [], [], {}, 0.0, None
    for well, members in runs(sequence):
        kind = well[0]
        if previous:
            x += MIM_SPACING if "mim" in (previous, kind) and previous != kind else SPACING[(previous, kind)]
        if kind == "mim":
            instance = members[0]
            origin = max(x + 0.2, starts.get(cell_of[instance.name], 0.0))
            bottom, top = mim_drops(instance)
            pins += [(instance.nets[1], origin + bottom), (instance.nets[0], origin + top)]
            firsts.setdefault(cell_of[instance.name], origin)
            placed.append((well, members, origin, None))
            x = origin + mim_span(instance) + 0.2
        else:
            devices = device_list(members)
            origin = x - group_extent(kind, 0.0)[0]
            at = {}
            for index, instance in enumerate(members):
                cell = cell_of[instance.name]
                if cell in starts and (index == 0 or cell_of[members[index - 1].name] != cell):
                    at[index] = starts[cell] - origin
            parts, taps, right = group_plan(kind, devices, style, at)
            pins += [(well[1], origin + tap_x) for tap_x in [0.2] + taps]
            for index, fingers, x0 in parts:
                firsts.setdefault(cell_of[members[index].name], origin + x0)
                span = fingers * (devices[index][2] + SOURCE_DRAIN) + SOURCE_DRAIN
                pins += [(net, origin + x0 + span / 2) for net in members[index].nets[:3]]
            placed.append((well, members, origin, at))
            x = origin + group_extent(kind, right)[1]
        previous = kind
    return placed, pins, firsts, x


def lay_cluster(cells):
    """Both strips of a cluster with each cell starting at the same x in both, found by pushing
    cells right until neither strip moves them further."""
    lower, upper = strips_of(cells)
    cell_of = {i.name: n for n, cell in enumerate(cells) for i in cell}
    starts = {}
    for _ in range(8):
        plans = [lay_strip(lower, LOWER, cell_of, starts), lay_strip(upper, UPPER, cell_of, starts)]
        merged = {}
        for plan in plans:
            for cell, x in plan[2].items():
                merged[cell] = max(merged.get(cell, x), x)
        if all(abs(merged[cell] - starts.get(cell, -1.0)) < 1e-6 for cell in merged):
            break
        starts = merged
    return plans


def spread(plans, external=None, weights=None):
    """Summed squares of the x spans of the signal nets of a cluster, so that no net is left long,
    with a small charge for its width. A net that leaves the cluster is drawn to the edge that
    external gives it, towards the spine or a neighbour."""
    width = max(plans[0][3], plans[1][3])
    ends = {}
    pins = plans[0][1] + plans[1][1]
    pins += [(net, width if (external or {})[net] == "right" else 0.0) for net in {net for net, _ in pins} & set(external or {})]
    for net, x in pins:
        if net not in SUPPLIES:
            low, high = ends.get(net, (x, x))
            ends[net] = (min(low, x), max(high, x))
    return sum((weights or {}).get(net, 1.0) * (high - low) ** 2 for net, (low, high) in ends.items()) / 50.0 + 0.2 * width


def cells_of(instances):
    """Channel-connected groups of a cluster: devices joined through their sources and drains, rails
    aside, in the schematic's order. A MIM joins the group of its first net that one has."""
    mosfets = [i for i in instances if i.kind != "mim"]
    count = Counter(net for i in mosfets for net in (i.nets[0], i.nets[2]))
    rails = {net for net, n in count.items() if n >= RAIL_LEAST} | set(SUPPLIES)
    parent = list(range(len(instances)))

    def find(k):
        while parent[k] != k:
            k = parent[k]
        return k

    first = {}
    for k, instance in enumerate(instances):
        channel = (instance.nets[0], instance.nets[2]) if instance.kind != "mim" else ()
        for net in channel:
            if net in rails:
                continue
            if net in first:
                parent[find(k)] = find(first[net])
            else:
                first[net] = k
    for k, instance in enumerate(instances):
        if instance.kind == "mim":
            joined = next((first[net] for net in instance.nets if net in first), None)
            if joined is not None:
                parent[find(k)] = find(joined)
    cells = {}
    for k, instance in enumerate(instances):
        cells.setdefault(find(k), []).append(instance)
    return list(cells.values())


def strips_of(cells):
    """Nfets in the lower strip and pfets and MIMs in the upper one, cell by cell, each cell's
    devices grouped by well. Small nfets on the substrate join the upper strip, so that they do not
    split the pockets below."""
    lower, upper = [], []
    for n, cell in enumerate(cells):
        ordered = sorted(cell, key=lambda i: (i.kind == "mim", well_of(i)[0], well_of(i)[1], cell.index(i)))
        if n % 2:
            # Every other cell is reversed, so that neighbours meet on like wells, which then merge.
            ordered.reverse()
        for instance in ordered:
            small = well_of(instance)[0] == "sub" and instance.width * instance.copies <= SMALL_NFET
            (lower if instance.kind == "n" and not small else upper).append(instance)
    return lower, upper


def rough_order(cells, external, weights):
    """Every order of up to PERMUTED cells, each cell reduced to its width and the nets at its centre."""
    if len(cells) > PERMUTED:
        return cells
    widths, nets = [], []
    for cell in cells:
        plans = lay_cluster([cell])
        widths.append(max(plans[0][3], plans[1][3]) + 2.0)
        nets.append({net for net, _ in plans[0][1] + plans[1][1] if net not in SUPPLIES})
    every = set().union(*nets)
    outside = every & set(external)
    best = None
    for order in itertools.permutations(range(len(cells))):
        x, centres = 0.0, {}
        for n in order:
            centres[n] = x + widths[n] / 2
            x += widths[n]
        cost = 0.0
        for net in every:
            where = [centres[n] for n in order if net in nets[n]]
            if net in outside:
                where.append(x if external[net] == "right" else 0.0)
            cost += weights.get(net, 1.0) * (max(where) - min(where)) ** 2
        if best is None or cost < best[0] - 1e-9:
            best = (cost, order)
    return [cells[n] for n in best[1]]


def arrange(instances, external=None):
    """The cells in the order that keeps the signal nets shortest: a local search over swaps and
    moves of single cells, from the schematic's order and from the best rough order."""
    cells = cells_of(instances)
    count = len(cells)
    weights = {instance.nets[0]: BOOTSTRAP_WEIGHT for instance in instances if instance.kind == "mim"}
    best = None
    for order in (cells, rough_order(cells, external or {}, weights)):
        cost = spread(lay_cluster(order), external, weights)
        improved = True
        while improved:
            improved = False
            reach = count if count <= SEARCHED else MOVE_REACH
            for source in range(count):
                for target in range(max(0, source - reach), min(count, source + reach + 1)):
                    if source == target:
                        continue
                    for move in ("swap", "insert"):
                        trial = order[:]
                        if move == "swap":
                            trial[source], trial[target] = trial[target], trial[source]
                        else:
                            trial.insert(target, trial.pop(source))
                        trial_cost = spread(lay_cluster(trial), external, weights)
                        if trial_cost < cost - 1e-6:
                            order, cost, improved = trial, trial_cost, True
        if best is None or cost < best[0]:
            best = (cost, order)
    return best[1]


class Item:
    """One well group or MIM plate, drawn in its own cell with its face (the edge towards the channel) at y = face."""

    def __init__(self, layout, name, well, members, style, at=None):
        self.well, self.members = well, members
        d = Drawing(layout, name)
        self.cell = d.cell
        if well[0] == "mim":
            instance = members[0]
            side, length = instance.width, instance.length
            for copy in range(instance.copies):
                x = copy * (side + MIM_GAP)
                mim_plate(d, x, -length, side, height=length)
                if copy:
                    d.rect(METALS["met3"], x - MIM_GAP - 0.2, -length - 0.2, x + 0.2, 0.2)
                    d.rect(METALS["met4"], x - MIM_GAP - 1.0, -length / 2 - min(2.0, length / 2 - 0.2), x + 1.0,
                           -length / 2 + min(2.0, length / 2 - 0.2))
            bottom, top = mim_drops(instance)
            self.pins = [(instance.nets[1], bottom, 0.0, "met3"), (instance.nets[0], top, 0.0, "met4")]
            self.left, self.right, self.face = -0.2, mim_span(instance) + 0.2, 0.0
        else:
            devices = [(i.kind, *fingers_of(i)[:1], i.length, fingers_of(i)[1], i.nets[:3]) for i in members]
            self.devices = devices
            pins = well_group(d, well[0], well[1], devices, style, at)
            _, _, right = group_plan(well[0], devices, style, at)
            self.left, self.right = group_extent(well[0], right)
            self.face = max(width for _, width, _, _, _ in devices) + GATE_BAR[1] + 0.4
            self.pins = [(net, x, y, "met1") for net, x, y in pins]
        box = self.cell.dbbox()
        self.depth = self.face - box.bottom  # from the face back to the far edge


class Cluster:
    def __init__(self, layout, name, instances, external=None):
        self.strips = []
        for side, (placed, _, _, width) in enumerate(lay_cluster(arrange(instances, external))):
            style = (LOWER, UPPER)[side]
            items = [(Item(layout, f"{name}_{side}_{n}", well, members, style, at), origin)
                     for n, (well, members, origin, at) in enumerate(placed)]
            self.strips.append((items, width))
        self.width = max(width for _, width in self.strips)


def clusters_of(instances):
    """The ring's sections form one cluster. Every other commented group is a cluster of its own, in
    the schematic's order."""
    ring = [i for i in instances if i.section in RING_SECTIONS]
    others = {}
    for instance in instances:
        if instance.section not in RING_SECTIONS:
            others.setdefault(instance.cluster, []).append(instance)
    return ([ring] if ring else []) + [others[key] for key in sorted(others)]


def place_row(d, row, base, spine, labelled):
    """Draws one row of clusters with its lower strip's face at y = base; returns the row's top."""
    # PINS
    lower, upper, drops = [], [], []
    x = 0.0
    for cluster in row:
        for side, (items, _) in enumerate(cluster.strips):
            for item, item_x in items:
                for net, px, py, metal in item.pins:
                    if side == 0:
                        lower.append((net, x + item_x + px, py - item.face))
                    elif metal == "met1":
                        upper.append((net, x + item_x + px, item.face - py))
                    else:
                        drops.append((net, x + item_x + px, metal))
        x += cluster.width + CLUSTER_GAP
    nets = sorted({net for net, *_ in lower + upper + drops})
    ends = {net: [px for name, px, *_ in lower + upper + drops if name == net] for net in nets}
    for net in nets:
        if net in spine:
            ends[net].append(spine[net])

    # TRACKS
    # Short nets take the tracks nearest the lower strip, and nets whose spans do not overlap share one.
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
        heights[net] = n
    pull = {net: sum(1 for name, *_ in upper + drops if name == net) - sum(1 for name, *_ in lower if name == net)
            for net in nets}
    order = sorted(range(len(tracks)), key=lambda n: (sum(pull[net] for net in nets if heights[net] == n)
                                                      / sum(1 for net in nets if heights[net] == n), n))
    level = {track: position for position, track in enumerate(order)}
    heights = {net: base + TRACK_MARGIN + TRACK_PITCH * level[n] for net, n in heights.items()}
    margin = MIM_MARGIN if drops else TRACK_MARGIN
    upper_face = max(base + TRACK_MARGIN + margin + TRACK_PITCH * (len(tracks) - 1), base + CHANNEL_LEAST)

    # CELLS
    x, top = 0.0, upper_face
    for cluster in row:
        for side, (items, _) in enumerate(cluster.strips):
            for item, item_x in items:
                if side == 0:
                    move = db.DCplxTrans(1, 0, False, snap(x + item_x), snap(base - item.face))
                else:
                    move = db.DCplxTrans(1, 0, True, snap(x + item_x), snap(upper_face + item.face))
                    top = max(top, upper_face + item.depth)
                d.cell.insert(db.DCellInstArray(item.cell.cell_index(), move))
        x += cluster.width + CLUSTER_GAP

    # WIRES
    for net in nets:
        d.wire("met2", min(ends[net]), heights[net], max(ends[net]), heights[net], 0.38)
    for net, px, py in lower:
        d.wire("met1", px, base + py, px, heights[net], 0.29)
        d.via(px, heights[net], "met1", "met2")
    for net, px, py in upper:
        d.via(px, upper_face + py, "met1", "met3", pads=RISER_PAD)
        d.wire("met3", px, heights[net], px, upper_face + py, 0.3)
        d.via(px, heights[net], "met2", "met3", pads=RISER_PAD)
    for net, px, metal in drops:
        d.via(px, heights[net], "met2", metal)
        d.wire(metal, px, heights[net], px, upper_face + 1.0, 0.6 if metal == "met3" else 0.8)
    for net in nets:
        if net in spine:
            d.via(spine[net], heights[net], "met2", "met3")
        if net not in labelled:
            d.label("met2", net, min(ends[net]) + 0.1, heights[net])
            labelled.add(net)
    return top, heights


def truss_ro(layout, schematic="circuits/truss_ro.spice"):
    instances = read_subcircuit(schematic, "truss_ro")
    groups = clusters_of(instances)

    # ROWS
    # The ring shares its row only with the cluster that takes most of its nets (the first driver
    # stage), placed on its left, so that its channel stays short. The other clusters follow in the
    # schematic's order and wrap to a new row beyond ROW_WIDTH. Nets that leave a cluster are
    # pulled towards the spine on the left, or towards the ring and its partner.
    partner = None
    if any(instance.section in RING_SECTIONS for instance in instances) and len(groups) > 1:
        ring = {net for instance in groups[0] for net in instance.nets} - set(SUPPLIES)
        shared = [len(ring & {net for instance in group for net in instance.nets}) for group in groups[1:]]
        partner = 1 + shared.index(max(shared))
    clusters = []
    for n, group in enumerate(groups):
        inside = {net for instance in group for net in instance.nets}
        sides = {}
        for m, other in enumerate(groups):
            if other is not group:
                towards = "right" if (n, m) == (partner, 0) else "left"
                for net in inside & {net for instance in other for net in instance.nets}:
                    sides[net] = "right" if towards == "right" or sides.get(net) == "right" else "left"
        clusters.append(Cluster(layout, f"cluster{n}", group, sides))
    rows = [[]]
    others = clusters
    if partner is not None:
        rows = [[clusters[partner], clusters[0]], []]
        others = [cluster for n, cluster in enumerate(clusters) if n not in (0, partner)]
    for cluster in others:
        width = sum(c.width + CLUSTER_GAP for c in rows[-1]) + cluster.width
        if rows[-1] and width > ROW_WIDTH:
            rows.append([])
        rows[-1].append(cluster)

    # SPINE
    # A net in more than one row rises on met3 left of the rows, where the ring's taps and the first
    # driver stage are.
    found = {}
    for n, row in enumerate(rows):
        for cluster in row:
            for items, _ in cluster.strips:
                for item, _ in items:
                    for pin in item.pins:
                        found.setdefault(pin[0], set()).add(n)
    shared = sorted((net for net, where in found.items() if len(where) > 1), key=lambda net: (min(found[net]), net))
    spine = {net: -2.0 - SPINE_PITCH * n for n, net in enumerate(shared)}

    d = Drawing(layout, "truss_ro")
    base, labelled, levels = 0.0, set(), {}
    for n, row in enumerate(rows):
        depth = max(item.depth for cluster in row for item, _ in cluster.strips[0][0]) if any(
            cluster.strips[0][0] for cluster in row) else 0.0
        if n:
            base = top + WELL_CLEARANCE + depth
        top, heights = place_row(d, row, base, spine, labelled)
        for net, height in heights.items():
            levels.setdefault(net, []).append(height)
    for net, x in spine.items():
        d.wire("met3", x, min(levels[net]), x, max(levels[net]), 0.4)
    d.cell.flatten(True)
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
