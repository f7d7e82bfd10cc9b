"""CITRAL front-end layout"""

import argparse
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, enclosure below (short, long side), enclosure above (short, long side)
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.2, 0.2),
    "via3": (0.2, 0.2),
}
STACK = [("li", "mcon", "met1", (0.0, 0.0), (0.03, 0.06)),
         ("met1", "via1", "met2", (0.055, 0.085), (0.055, 0.085)),
         ("met2", "via2", "met3", (0.04, 0.085), (0.065, 0.065)),
         ("met3", "via3", "met4", (0.06, 0.09), (0.065, 0.065))]
METALS = ["li", "met1", "met2", "met3", "met4"]


def snap(value):
    return round(value / GRID) * GRID


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Layout:
    """One cell being drawn, with the shapes kept by layer."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} shape {box}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        return box

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def place(self, child, x, y, ports=None):
        """Place a region's cell at x, y and return its ports moved with it."""
        self.cell.add(gdstk.Reference(child.cell, (snap(x), snap(y))))
        return {name: (layer, box.moved(snap(x), snap(y))) for name, (layer, box) in (ports or {}).items()}

    def pin(self, layer, text, box):
        self.rect(layer, box)
        self.label(layer, text, box.cx, box.cy)

    # cuts

    def cuts(self, cut, box):
        """Fill a box with an array of cuts, centred, and return their bounding box."""
        size, space = CUTS[cut]
        pitch = size + space
        columns = max(1, int((box.width - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.height - size) / pitch + 1e-6) + 1)
        if box.width < size - 1e-6 or box.height < size - 1e-6:
            raise ValueError(f"{cut} does not fit in {box}")
        x0 = snap(box.cx - ((columns - 1) * pitch + size) / 2)
        y0 = snap(box.cy - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                self.rect(cut, Box(x0 + column * pitch, y0 + row * pitch,
                                   x0 + column * pitch + size, y0 + row * pitch + size))
        return Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)

    def via(self, box, bottom, top):
        """Join two metals over a box with every via between, each layer enclosing its cuts."""
        low, high = METALS.index(bottom), METALS.index(top)
        tall = box.height > box.width
        for below, cut, above, enclose_below, enclose_above in STACK[low:high]:
            short = max(enclose_below[0], enclose_above[0])
            long = max(enclose_below[1], enclose_above[1])
            area = self.cuts(cut, box.grow(-short, -long) if tall else box.grow(-long, -short))
            for layer, (a, b) in ((below, enclose_below), (above, enclose_above)):
                grown = area.grow(a, b) if tall else area.grow(b, a)
                self.rect(layer, Box(min(grown.x0, box.x0), min(grown.y0, box.y0),
                                     max(grown.x1, box.x1), max(grown.y1, box.y1)))

# devices

STRIP = 0.29          # source or drain strip between gates, one licon column
HEAD_GAP = 0.23       # gate contact bar above the diffusion
BAR = 0.33            # gate contact bar, one licon with its poly enclosure


def column(layout, cut, x0, x1, y0, y1):
    """One column of cuts of a kind between y0 and y1, centred in x."""
    size, space = CUTS[cut]
    return layout.cuts(cut, Box((x0 + x1 - size) / 2, y0, (x0 + x1 + size) / 2, y1))


def mosfet(layout, x0, y0, w, l, fingers=1, kind="n", lvt=False, gates="top"):
    """Draw a multi-finger transistor with its diffusion's lower left corner at x0, y0.

    Returns the met1 strip of every source and drain (even strips are one terminal,
    odd strips the other) and the met1 gate bars.
    """
    pitch = l + STRIP
    diff = layout.rect("diff", Box(x0, y0, x0 + fingers * pitch + STRIP, y0 + w))
    layout.rect("nsdm" if kind == "n" else "psdm", diff.grow(0.125))
    if lvt:
        layout.rect("lvtn", diff.grow(0.18, 0.31))
    if kind == "p":
        layout.rect("nwell", diff.grow(0.2))

    # gates and their contact bars
    bars = []
    sides = {"top": [1], "bottom": [-1], "both": [1, -1]}[gates]
    gate_x0 = x0 + STRIP
    gate_x1 = x0 + fingers * pitch
    bar_x0 = min(gate_x0, (gate_x0 + gate_x1 - BAR) / 2)
    bar_x1 = max(gate_x1, (gate_x0 + gate_x1 + BAR) / 2)
    poly_y0, poly_y1 = y0 - 0.13, y0 + w + 0.13
    for side in sides:
        if side > 0:
            bar = Box(bar_x0, y0 + w + HEAD_GAP, bar_x1, y0 + w + HEAD_GAP + BAR)
            poly_y1 = bar.y1
        else:
            bar = Box(bar_x0, y0 - HEAD_GAP - BAR, bar_x1, y0 - HEAD_GAP)
            poly_y0 = bar.y0
        layout.rect("poly", bar)
        cuts = layout.cuts("licon", Box(bar.x0 + 0.05, bar.y0 + 0.08, bar.x1 - 0.05, bar.y1 - 0.08))
        layout.rect("npc", cuts.grow(0.1))
        li = layout.rect("li", Box(cuts.x0 - 0.08, bar.y0, cuts.x1 + 0.08, bar.y1))
        mcons = layout.cuts("mcon", li)
        bars.append(layout.rect("met1", Box(mcons.x0 - 0.06, bar.y0, mcons.x1 + 0.06, bar.y1)))
    for finger in range(fingers):
        gate_x = x0 + STRIP + finger * pitch
        layout.rect("poly", Box(gate_x, poly_y0, gate_x + l, poly_y1))

    # source and drain strips
    strips = []
    for strip in range(fingers + 1):
        sx = x0 + strip * pitch
        cuts = column(layout, "licon", sx, sx + STRIP, y0 + 0.06, y0 + w - 0.06)
        li = layout.rect("li", Box(cuts.x0, cuts.y0 - 0.08, cuts.x1, cuts.y1 + 0.08))
        mcons = column(layout, "mcon", sx, sx + STRIP, li.y0, li.y1)
        top = mcons.y1 + 0.06 if "top" in gates or gates == "both" else max(mcons.y1 + 0.06, mcons.y0 - 0.06 + 0.33)
        bottom = min(mcons.y0 - 0.06, top - 0.33)
        if gates == "both" or gates == "bottom":
            bottom = mcons.y0 - 0.06
            if gates == "bottom":
                top = max(mcons.y1 + 0.06, bottom + 0.33)
        strips.append(layout.rect("met1", Box(sx + STRIP / 2 - 0.13, bottom, sx + STRIP / 2 + 0.13, top)))
    return {"diff": diff, "strips": strips, "gates": bars}


def tap(layout, box, kind="p"):
    """Body tap: p+ tap in the substrate or n+ tap in an n-well, tied up to met1."""
    layout.rect("tap", box)
    layout.rect("psdm" if kind == "p" else "nsdm", box.grow(0.125))
    if kind == "n":
        layout.rect("nwell", box.grow(0.18))
    inner = box.grow(-0.12)
    if inner.width >= inner.height:
        cuts = layout.cuts("licon", Box(inner.x0, box.cy - 0.085, inner.x1, box.cy + 0.085))
        li = layout.rect("li", Box(cuts.x0 - 0.08, cuts.y0, cuts.x1 + 0.08, cuts.y1))
    else:
        cuts = layout.cuts("licon", Box(box.cx - 0.085, inner.y0, box.cx + 0.085, inner.y1))
        li = layout.rect("li", Box(cuts.x0, cuts.y0 - 0.08, cuts.x1, cuts.y1 + 0.08))
    mcons = layout.cuts("mcon", li)
    return layout.rect("met1", mcons.grow(0.06))


def guard_ring(layout, box, kind="p", width=0.41):
    """Tap ring whose inner edge is the given box."""
    outer = box.grow(width)
    sides = [Box(outer.x0, outer.y0, outer.x1, box.y0), Box(outer.x0, box.y1, outer.x1, outer.y1),
             Box(outer.x0, box.y0, box.x0, box.y1), Box(box.x1, box.y0, outer.x1, box.y1)]
    for side in sides:
        tap(layout, side, kind)
    layout.rect("met1", Box(outer.x0, outer.y0, outer.x1, box.y0))
    layout.rect("met1", Box(outer.x0, box.y1, outer.x1, outer.y1))
    layout.rect("met1", Box(outer.x0, outer.y0, box.x0, outer.y1))
    layout.rect("met1", Box(box.x1, outer.y0, outer.x1, outer.y1))
    return outer


def resistor(layout, x0, y0, w, l, vertical=False, implants=True):
    """res_high_po body of w by l with its two contact heads; returns the heads' met1.

    Resistors closer than the implant spacing share implants drawn by resistor_implants.
    """
    head = 2.08
    total = l + 2 * head
    slots = max(1, int((w - 0.4 + 0.22) / 0.41 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.22

    def box(a0, b0, a1, b1):
        return Box(x0 + b0, y0 + a0, x0 + b1, y0 + a1) if vertical else Box(x0 + a0, y0 + b0, x0 + a1, y0 + b1)

    poly = layout.rect("poly", box(0, 0, total, w))
    layout.rect("polyres", box(head, 0, head + l, w))
    if implants:
        resistor_implants(layout, poly)
    heads = []
    first = (w - span) / 2
    for start in (head - 2.0, head + l):
        for slot in range(slots):
            b0 = first + slot * 0.41
            layout.rect("licon", box(start, b0, start + 2.0, b0 + 0.19))
        li = layout.rect("li", box(start - 0.08, first, start + 2.08, first + span))
        mcons = layout.cuts("mcon", li)
        heads.append(layout.rect("met1", mcons.grow(0.06)))
    return heads


def resistor_implants(layout, poly):
    """Implants over the poly of one resistor or the bounding box of a group."""
    for implant in ("rpm", "psdm"):
        layout.rect(implant, poly.grow(0.2))
    layout.rect("npc", poly.grow(0.095))


def mim(layout, x0, y0, size=5.0):
    """cap_mim_m3_1 unit of size by size; returns its met3 bottom plate and met4 top plate."""
    capm = layout.rect("capm", Box(x0, y0, x0 + size, y0 + size))
    bottom = layout.rect("met3", capm.grow(0.2))
    top = layout.rect("met4", capm.grow(-0.195))
    layout.cuts("via3", capm.grow(-0.4))
    return bottom, top


# wiring

def strap(layout, strips, layer, y0, y1, pick):
    """Run a horizontal strap over strips and drop a via onto the picked ones."""
    chosen = [strip for index, strip in enumerate(strips) if pick(index)]
    x0 = min(strip.x0 for strip in chosen)
    x1 = max(strip.x1 for strip in chosen)
    for strip in chosen:
        layout.via(Box(strip.x0, y0, strip.x1, y1), "met1", layer)
    return layout.rect(layer, Box(x0, y0, x1, y1))


# trial cell

def draw_trial():
    """Trial of multi-finger devices, strings, MIM arrays and rings."""
    layout = Layout("layout_trial")

    # nfet of four fingers in a p ring
    n = mosfet(layout, 2.0, 2.0, 2.0, 0.15, fingers=4)
    strap(layout, n["strips"], "met2", 2.2, 2.7, lambda index: index % 2 == 0)
    drain = strap(layout, n["strips"], "met2", 3.3, 3.8, lambda index: index % 2 == 1)
    ring = guard_ring(layout, Box(0.8, 0.8, n["diff"].x1 + 1.2, n["gates"][0].y1 + 1.0), "p")
    layout.rect("met2", Box(ring.x0, 2.2, n["diff"].x0 + 0.3, 2.7))
    layout.via(Box(ring.x0, 2.2, ring.x0 + 0.41, 2.7), "met1", "met2")
    layout.pin("met2", "d", Box(drain.x1, 3.3, drain.x1 + 1.5, 3.8))
    gate = n["gates"][0]
    layout.pin("met1", "g", Box(gate.x0, gate.y0, gate.x1 + 1.0, gate.y1))
    layout.pin("met1", "vss", Box(ring.x0, ring.y0, ring.x0 + 0.41, ring.y0 + 0.41))


    # pfet of two fingers contacted at both ends, in an n ring
    x = ring.x1 + 3.0
    p = mosfet(layout, x, 2.5, 3.0, 0.15, fingers=2, kind="p", gates="both")
    well = Box(x - 1.0, 1.2, p["diff"].x1 + 1.0, p["gates"][0].y1 + 0.8)
    nring = guard_ring(layout, well, "n")
    layout.rect("nwell", nring.grow(0.18))
    strap(layout, p["strips"], "met2", 2.7, 3.2, lambda index: index % 2 == 1)
    layout.rect("met2", Box(drain.x1, 3.3, p["strips"][1].x1, 3.8))
    layout.rect("met2", Box(p["strips"][1].x0, 3.2, p["strips"][1].x1, 3.8))
    strap(layout, p["strips"], "met2", 4.6, 5.1, lambda index: index % 2 == 0)
    layout.rect("met2", Box(p["strips"][2].x0, 4.6, nring.x1, 5.1))
    layout.via(Box(nring.x1 - 0.41, 4.6, nring.x1, 5.1), "met1", "met2")
    layout.pin("met1", "vdd", Box(nring.x1 - 0.41, nring.y0, nring.x1, nring.y0 + 0.41))
    layout.pin("met1", "gp", p["gates"][0])

    # lvt nfet of two fingers
    lvt = mosfet(layout, 2.0, 7.5, 1.0, 0.15, fingers=2, lvt=True)
    source = strap(layout, lvt["strips"], "met2", 7.55, 7.95, lambda index: index % 2 == 0)
    layout.pin("met2", "ls", source)
    layout.pin("met1", "ld", lvt["strips"][1])
    layout.pin("met1", "lg", lvt["gates"][0])

    # string of three w 1 segments, folded
    y = 12.0
    segments = [resistor(layout, 2.0, y + row * 1.6, 1.0, 3.0, implants=False) for row in range(3)]
    resistor_implants(layout, Box(2.0, y, 2.0 + 3.0 + 4.16, y + 2 * 1.6 + 1.0))
    for row in range(2):
        side = 1 if row % 2 == 0 else 0
        upper, lower = segments[row + 1][side], segments[row][side]
        layout.rect("met1", Box(lower.x0, lower.y0, lower.x1, upper.y1))
    layout.pin("met1", "ra", segments[0][0])
    layout.pin("met1", "rb", segments[2][1])

    # two w 2 segments in parallel
    pair = [resistor(layout, 12.0 + column * 2.6, 12.0, 2.0, 2.4, vertical=True, implants=False) for column in range(2)]
    resistor_implants(layout, Box(12.0, 12.0, 12.0 + 2.6 + 2.0, 12.0 + 2.4 + 4.16))
    for end in range(2):
        layout.rect("met1", Box(pair[0][end].x0, pair[0][end].y0, pair[1][end].x1, pair[1][end].y1))
    layout.pin("met1", "pa", pair[0][0])
    layout.pin("met1", "pb", pair[0][1])

    # MIM array of two by two units on shared plates, top plate up to met1
    x, y = 2.0, 22.0
    for row in range(2):
        for col in range(2):
            mim(layout, x + col * 6.0, y + row * 6.0)
    layout.rect("met3", Box(x - 0.2, y - 0.2, x + 11.2, y + 11.2))
    layout.rect("met4", Box(x + 4.5, y + 0.195, x + 6.5, y + 10.805))
    layout.rect("met4", Box(x + 0.195, y + 4.5, x + 10.805, y + 6.5))
    layout.rect("met4", Box(x + 10.8, y + 4.5, x + 14.0, y + 6.5))
    layout.via(Box(x + 12.6, y + 4.5, x + 14.0, y + 6.5), "met1", "met4")
    layout.pin("met1", "ct", Box(x + 12.6, y + 4.5, x + 14.0, y + 6.5))
    layout.via(Box(x + 3.0, y - 1.4, x + 6.0, y - 0.2), "met1", "met3")
    layout.rect("met3", Box(x + 3.0, y - 0.6, x + 6.0, y - 0.2))
    layout.pin("met1", "cb", Box(x + 3.0, y - 1.4, x + 6.0, y - 0.2))

    # MOS decoupling unit, gate on vdd pin, channel on the ring's ground
    unit = mosfet(layout, 20.0, 2.0, 20.0, 5.0, gates="both")
    layout.pin("met1", "dg", unit["gates"][0])
    strap(layout, unit["strips"], "met2", 2.2, 2.7, lambda index: True)
    outer = guard_ring(layout, Box(18.8, 0.8, unit["diff"].x1 + 1.2, unit["gates"][0].y1 + 1.0), "p")
    layout.rect("met2", Box(outer.x0, 2.2, unit["strips"][0].x0, 2.7))
    layout.via(Box(outer.x0, 2.2, outer.x0 + 0.41, 2.7), "met1", "met2")
    layout.rect("met1", Box(ring.x0, ring.y0 - 0.4, outer.x1, ring.y0))

    # one 20 by 20 MIM, top plate up to met1 beyond the capm spacing
    x, y = 32.0, 2.0
    mim(layout, x, y, 20.0)
    layout.rect("met4", Box(x + 19.0, y + 8.0, x + 24.0, y + 12.0))
    layout.via(Box(x + 21.5, y + 8.0, x + 24.0, y + 12.0), "met1", "met4")
    layout.pin("met1", "bt", Box(x + 21.5, y + 8.0, x + 24.0, y + 12.0))
    layout.via(Box(x + 3.0, y - 1.6, x + 6.0, y - 0.2), "met2", "met3")
    layout.rect("met2", Box(outer.x1 - 0.41, y - 1.6, x + 6.0, y - 0.8))
    layout.via(Box(outer.x1 - 0.41, y - 1.6, outer.x1, y - 0.8), "met1", "met2")
    return layout


# regions
# Each region is drawn from its own origin with its own taps and guard rings, and
# returns its cell and its ports as (layer, box). The top level places it and joins
# the ports, and a region drawn alone gets its ports labelled for its own LVS.


# TIA and replica region

TIA_MAIN = [(3.0, 15.0), (2.0, 10.0), (2.0, 10.0)]
TIA_LOAD = 0.34
TIA_RAIL = 1.9        # gate rail's outer edge left of a column's diffusion
TIA_SLOT_GAP = 1.6    # between device slots, room for two facing gate bars
TIA_STRAP = 6.0       # height of the supply straps along the bottom edge


def tia_widths(wn, wp):
    """Finger widths of one stage: switch, amplifier and load of each type."""
    return {"sp": wp * (1 + TIA_LOAD), "ap": wp, "lp": wp * TIA_LOAD,
            "ln": wn * TIA_LOAD, "an": wn, "sn": wn * (1 + TIA_LOAD)}


def tia_slots(base):
    """Top edge of every device slot and the rings' inner edges, from the p ring's inner bottom up.

    Below the amplifier pfet, 0.3 um above the n ring, runs the stage's output strap.
    """
    largest = tia_widths(*TIA_MAIN[0])
    tops = {}
    y = base + 0.9
    for name in ("sn", "ln", "an"):
        y += largest[name]
        tops[name] = y
        y += TIA_SLOT_GAP
    p_top = tops["an"] + 0.56 + 0.8
    n_bottom = p_top + 0.41 + 1.0 + 0.41
    y = n_bottom + 0.56 + 0.8 + 1.0
    for name in ("ap", "lp", "sp"):
        y += largest[name]
        tops[name] = y
        y += TIA_SLOT_GAP
    return tops, p_top, n_bottom, tops["sp"] + 0.56 + 0.8


def tia_on_strip(layout, strip, y0=-1e3, y1=1e3):
    """Via from a met1 strip to met2 over the part of it between y0 and y1."""
    layout.via(Box(strip.x0, max(y0, strip.y0), strip.x1, min(y1, strip.y1)), "met1", "met2")


def tia_column(layout, x0, tops, wn, wp, fingers, ends):
    """One inverter stage as a column, pfets over nfets, drains on the odd strips."""
    widths = tia_widths(wn, wp)
    device = {}
    for name, kind, gates in (("sp", "p", "both"), ("lp", "p", "both"), ("ap", "p", "both"),
                              ("an", "n", "top"), ("ln", "n", "top"), ("sn", "n", "top")):
        w = widths[name]
        device[name] = mosfet(layout, x0, tops[name] - w, w, 0.15, fingers, kind, gates=gates)
    width = fingers * (0.15 + STRIP) + STRIP
    left = (x0 - TIA_RAIL, x0 - TIA_RAIL + 0.5)
    right = (x0 + width + 0.5, x0 + width + 1.0)
    sp, ap, lp, ln, an, sn = (device[name] for name in ("sp", "ap", "lp", "ln", "an", "sn"))
    even = range(0, fingers + 1, 2)
    odd = range(1, fingers + 1, 2)

    # run the gate bars out to the rails
    for name in ("sp", "ap", "an", "sn"):
        for bar in device[name]["gates"]:
            layout.rect("met1", Box(left[0], bar.y0, bar.x1, bar.y1))
    for name in ("lp", "ln"):
        for bar in device[name]["gates"]:
            layout.rect("met1", Box(bar.x0, bar.y0, right[1], bar.y1))
    top_bar, bottom_bar = sp["gates"]
    layout.rect("met1", Box(left[0], bottom_bar.y0, left[1], top_bar.y1))

    # join the switch drains to the load and amplifier sources
    strips = sp["strips"]
    node = layout.rect("met2", Box(strips[0].x0, sp["diff"].y0 + 0.1, strips[-1].x1, sp["diff"].y0 + 0.7))
    for index in odd:
        tia_on_strip(layout, strips[index], node.y0, node.y1)
    reach = ap["diff"].y1 - 1.0
    for index in even:
        strip = lp["strips"][index]
        layout.rect("met2", Box(strip.x0, reach, strip.x1, node.y1))
        tia_on_strip(layout, strip)
        tia_on_strip(layout, ap["strips"][index], reach)

    # take the switch sources up to the ring
    for index in even:
        strip = strips[index]
        layout.rect("met2", Box(strip.x0, node.y1 + 0.3, strip.x1, ends["vdd"]))
        tia_on_strip(layout, strip, node.y1 + 0.3)

    # tie the load drains to their own gate bars, which reach the output rail
    top_bar, bottom_bar = lp["gates"]
    for index in odd:
        strip = lp["strips"][index]
        for y0, y1, bar in ((strip.y1 - 0.5, top_bar.y1, top_bar), (bottom_bar.y0, strip.y0 + 0.5, bottom_bar)):
            layout.rect("met2", Box(strip.x0, y0, strip.x1, y1))
            tia_on_strip(layout, strip, y0, y1)
            layout.via(Box(strip.x0, bar.y0, strip.x1, bar.y1), "met1", "met2")
    for index in odd:
        strip = ln["strips"][index]
        bar = ln["gates"][0]
        layout.rect("met2", Box(strip.x0, strip.y0, strip.x1, bar.y1))
        tia_on_strip(layout, strip)
        layout.via(Box(strip.x0, bar.y0, strip.x1, bar.y1), "met1", "met2")

    # Run the output verticals only from the foot of the amplifier pfet to the
    # head of the amplifier nfet, so that they lie beside no source strip.
    reach = ap["diff"].y0 + 1.0
    foot = an["diff"].y1 - 1.0
    for index in odd:
        strip = ap["strips"][index]
        layout.rect("met2", Box(strip.x0, foot, strip.x1, reach))
        tia_on_strip(layout, strip, -1e3, reach)
        tia_on_strip(layout, an["strips"][index], foot)
    layout.rect("met2", Box(ap["strips"][1].x0, ends["out"], right[1], ends["out"] + 0.6))
    layout.via(Box(right[0], ends["out"], right[1], ends["out"] + 0.6), "met1", "met2")

    # join the switch drains to the amplifier and load sources
    strips = sn["strips"]
    node = layout.rect("met2", Box(strips[0].x0, sn["diff"].y1 - 0.7, strips[-1].x1, sn["diff"].y1 - 0.1))
    for index in odd:
        tia_on_strip(layout, strips[index], node.y0, node.y1)
    reach = an["diff"].y0 + 1.0
    for index in even:
        strip = ln["strips"][index]
        layout.rect("met2", Box(strip.x0, node.y0, strip.x1, reach))
        tia_on_strip(layout, strip)
        tia_on_strip(layout, an["strips"][index], -1e3, reach)

    # take the switch sources down to the ring
    for index in even:
        strip = strips[index]
        layout.rect("met1", Box(strip.x0, ends["vss"], strip.x1, strip.y1))
    return {"left": left, "right": right, "device": device}


def tia_block(layout, x0, base, fingers, last):
    """One amplifier in its two rings, from the rings' left edge.

    Returns the input rail on met2 and one met1 rail above and one below the
    rings for every stage output, the last ones reaching up to last[0] below the
    rings and last[1] above them.
    """
    tops, p_top, n_bottom, n_top = tia_slots(base)
    pitch = fingers * (0.15 + STRIP) + STRIP + 2.4
    first = x0 + 0.41 + 3.0
    inner_x1 = first + len(TIA_MAIN) * pitch - 2.4 + 1.0 + 0.8
    ends = {"vss": base - 0.2, "vdd": n_top + 0.41, "out": n_bottom + 0.3}
    columns = [tia_column(layout, first + index * pitch, tops, wn, wp, fingers, ends)
               for index, (wn, wp) in enumerate(TIA_MAIN)]

    # draw the rings, the n ring's well over every pfet
    p_ring = guard_ring(layout, Box(x0 + 0.41, base, inner_x1, p_top), "p")
    n_ring = guard_ring(layout, Box(x0 + 0.41, n_bottom, inner_x1, n_top), "n")
    layout.rect("nwell", n_ring.grow(0.18))

    # join the input gates above and below the rings
    device = columns[0]["device"]
    x = first - TIA_RAIL
    rail = layout.rect("met2", Box(x - 0.5, device["an"]["gates"][0].y0, x + 0.5, device["ap"]["gates"][0].y1))
    for name in ("ap", "an"):
        for bar in device[name]["gates"]:
            layout.via(Box(x, bar.y0, x + 0.5, bar.y1), "met1", "met2")

    # join each stage's load bars to the next stage's input bars
    rails = []
    for index, column in enumerate(columns):
        before = column["device"]
        after = columns[index + 1]["device"] if index + 1 < len(columns) else None
        x0_rail, x1_rail = column["right"]
        if after:
            upper = (ends["out"], max(after["ap"]["gates"][0].y1, before["lp"]["gates"][0].y1))
            lower = (before["ln"]["gates"][0].y0, after["an"]["gates"][0].y1)
        else:
            upper = (ends["out"], max(before["lp"]["gates"][0].y1, last[1]))
            lower = (before["ln"]["gates"][0].y0, max(before["ln"]["gates"][0].y1, last[0]))
        rails.append((layout.rect("met1", Box(x0_rail, upper[0], x1_rail, upper[1])),
                      layout.rect("met1", Box(x0_rail, lower[0], x1_rail, lower[1]))))
        layout.rect("met2", Box(x0_rail, lower[1] - 0.4, x1_rail, upper[0] + 0.6))
        if after or last[0] <= before["ln"]["gates"][0].y1:
            layout.via(Box(x0_rail, lower[1] - 0.4, x1_rail, lower[1]), "met1", "met2")
    return {"columns": columns, "tops": tops, "p": p_ring, "n": n_ring, "input": rail, "rails": rails}


def tia_line(layout, layer, y, x0, x1, stops):
    """Horizontal line on met3 from x0 to x1, with a via stack from met1 at every stop."""
    for stop in stops:
        layout.via(Box(stop.x0, y[0], stop.x1, y[1]), "met1", layer)
    return layout.rect(layer, Box(x0, y[0], x1, y[1]))


def draw_tia():
    """Main TIA, R_F and the replica with its input MIM and output filter (tia_core)."""
    layout = Layout("tia_core")
    base = TIA_STRAP + 1.0 + 0.41
    tops = tia_slots(base)[0]

    # stand R_F and the main shunts left of the main TIA
    y = tops["ln"] + 0.3
    feedback = resistor(layout, 3.6, y, 2.0, 3.6, vertical=True, implants=False)
    shunt2 = resistor(layout, 6.2, y, 1.0, 25.0, vertical=True, implants=False)
    shunt3 = resistor(layout, 7.8, y, 1.0, 25.0, vertical=True, implants=False)
    resistor_implants(layout, Box(3.6, y, 8.8, y + 25.0 + 4.16))
    layout.rect("met1", Box(shunt2[1].x0, shunt2[1].y0, shunt3[1].x1, shunt3[1].y1))
    lines = {"n1": (y + 0.2, y + 0.85), "out": (y + 1.25, y + 1.9), "pd": (y + 6.0, y + 7.5),
             "n2": (y + 27.3, y + 27.95)}

    # place the main TIA and the replica beside it
    main = tia_block(layout, 10.3, base, 8, (lines["out"][1], 0))
    replica_x = main["p"].x1 + 5.0
    rep = {"in": tops["ap"] - 1.0, "n1": tops["ap"] - 3.0, "n2": tops["ap"] - 5.0, "amp": tops["ap"] - 7.0}
    rep = {name: (value, value + 0.65) for name, value in rep.items()}
    replica = tia_block(layout, replica_x, base, 1, (0, rep["amp"][1]))
    field_x = replica["p"].x1 + 3.0

    # wire pd, n1 and n2 to R_F and the shunts
    rails = main["rails"]
    tia_line(layout, "met3", lines["n1"], shunt2[0].x0, rails[0][1].x1, [shunt2[0], rails[0][1]])
    tia_line(layout, "met3", lines["n2"], shunt2[1].x0, rails[1][0].x1, [shunt3[1], rails[1][0]])
    layout.rect("met2", Box(0, lines["pd"][0], main["input"].x1, lines["pd"][1]))
    layout.via(Box(feedback[1].x0, lines["pd"][0], feedback[1].x1, lines["pd"][1]), "met1", "met2")

    # run one enable line over the switch bars of every column
    columns = main["columns"] + replica["columns"]
    end = columns[-1]["left"][1]
    for switch, x in (("sn", 1.9), ("sp", 0.4)):
        bar = columns[0]["device"][switch]["gates"][0]
        for column in columns:
            stop = column["device"][switch]["gates"][0]
            layout.via(Box(column["left"][0], stop.y0, column["left"][1], stop.y1), "met1", "met3")
        layout.rect("met3", Box(x, bar.y0 - 0.13, end, bar.y1 + 0.13))
        layout.rect("met3", Box(x, 0, x + 1.0, bar.y1 + 0.13))

    # bring the replica nodes out to the field
    rails = replica["rails"]
    port = replica["input"]
    layout.via(Box(port.x0, rep["in"][0], port.x1, rep["in"][1]), "met2", "met3")
    channel = {name: field_x + 0.2 + index * 1.0 for index, name in enumerate(("in", "n1", "n2", "amp"))}
    starts = {"in": port.x0, "n1": rails[0][0].x0, "n2": rails[1][0].x0, "amp": rails[2][0].x0}
    stops = {"in": [], "n1": [rails[0][0]], "n2": [rails[1][0]], "amp": [rails[2][0]]}
    for name in channel:
        tia_line(layout, "met3", rep[name], starts[name], channel[name] + 0.5, stops[name])

    # fold the replica shunts, filter and R_F into one string, n2 at the middle
    x = field_x + 4.4
    top = tops["sp"] + 1.36
    rows = [resistor(layout, x, top - 1.0 - index * 1.6, 1.0, 25.0, implants=False) for index in range(16)]
    filter_y = top - 1.0 - 16 * 1.6
    output = resistor(layout, x, filter_y, 1.0, 6.6, implants=False)
    feedbacks = [resistor(layout, x, filter_y - 2.6 * (index + 1), 2.0, 2.4, implants=False) for index in range(4)]
    resistor_implants(layout, Box(x, filter_y - 2.6 * 4, x + 25.0 + 4.16, top))
    joins = [(rows[index], rows[index + 1], 1 - index % 2) for index in range(15)]
    joins += [(rows[15], output, 0), (output, feedbacks[0], 0)]
    joins += [(feedbacks[index], feedbacks[index + 1], 1 - index % 2) for index in range(3)]
    for upper, lower, side in joins:
        layout.rect("met1", Box(upper[side].x0, lower[side].y0, upper[side].x1, upper[side].y1))

    # drop the channel verticals to the string's taps
    heads = {"in": feedbacks[-1][0], "n1": rows[0][0], "n2": rows[7][0], "amp": rows[15][0]}
    for name, cx in channel.items():
        head = heads[name]
        line = rep[name]
        layout.rect("met2", Box(cx, min(line[0], head.y0), cx + 0.5, max(line[1], head.y1)))
        layout.via(Box(cx, line[0], cx + 0.5, line[1]), "met2", "met3")
        layout.rect("met1", Box(cx, head.y0, head.x0 + 0.3, head.y1))
        layout.via(Box(cx, head.y0, cx + 0.5, head.y1), "met1", "met2")

    # lay the input and filter MIMs over the field on one vss plate
    mim_x, mim_y = x + 1.3, lines["out"][0] + 2.6
    groups = {}
    for col in range(5):
        for row in range(8):
            group = "in" if col < 2 else "out"
            if (group == "in" and (col, row) == (1, 7)) or (group == "out" and row > 5):
                continue
            mim(layout, mim_x + 6.0 * col, mim_y + 6.0 * row)
            groups[(col, row)] = group
    for (col, row), group in groups.items():
        ux, uy = mim_x + 6.0 * col, mim_y + 6.0 * row
        if groups.get((col + 1, row)) == group:
            layout.rect("met4", Box(ux + 4.5, uy + 2.0, ux + 6.5, uy + 3.0))
        if groups.get((col, row + 1)) == group:
            layout.rect("met4", Box(ux + 2.0, uy + 4.5, ux + 3.0, uy + 6.5))
    plate = layout.rect("met3", Box(mim_x - 0.2, mim_y - 0.2, mim_x + 29.2, mim_y + 47.2))
    for gap in (5.1, 17.1):
        layout.rect("met2", Box(mim_x + gap, TIA_STRAP - 1.0, mim_x + gap + 0.8, mim_y + 2.5))
        layout.via(Box(mim_x + gap, mim_y - 0.2, mim_x + gap + 0.8, mim_y + 2.5), "met2", "met3")

    # tie the input MIM to the replica input in the channel
    cx = channel["in"]
    layout.via(Box(cx, rep["in"][0], cx + 0.5, rep["in"][1]), "met3", "met4")
    row_y = mim_y + 6.0 * round((rep["in"][0] - mim_y - 2.0) / 6.0) + 2.0
    layout.rect("met4", Box(cx, min(rep["in"][0], row_y), cx + 0.5, max(rep["in"][1], row_y + 1.0)))
    layout.rect("met4", Box(cx, row_y, mim_x + 1.0, row_y + 1.0))

    # take the filter output to its MIM and the right edge
    width = plate.x1 + 3.0
    out = (filter_y, filter_y + 1.0)
    head = output[1]
    layout.via(Box(head.x0, head.y0, head.x1, head.y1), "met1", "met2")
    layout.rect("met2", Box(head.x0, out[0], width, out[1]))
    tab = plate.x1 + 1.5
    layout.via(Box(tab, out[0], tab + 1.0, out[1]), "met2", "met4")
    layout.rect("met4", Box(mim_x + 24.0 + 4.5, out[0], tab + 1.0, out[1]))

    # run the TIA output from R_F through the last stage to the right edge
    tia_line(layout, "met3", lines["out"], feedback[0].x0, width, [feedback[0], shunt3[0], main["rails"][2][1]])
    layout.rect("met3", Box(main["rails"][2][1].x1 + 0.5, lines["out"][0], width, lines["out"][0] + 1.0))

    # tie the rings to the supply straps along the bottom edge
    bus = layout.rect("met2", Box(main["n"].x0, main["n"].y1 - 0.41, field_x, main["n"].y1 + 3.0))
    for block in (main, replica):
        ring = block["n"]
        layout.via(Box(ring.x0 + 0.2, ring.y1 - 0.41, ring.x1 - 0.2, ring.y1), "met1", "met2")
        gap = Box(block["p"].x1 + 0.5, TIA_STRAP + 0.3, block["p"].x1 + (4.5 if block is main else 2.5), bus.y1)
        layout.rect("met2", gap)
        layout.via(Box(gap.x0, gap.y0, gap.x1, TIA_STRAP + 1.0), "met2", "met3")
        layout.rect("met3", Box(gap.x0, 0, gap.x1, TIA_STRAP + 1.0))
        ring = block["p"]
        layout.rect("met1", Box(ring.x0, 2.0, ring.x1, ring.y0 + 0.41))
        layout.via(Box(ring.x0 + 0.2, 2.0, ring.x1 - 0.2, TIA_STRAP - 0.2), "met1", "met2")

    ports = {
        "pd": ("met2", Box(0, lines["pd"][0], 1.5, lines["pd"][1])),
        "tia_out": ("met3", Box(width - 1.5, lines["out"][0], width, lines["out"][0] + 1.0)),
        "rep_out": ("met2", Box(width - 1.5, out[0], width, out[1])),
        "en": ("met3", Box(1.9, 0, 2.9, 1.0)),
        "enb": ("met3", Box(0.4, 0, 1.4, 1.0)),
        "vdd": ("met3", Box(3.5, 0, width, TIA_STRAP)),
        "vss": ("met2", Box(3.5, 0, width, TIA_STRAP)),
    }
    for layer, box in ports.values():
        layout.rect(layer, box)
    return layout, ports


# input DAC region

DAC_PITCH = 2.9       # unit cell, both directions
DAC_COLUMNS, DAC_ROWS = 16, 18
DAC_TRACKS = (0.0, 0.7, 1.4)     # drain tracks in a unit row, met3, 0.4 tall
DAC_SLOTS = (0.93, 1.75)         # vertical met2 collectors in a unit column, 0.34 wide
DAC_DIFF_Y = 0.91                # unit diffusion above the row's tap stripe

# centre rows 7 and 8 of the array, mirrored into rows 10 and 9
DAC_CENTRE = {7: "4p44p4.1p.4p44p4", 8: ".r32r3.0r.3r23r."}
DAC_SYMBOLS = {"0": "dm0", "1": "dm1", "2": "dm2", "3": "dm3", "4": "dm4",
               "r": "ib_dac", "p": "pedg", ".": "vss"}


def dac_unit_map():
    """Drain net of every place of the inner array, indexed [row][column] from the lower left.

    Every net sits symmetric about the array centre, place (r, c) mirrored at
    (17 - r, 15 - c). Unary cell k takes row pairs j and 6 - j with j = (k - 1) mod 4,
    so each cell has an outer and an inner pair, and cells k and k + 4 share their
    pairs in alternate columns. The only odd pair is dm0 with a dummy as its mirror.
    """
    grid = [[None] * DAC_COLUMNS for _ in range(DAC_ROWS)]
    for cell in range(1, 8):
        pair = (cell - 1) % 4
        for row in {pair, 6 - pair}:
            for column in range(DAC_COLUMNS):
                if cell == 4 or (column % 2 == 0) == (cell <= 4):
                    grid[row][column] = f"du{cell}"
                    grid[DAC_ROWS - 1 - row][DAC_COLUMNS - 1 - column] = f"du{cell}"
    for row, pattern in DAC_CENTRE.items():
        for column, symbol in enumerate(pattern):
            grid[row][column] = DAC_SYMBOLS[symbol]
            grid[DAC_ROWS - 1 - row][DAC_COLUMNS - 1 - column] = "vss" if symbol == "0" else DAC_SYMBOLS[symbol]
    return grid


def dac_row_nets(row):
    """Drain nets of a unit row that need a track, in track order."""
    nets = []
    for net in row:
        if net not in ("vss", "ib_dac") and net not in nets:
            nets.append(net)
    return sorted(nets)


def dac_array(layout, x0, y0, collectors):
    """Unit array with its dummy ring, tap stripes and guard ring.

    collectors lists (net, column, slot) for each drain net and ib_dac; returns the ring and the collector boxes.
    """
    grid = dac_unit_map()
    rows, columns = DAC_ROWS + 2, DAC_COLUMNS + 2
    width = columns * DAC_PITCH - (DAC_PITCH - 2.58)
    inner = Box(x0 - 0.5, y0, x0 + width + 0.5, y0 + rows * DAC_PITCH)
    ring = guard_ring(layout, inner, "p")
    inner_x0 = x0 + DAC_PITCH
    inner_x1 = x0 + (columns - 1) * DAC_PITCH - (DAC_PITCH - 2.58)

    def net_at(row, column):
        inside = 0 < row < rows - 1 and 0 < column < columns - 1
        return grid[row - 1][column - 1] if inside else "vss"

    # lay a tap stripe, vss rail and implant under every row
    for row in range(rows):
        y = y0 + row * DAC_PITCH
        tap(layout, Box(inner.x0, y, inner.x1, y + 0.41), "p")
        layout.rect("met1", Box(inner.x0, y - 0.05, inner.x1, y + 0.46))
        layout.rect("nsdm", Box(x0 - 0.125, y + DAC_DIFF_Y - 0.125, x0 + width + 0.125, y + DAC_DIFF_Y + 1.185))

    # draw the unit cells
    bars = {}
    for row in range(rows):
        y = y0 + row * DAC_PITCH
        nets = dac_row_nets(grid[row - 1]) if 0 < row < rows - 1 else []
        for track in DAC_TRACKS[:len(nets)]:
            layout.rect("met3", Box(inner_x0, y + track, inner_x1, y + track + 0.4))
        for column in range(columns):
            x = x0 + column * DAC_PITCH
            net = net_at(row, column)
            w = 1.0 if net in ("ib_dac", "pedg") else 1.06
            unit = mosfet(layout, x, y + DAC_DIFF_Y, w, 2.0)
            source, drain = unit["strips"]
            bar = bars[row, column] = unit["gates"][0]
            layout.rect("met1", Box(source.x0, y + 0.3, source.x1, source.y1))
            if net == "vss":
                layout.rect("met1", Box(source.x0, source.y0, source.x1, bar.y1))
                layout.rect("met1", Box(drain.x0, y + 0.3, drain.x1, drain.y1))
                continue
            if net == "ib_dac":
                layout.rect("met1", Box(drain.x0, drain.y1, drain.x1, bar.y1))
                continue
            stub_x0, stub_x1 = drain.cx - 0.17, drain.cx + 0.17
            track = y + DAC_TRACKS[nets.index(net)]
            top = Box(stub_x0, track, stub_x1, track + 0.4)
            landing = Box(drain.x0, drain.y0, drain.x1, drain.y0 + 0.4)
            layout.via(landing, "met1", "met2")
            layout.rect("met2", Box(stub_x0, min(top.y0, landing.y0), stub_x1, max(top.y1, landing.y1)))
            layout.via(top, "met2", "met3")

        # join the gates in met1, and in met3 over dummies
        active = [column for column in range(columns) if net_at(row, column) != "vss"]
        for left, right in zip(active, active[1:]):
            first, second = bars[row, left], bars[row, right]
            if right == left + 1:
                layout.rect("met1", Box(first.x1, y + 2.2, second.x0, y + 2.47))
                continue
            layout.via(Box(first.x1 - 0.45, first.y0, first.x1, first.y1), "met1", "met3")
            layout.via(Box(second.x0, second.y0, second.x0 + 0.45, second.y1), "met1", "met3")
            layout.rect("met3", Box(first.x1 - 0.45, min(first.y0, second.y0),
                                    second.x0 + 0.45, max(first.y1, second.y1)))

    # run the collectors to every row of their net
    boxes = {}
    for net, column, slot in collectors:
        x = inner_x0 + column * DAC_PITCH + DAC_SLOTS[slot]
        rows_used = [row for row in range(DAC_ROWS) if net in grid[row]]
        if net == "ib_dac":
            rows_used = list(range(DAC_ROWS))
            box = Box(x, ring.y0 - 0.5, x + 0.34, bars[DAC_ROWS, column + 1].y1)
        else:
            box = Box(x, y0 + (rows_used[0] + 1) * DAC_PITCH, x + 0.34, ring.y1 + 0.5)
        layout.rect("met2", box)
        for row in rows_used:
            y = y0 + (row + 1) * DAC_PITCH
            if net == "ib_dac":
                bar = bars[row + 1, column + 1]
                layout.via(Box(x, bar.y0, x + 0.34, bar.y1), "met1", "met2")
                continue
            track = DAC_TRACKS[dac_row_nets(grid[row]).index(net)]
            layout.via(Box(x, y + track, x + 0.34, y + track + 0.4), "met2", "met3")
        boxes.setdefault(net, []).append(box)
    return ring, boxes


# decoder gates: input nets by column, nfets and pfets as (drain, source, w) in column order
DAC_GATES = {
    "t1": (["n7", "n6", "n5"], [("t1", "t1a", 1.26), ("t1a", "t1b", 1.26), ("t1b", "vss", 1.26)],
           [("t1", "vdd", 0.84), ("t1", "vdd", 0.84), ("t1", "vdd", 0.84)]),
    "t2": (["n7", "n6"], [("t2", "t2a", 0.84), ("t2a", "vss", 0.84)],
           [("t2", "vdd", 0.84), ("t2", "vdd", 0.84)]),
    "t3": (["n7", "n6", "n5"], [("t3", "t3a", 0.84), ("t3a", "vss", 0.84), ("t3a", "vss", 0.84)],
           [("t3", "vdd", 0.84), ("t3", "t3b", 1.68), ("t3b", "vdd", 1.68)]),
    "t4": (["n7"], [("t4", "vss", 0.42)], [("t4", "vdd", 0.84)]),
    "t5": (["n7", "n6", "n5"], [("t5", "vss", 0.42), ("t5", "t5a", 0.84), ("t5a", "vss", 0.84)],
           [("t5", "t5b", 1.68), ("t5b", "vdd", 1.68), ("t5b", "vdd", 1.68)]),
    "t6": (["n7", "n6"], [("t6", "vss", 0.42), ("t6", "vss", 0.42)],
           [("t6", "t6a", 1.68), ("t6a", "vdd", 1.68)]),
    "t7": (["n7", "n6", "n5"], [("t7", "vss", 0.42), ("t7", "vss", 0.42), ("t7", "vss", 0.42)],
           [("t7", "t7a", 2.52), ("t7a", "t7b", 2.52), ("t7b", "vdd", 2.52)]),
}
DAC_COLUMN = 1.0      # decoder device column
DAC_ROW = {"n_tracks": 0.8, "n_top": 4.2, "middle": 5.2, "p_bottom": 7.96, "p_tracks": 10.9,
           "vdd": 13.1, "height": 13.8}


def dac_inverter(name, input_net, output, wn, wp):
    return name, ([input_net], [(output, "vss", wn)], [(output, "vdd", wp)])


def dac_decoder_gates():
    """Decoder gates left to right: thermometer gates, the top inputs, then input and driver pairs."""
    gates = [(name, DAC_GATES[name]) for name in ("t1", "t2", "t3", "t4", "t5", "t6", "t7")]
    gates += [dac_inverter(f"xi{bit}", f"b{bit}", f"n{bit}", 0.84, 1.68) for bit in (7, 6, 5)]
    for bit in (4, 3, 2, 1, 0):
        gates.append(dac_inverter(f"xi{bit}", f"b{bit}", f"n{bit}", 0.84, 1.68))
        gates.append(dac_inverter(f"xo{bit}", f"n{bit}", f"s{bit}", 0.42, 0.84))
    return gates


def dac_decoder(layout, x0, y0):
    """Decoder as one row of gates, nfets below and pfets in an n-well above.

    Every strip reaches a per-gate met2 track (n below the nfets, p above the pfets),
    each output joins its two tracks in met3, and gate inputs meet met2 buses between
    the rows. Returns the met3 verticals of the outputs and inputs, and both rails.
    """
    row = DAC_ROW
    pins = {}
    buses = {"n7": 0, "n6": 1, "n5": 2}
    bus_ends = {}
    x = x0
    for name, (inputs, nfets, pfets) in dac_decoder_gates():
        n_nets = []
        p_nets = []
        for (drain, source, w) in nfets:
            n_nets += [net for net in (source, drain) if net != "vss" and net not in n_nets]
        for (drain, source, w) in pfets:
            p_nets += [net for net in (source, drain) if net != "vdd" and net not in p_nets]
        output = nfets[0][0]
        n_spans = {}
        p_spans = {}

        # place the devices and take their strips to the tracks
        for column, net in enumerate(inputs):
            column_x = x + column * DAC_COLUMN
            drain, source, wn = nfets[column]
            nfet = mosfet(layout, column_x, y0 + row["n_top"] - wn, wn, 0.15, gates="top")
            drain_p, source_p, wp = pfets[column]
            pfet = mosfet(layout, column_x, y0 + row["p_bottom"], wp, 0.15, kind="p", gates="bottom")
            for strip, strip_net in zip(nfet["strips"], (source, drain)):
                if strip_net == "vss":
                    layout.rect("met1", Box(strip.x0, y0 + 0.3, strip.x1, strip.y1))
                    continue
                track = y0 + row["n_tracks"] + n_nets.index(strip_net) * 0.7
                layout.rect("met1", Box(strip.x0, track, strip.x1, strip.y1))
                layout.via(Box(strip.x0, track, strip.x1, track + 0.4), "met1", "met2")
                n_spans.setdefault(strip_net, []).append(strip)
            for strip, strip_net in zip(pfet["strips"], (source_p, drain_p)):
                if strip_net == "vdd":
                    layout.rect("met1", Box(strip.x0, strip.y0, strip.x1, y0 + row["vdd"] + 0.11))
                    continue
                track = y0 + row["p_tracks"] + p_nets.index(strip_net) * 0.7
                layout.rect("met1", Box(strip.x0, strip.y0, strip.x1, track + 0.4))
                layout.via(Box(strip.x0, track, strip.x1, track + 0.4), "met1", "met2")
                p_spans.setdefault(strip_net, []).append(strip)

            # tie the bars to the input
            bar_n, bar_p = nfet["gates"][0], pfet["gates"][0]
            gate = layout.rect("met1", Box(bar_n.x0, bar_n.y0, bar_n.x1, bar_p.y1))
            if net in buses:
                level = y0 + row["middle"] + buses[net] * 0.7
                layout.via(Box(gate.x0, level, gate.x1, level + 0.4), "met1", "met2")
                bus_ends.setdefault(net, []).append(gate.x0)
            elif net.startswith("b"):
                layout.via(Box(bar_n.x0 - 0.05, bar_n.y0, bar_n.x1 + 0.05, bar_n.y1), "met1", "met3")
                pins[net] = layout.rect("met3", Box(gate.cx - 0.2, y0 - 0.5, gate.cx + 0.2, bar_n.y1))
            else:
                level = y0 + row["middle"]
                layout.via(Box(gate.x0, level, gate.x1, level + 0.4), "met1", "met2")
                pins[net + "_in"] = Box(gate.x0, level, gate.x1, level + 0.4)

        # join the output's n and p tracks
        ox = x + len(inputs) * DAC_COLUMN + 0.165
        n_track = y0 + row["n_tracks"] + n_nets.index(output) * 0.7
        p_track = y0 + row["p_tracks"] + p_nets.index(output) * 0.7
        for spans, tracks, nets in ((n_spans, row["n_tracks"], n_nets), (p_spans, row["p_tracks"], p_nets)):
            for net, strips in spans.items():
                level = y0 + tracks + nets.index(net) * 0.7
                right = ox + 0.4 if net == output else max(strip.x1 for strip in strips)
                layout.rect("met2", Box(min(strip.x0 for strip in strips), level, right, level + 0.4))
        layout.via(Box(ox, n_track, ox + 0.4, n_track + 0.4), "met2", "met3")
        layout.via(Box(ox, p_track, ox + 0.4, p_track + 0.4), "met2", "met3")
        if name.startswith("xi"):
            vertical = layout.rect("met3", Box(ox, n_track, ox + 0.4, p_track + 0.4))
            level = y0 + row["middle"] + buses.get(output, 0) * 0.7
            layout.via(Box(ox, level, ox + 0.4, level + 0.4), "met2", "met3")
            if output in buses:
                bus_ends.setdefault(output, []).append(ox + 0.4)
            else:
                pins[output + "_out"] = Box(ox, level, ox + 0.4, level + 0.4)
        else:
            vertical = layout.rect("met3", Box(ox, y0 - 0.5, ox + 0.4, p_track + 0.4))
        pins[output] = vertical
        x = ox + 0.4 + 0.5

    # draw the buses and the links from input inverters to drivers
    for net, ends in bus_ends.items():
        level = y0 + row["middle"] + buses[net] * 0.7
        layout.rect("met2", Box(min(ends), level, max(ends), level + 0.4))
    for bit in range(5):
        start, end = pins.pop(f"n{bit}_out"), pins.pop(f"n{bit}_in")
        layout.rect("met2", Box(start.x0, start.y0, end.x1, end.y1))

    # add rails, implants and well
    rails = {}
    x1 = x
    layout.rect("nsdm", Box(x0 - 0.125, y0 + row["n_top"] - 1.385, x1 - 0.8, y0 + row["n_top"] + 0.125))
    layout.rect("psdm", Box(x0 - 0.125, y0 + row["p_bottom"] - 0.125, x1 - 0.8, y0 + row["p_bottom"] + 2.645))
    tap(layout, Box(x0 - 0.5, y0, x1, y0 + 0.41), "p")
    rails["vss"] = layout.rect("met1", Box(x0 - 0.5, y0 - 0.05, x1, y0 + 0.46))
    tap(layout, Box(x0 - 0.5, y0 + row["vdd"], x1, y0 + row["vdd"] + 0.41), "n")
    rails["vdd"] = layout.rect("met1", Box(x0 - 0.5, y0 + row["vdd"] - 0.05, x1, y0 + row["vdd"] + 0.46))
    layout.rect("nwell", Box(x0 - 0.8, y0 + row["p_bottom"] - 0.5, x1 + 0.3, y0 + row["height"]))
    return pins, rails, x1


def dac_pedestal(layout, x0, y0, pedg_x):
    """Pedestal pfets in one n ring: xpeds standing at the left, xpedr and xpedd below xpedm.

    Returns the connection points of pd, pedg (reaching pedg_x), enb and vss, and the ring.
    """
    low_row = y0 + 1.3
    series = mosfet(layout, x0 + 1.2, low_row, 16.0, 0.15, kind="p")
    dummy = mosfet(layout, series["diff"].x1 + 1.2, low_row, 5.0, 0.15, kind="p")
    diode = mosfet(layout, dummy["diff"].x1 + 1.2, low_row, 4.0, 1.0, fingers=5, kind="p")
    high_row = low_row + 6.3
    mirror = mosfet(layout, series["diff"].x1 + 1.2, high_row, 4.0, 1.0, fingers=16, kind="p")
    well = Box(x0, y0, mirror["diff"].x1 + 1.2, series["gates"][0].y1 + 0.8)
    ring = guard_ring(layout, well, "n")
    layout.rect("nwell", ring.grow(0.18))

    # tie the vdd sources to the ring
    for strip in series["strips"][:1] + dummy["strips"][:1]:
        layout.rect("met1", Box(strip.x0, well.y0 - 0.1, strip.x1, strip.y1))

    # strap pd, peds, pedds and pedg
    points = {"ring": ring}
    pd = strap(layout, mirror["strips"], "met2", high_row + 0.3, high_row + 0.7, lambda index: index % 2 == 1)
    points["pd"] = layout.rect("met2", Box(ring.x0 - 2.5, pd.y0, pd.x0, pd.y1))
    strap(layout, series["strips"][1:] + mirror["strips"], "met2", high_row + 3.3, high_row + 3.7,
          lambda index: index % 2 == 1 or index == 0)
    strap(layout, dummy["strips"][1:] + diode["strips"], "met2", low_row + 0.3, low_row + 0.7,
          lambda index: index == 0 or index % 2 == 1)
    pedg = strap(layout, diode["strips"], "met2", low_row + 3.3, low_row + 3.7, lambda index: index % 2 == 1)

    # join the pedg bars in met3 and reach over to the collector
    bar = diode["gates"][0]
    pad = Box(bar.x1 - 0.6, bar.y0, bar.x1, bar.y1)
    layout.via(pad, "met1", "met3")
    layout.rect("met2", Box(pad.x0, pedg.y0, pad.x1, pad.y1))
    top = mirror["gates"][0]
    layout.via(Box(pad.x0, top.y0, pad.x1, top.y1), "met1", "met3")
    layout.rect("met3", Box(pad.x0, pad.y0, pad.x1, top.y1))
    points["pedg"] = layout.rect("met3", Box(min(pedg_x, pad.x0), pad.y0, max(pedg_x, pad.x1), pad.y1))

    # take enb out to the left and vss out to the right in met2
    enb = series["gates"][0]
    layout.via(Box(enb.x0, enb.y0, enb.x0 + 0.5, enb.y1), "met1", "met2")
    points["enb"] = layout.rect("met2", Box(x0 - 6.0, enb.y0, enb.x0 + 0.5, enb.y1))
    vss = dummy["gates"][0]
    layout.via(Box(vss.cx - 0.2, vss.y0, vss.cx + 0.2, vss.y1), "met1", "met2")
    points["vss"] = layout.rect("met2", Box(vss.cx - 0.2, vss.y0, ring.x1 + 2.0, vss.y1))
    return points


DAC_SWITCHES = ["dm0", "dm1", "dm2", "dm3", "dm4", "du1", "du2", "du3", "du4", "du5", "du6", "du7"]
DAC_SWITCH_WIDTH = {"dm0": 0.42, "dm1": 0.42, "dm2": 0.5, "dm3": 1.0, "dm4": 2.0}
DAC_SWITCH_GATE = {f"dm{bit}": f"s{bit}" for bit in range(5)} | {f"du{cell}": f"t{cell}" for cell in range(1, 8)}


def draw_dac():
    """Unit array, switches, decoder, pedestal and reference mirror (input_dac)."""
    layout = Layout("input_dac")
    ports = {}
    array_x, array_y = 5.0, 6.5
    collectors = [(net, 4 + index, 0) for index, net in enumerate(DAC_SWITCHES)]
    collectors += [("pedg", 3, 1), ("ib_dac", 1, 0), ("ib_dac", 14, 1)]
    ring, boxes = dac_array(layout, array_x, array_y, collectors)
    enb_x, en_x, pd_x = (0.5, 1.5), (2.3, 3.3), (3.5, 6.0)

    # place the switches over their collectors
    row_y = ring.y1 + 0.7
    track_y = row_y + 5.0
    gates = {}
    for index, net in enumerate(DAC_SWITCHES):
        collector = boxes[net][0]
        x = collector.cx - 0.145
        switch = mosfet(layout, x, row_y, DAC_SWITCH_WIDTH.get(net, 4.0), 0.15)
        source, drain = switch["strips"]
        layout.rect("met2", Box(collector.x0, collector.y1 - 0.1, collector.x1, source.y1))
        layout.via(source, "met1", "met2")
        layout.rect("met1", Box(drain.x0, row_y, x + 1.45, row_y + 0.4))
        layout.via(Box(x + 1.05, row_y, x + 1.45, row_y + 0.4), "met1", "met3")
        bar = switch["gates"][0]
        level = track_y + index * 0.7
        layout.rect("met1", Box(bar.x0, bar.y0, bar.x1, level + 0.4))
        layout.via(Box(bar.x0, level, bar.x1, level + 0.4), "met1", "met2")
        gates[DAC_SWITCH_GATE[net]] = (bar.x0, level)
    dsum_x1 = x + 1.45

    # place the enable switch
    enable = mosfet(layout, 6.5, row_y, 5.0, 0.15, fingers=8)
    dsum = strap(layout, enable["strips"], "met2", row_y + 0.1, row_y + 0.5, lambda index: index % 2 == 0)
    layout.rect("met2", Box(dsum.x1, dsum.y0, dsum.x1 + 0.8, dsum.y1))
    layout.via(Box(dsum.x1 + 0.4, dsum.y0, dsum.x1 + 0.8, dsum.y1), "met2", "met3")
    layout.rect("met3", Box(dsum.x1 + 0.4, row_y, dsum_x1, row_y + 0.4))
    pd = strap(layout, enable["strips"], "met2", row_y + 4.4, row_y + 4.8, lambda index: index % 2 == 1)
    layout.rect("met2", Box(pd_x[0], pd.y0, pd.x0, pd.y1))
    layout.via(Box(pd_x[0], pd.y0, pd_x[1], pd.y1), "met2", "met3")
    bar = enable["gates"][0]
    layout.via(Box(bar.x0, bar.y0, bar.x0 + 0.5, bar.y1), "met1", "met2")
    layout.rect("met2", Box(en_x[0], bar.y0, bar.x0 + 0.5, bar.y1))
    layout.rect("met2", Box(en_x[0], 0, en_x[1], bar.y1))

    # place the pedestal and decoder above the switch tracks
    decoder_y = track_y + len(DAC_SWITCHES) * 0.7 + 0.6
    pedestal = dac_pedestal(layout, 7.0, decoder_y - 0.2, boxes["pedg"][0].cx)
    # keep the decoder's input lines clear of the array's met3 strap below
    decoder_x = pedestal["ring"].x1 + 5.1
    pins, rails, decoder_x1 = dac_decoder(layout, decoder_x, decoder_y)
    width = decoder_x1 + 3.0
    height = max(decoder_y + DAC_ROW["height"], pedestal["ring"].y1) + 0.2

    # bring the decoder outputs down to the switch tracks
    # The tracks to the three smallest switches hop to met3 beside the gate. Until met3 ties
    # them to a drain, their met2 sidewall is up to 1000 times the gate area, and the kit allows 400.
    for gate, (x, level) in gates.items():
        pin = pins[gate]
        layout.rect("met3", Box(pin.x0, level, pin.x1, pin.y1))
        layout.via(Box(pin.x0, level, pin.x1, level + 0.4), "met2", "met3")
        if gate in ("s0", "s1", "s2"):
            layout.rect("met2", Box(x, level, x + 1.2, level + 0.4))
            layout.via(Box(x + 0.8, level, x + 1.2, level + 0.4), "met2", "met3")
            layout.rect("met3", Box(x + 0.8, level, x + 2.8, level + 0.4))
            layout.via(Box(x + 2.4, level, x + 2.8, level + 0.4), "met2", "met3")
            x += 2.4
        layout.rect("met2", Box(min(x, pin.x0), level, max(x + 0.3, pin.x1), level + 0.4))

    # wire the pedestal
    pedg = boxes["pedg"][0]
    layout.rect("met2", Box(pedg.x0, pedg.y1 - 0.1, pedg.x1, decoder_y - 0.6))
    layout.via(Box(pedg.x0 - 0.03, decoder_y - 1.0, pedg.x1 + 0.03, decoder_y - 0.6), "met2", "met3")
    layout.rect("met3", Box(pedg.x0 - 0.03, decoder_y - 1.0, pedg.x1 + 0.03, pedestal["pedg"].y1))
    layout.via(Box(pd_x[0], pedestal["pd"].y0, pd_x[1], pedestal["pd"].y1), "met2", "met3")
    layout.rect("met3", Box(pd_x[0], pd.y0, pd_x[1], height))
    layout.rect("met2", Box(enb_x[0], 0, enb_x[1], pedestal["enb"].y1))
    vss = pedestal["vss"]
    layout.rect("met2", Box(vss.x1 - 0.5, decoder_y - 0.05, vss.x1, vss.y1))
    layout.via(Box(vss.x1 - 0.5, decoder_y - 0.05, vss.x1, decoder_y + 0.46), "met1", "met2")
    layout.rect("met1", Box(vss.x1 - 0.5, decoder_y - 0.05, rails["vss"].x0, decoder_y + 0.46))
    well = pedestal["ring"]
    layout.rect("met1", Box(well.x1 - 0.41, well.y1 - 0.41, well.x1, rails["vdd"].y1))
    layout.rect("met1", Box(well.x1 - 0.41, rails["vdd"].y0, rails["vdd"].x0, rails["vdd"].y1))

    # bring the decoder inputs up from the bottom edge
    for bit in range(8):
        pin = pins[f"b{bit}"]
        layout.rect("met3", Box(pin.x0, 4.6, pin.x1, pin.y1))
        layout.via(Box(pin.x0, 4.6, pin.x1, 5.0), "met2", "met3")
        ports[f"dac{bit}"] = ("met2", layout.rect("met2", Box(pin.cx - 0.5, 0, pin.cx + 0.5, 5.0)))

    # strap vss under the array and tie the decoder's rail to the ring
    layout.rect("met1", Box(ring.x1 - 0.41, ring.y1 - 0.41, ring.x1, decoder_y + 0.46))
    layout.via(Box(boxes["ib_dac"][0].x1 + 0.4, ring.y0, boxes["ib_dac"][1].x0 - 0.4, ring.y0 + 0.41), "met1", "met3")
    ports["vss"] = ("met3", layout.rect("met3", Box(0, 0, ring.x1 + 0.2, ring.y0 + 0.41)))

    # back the ring's sides with met3
    # On the 0.41 um met1 ring alone, the top code's 0.5 mA would lift the top rows' sources
    # by about 2 mV against the bottom rows', a 3 % gradient in the unit current.
    layout.rect("met1", Box(en_x[1] + 0.3, ring.y0, ring.x0, ring.y1))
    layout.via(Box(en_x[1] + 0.3, ring.y0, ring.x0 + 0.41, ring.y1), "met1", "met3")
    layout.rect("met3", Box(0, ring.y0, ring.x0 + 0.41, ring.y1))
    layout.via(Box(ring.x1 - 0.41, ring.y0, ring.x1 + 0.6, ring.y1), "met1", "met3")
    layout.rect("met3", Box(ring.x1 - 0.41, ring.y0, ring.x1 + 2.2, ring.y1))

    # strap vdd beside vss and run it up the right edge
    ports["vdd"] = ("met3", layout.rect("met3", Box(ring.x1 + 1.2, 0, width, 4.0)))
    layout.rect("met3", Box(width - 2.5, 0, width - 0.5, rails["vdd"].y1))
    layout.rect("met1", Box(rails["vdd"].x1, rails["vdd"].y0, width - 0.5, rails["vdd"].y1))
    layout.via(Box(width - 2.5, rails["vdd"].y0, width - 0.5, rails["vdd"].y1), "met1", "met3")

    # join the ib_dac collectors below the array
    left, right = boxes["ib_dac"]
    for box in (left, right):
        layout.rect("met2", Box(box.x0, 4.4, box.x1, box.y0 + 0.1))
    layout.rect("met2", Box(left.x0, 4.4, right.x1, 4.9))
    middle = (left.cx + right.cx) / 2
    ports["ib_dac"] = ("met2", layout.rect("met2", Box(middle - 0.5, 0, middle + 0.5, 4.9)))

    # add the remaining ports
    ports["en"] = ("met2", Box(en_x[0], 0, en_x[1], 1.0))
    ports["enb"] = ("met2", Box(enb_x[0], 0, enb_x[1], 1.0))
    ports["pd"] = ("met3", Box(pd_x[0], height - 1.0, pd_x[1], height))
    return layout, ports


# supply region

SUPPLY_PITCH = 6.0            # one finger column and one MIM unit each way
SUPPLY_FINGERS = 4            # fingers that share one diffusion between tap columns
SUPPLY_SPAN = SUPPLY_FINGERS * SUPPLY_PITCH
SUPPLY_VDD_ARRAY = (18, 10)   # rows and groups, 720 units
SUPPLY_PIN_ARRAY = (25, 8)    # 800 units
SUPPLY_DAMPING = (12, 15)     # rows and segments a row, 180 segments
SUPPLY_FILTER = 14
SUPPLY_RESISTOR_PITCH = 2.6   # w 2 segments side by side under shared implants
SUPPLY_RESISTOR_ROW = 7.16    # l 2.4 segment with its heads, 0.6 to the next row
SUPPLY_SPINE = 7.5            # met2 spine left of an array, under its met3 islands


def supply_array(layout, x0, y0, rows, groups):
    """Decoupling units, a w 5 l 5 nfet finger under each 5 by 5 MIM, in rows of tapped groups.

    Returns the met2 gate straps and the met4 row bars, both to be joined on the left.
    """
    columns = groups * SUPPLY_FINGERS
    width = columns * SUPPLY_PITCH
    inset = (SUPPLY_SPAN - SUPPLY_FINGERS * 5.29 - STRIP) / 2
    gates, plates = [], []

    # place tap columns between the groups
    taps = [tap(layout, Box(x0 + group * SUPPLY_SPAN - 0.205, y0 + 0.2,
                            x0 + group * SUPPLY_SPAN + 0.205, y0 + (rows - 1) * SUPPLY_PITCH + 5.2))
            for group in range(groups + 1)]

    for row in range(rows):
        y = y0 + row * SUPPLY_PITCH

        # draw the MOS units on their straps
        layout.rect("met2", Box(x0 - 0.4, y + 0.4, x0 + width + 0.4, y + 1.6))
        gates.append(layout.rect("met2", Box(x0, y + 2.0, x0 + width - inset, y + 5.9)))
        for group in range(groups):
            unit = mosfet(layout, x0 + group * SUPPLY_SPAN + inset, y + 0.2, 5.0, 5.0, fingers=SUPPLY_FINGERS)
            for strip in unit["strips"]:
                layout.via(Box(strip.x0, y + 0.4, strip.x1, y + 1.6), "met1", "met2")
            bar = unit["gates"][0]
            for part in range(3):
                left = bar.x0 + part * (bar.width - 2.0) / 2
                layout.via(Box(left, bar.y0, left + 2.0, bar.y1), "met1", "met2")
        for column in taps:
            layout.via(Box(column.x0, y + 0.4, column.x1, y + 1.6), "met1", "met2")

        # tie the ground strap to the sheet
        # Via2 may not touch a MIM, so it goes in the gaps between the MIM columns.
        for column in range(columns + 1):
            x = x0 + column * SUPPLY_PITCH
            layout.via(Box(x - 0.3, y + 0.4, x + 0.3, y + 1.6), "met2", "met3")

        # draw the MIM units and their row bar
        for column in range(columns):
            mim(layout, x0 + column * SUPPLY_PITCH + 0.5, y + 0.5)
        plates.append(layout.rect("met4", Box(x0 + 0.695, y + 2.0, x0 + width - 0.695, y + 4.0)))

    # join the top plates in columns
    for column in range(columns):
        x = x0 + column * SUPPLY_PITCH + 3.0
        layout.rect("met4", Box(x - 0.5, y0 + 0.695, x + 0.5, y0 + rows * SUPPLY_PITCH - 0.695))
    return {"gates": gates, "plates": plates,
            "box": Box(x0, y0, x0 + width, y0 + rows * SUPPLY_PITCH)}


def supply_spine(layout, array, x0, y0, y1):
    """Join an array's gates and top plates on a met2 spine left of it, through met3 islands.

    Returns the spine and the islands, which the ground sheet must clear.
    """
    box = array["box"]
    spine = layout.rect("met2", Box(x0, y0, x0 + SUPPLY_SPINE, y1))
    for gate in array["gates"]:
        layout.rect("met2", Box(spine.x1 - 0.5, gate.y0, gate.x0 + 0.5, gate.y1))
    layout.rect("met4", Box(x0 + 1.0, box.y0 + 0.695, x0 + SUPPLY_SPINE - 0.5, box.y1 - 0.695))
    for plate in array["plates"]:
        layout.rect("met4", Box(x0 + 1.0, plate.y0, plate.x0 + 0.5, plate.y1))

    # stack an island on every row
    # An island is met3 of another net, so it stays 1.34 um from every MIM (Magic's capm.11).
    islands = []
    for row in range(len(array["plates"])):
        y = box.y0 + row * SUPPLY_PITCH
        island = Box(x0 + 1.0, y + 1.0, x0 + SUPPLY_SPINE - 0.5, y + 5.0)
        layout.via(island, "met2", "met4")
        islands.append(island)
    return spine, islands


def supply_sheet(layout, outline, islands):
    """Ground sheet on met3 over the whole region, cleared around the islands."""
    sheet = gdstk.rectangle((outline.x0, outline.y0), (outline.x1, outline.y1))
    holes = [gdstk.rectangle((hole.x0, hole.y0), (hole.x1, hole.y1))
             for hole in (island.grow(0.5) for island in islands)]
    number, datatype = LAYERS["met3"]
    for polygon in gdstk.boolean(sheet, holes, "not", layer=number, datatype=datatype):
        layout.cell.add(polygon)


def supply_resistor_row(layout, x0, y, count):
    """One row of w 2 l 2.4 segments standing side by side; returns their heads."""
    return [resistor(layout, x0 + column * SUPPLY_RESISTOR_PITCH, y, 2.0, 2.4, vertical=True, implants=False)
            for column in range(count)]


def draw_supply():
    """Supply filter resistor, pin damping resistor and both decoupling arrays (supply_filter)."""
    layout = Layout("supply_filter")

    # place the pin's array low and vdd's above it, right-aligned
    vdd_x = SUPPLY_SPINE + 1.5
    pin_rows, pin_groups = SUPPLY_PIN_ARRAY
    vdd_rows, vdd_groups = SUPPLY_VDD_ARRAY
    pin_x = vdd_x + (vdd_groups - pin_groups) * SUPPLY_SPAN
    pin_array = supply_array(layout, pin_x, 1.0, pin_rows, pin_groups)
    vdd_array = supply_array(layout, vdd_x, pin_array["box"].y1, vdd_rows, vdd_groups)
    pin_spine_x = pin_x - 1.5 - SUPPLY_SPINE

    # draw the resistor rows beside the pin's array
    # The damping rows come first and the filter row sits on top, so each row's heads
    # face the next row's across one shared strip.
    damping_rows, damping_count = SUPPLY_DAMPING
    height = damping_rows * SUPPLY_RESISTOR_ROW + 6.56
    y0 = snap(pin_array["box"].cy - height / 2)
    rows = [supply_resistor_row(layout, vdd_x, y0 + row * SUPPLY_RESISTOR_ROW, damping_count)
            for row in range(damping_rows)]
    rows.append(supply_resistor_row(layout, vdd_x, y0 + damping_rows * SUPPLY_RESISTOR_ROW, SUPPLY_FILTER))
    resistor_implants(layout, Box(vdd_x, y0, vdd_x + (damping_count - 1) * SUPPLY_RESISTOR_PITCH + 2.0, y0 + height))

    # join the heads in strips, vdd_pin on even strips and pin_damp on odd ones
    strips = []
    for index in range(len(rows) + 1):
        heads = ([pair[1] for pair in rows[index - 1]] if index > 0 else []) + \
                ([pair[0] for pair in rows[index]] if index < len(rows) else [])
        strip = layout.rect("met1", Box(min(head.x0 for head in heads), min(head.y0 for head in heads),
                                        max(head.x1 for head in heads), max(head.y1 for head in heads)))
        for centre in sorted({head.cy for head in heads}):
            layout.via(Box(strip.x0, centre - 0.25, strip.x1, centre + 0.25), "met1", "met2")
        strips.append(strip)
    for index, strip in enumerate(strips[:-1]):
        if index % 2 == 0:
            layout.rect("met2", Box(0.0, strip.y0, strip.x1, strip.y1))
        else:
            layout.rect("met2", Box(strip.x0, strip.y0, pin_spine_x + 0.5, strip.y1))

    # widen the filter's vdd strip for its 2.1 mA
    vdd_strip = strips[-1]
    layout.rect("met2", Box(0.0, vdd_strip.y0, vdd_strip.x1, vdd_strip.y0 + 5.0))

    # run the spines and the ground sheet
    vdd_pin = layout.rect("met2", Box(0.0, strips[0].y0, SUPPLY_SPINE, strips[-2].y1))
    _, pin_islands = supply_spine(layout, pin_array, pin_spine_x, pin_array["box"].y0, pin_array["box"].y1)
    vdd_spine, vdd_islands = supply_spine(layout, vdd_array, 0.0, vdd_strip.y0, vdd_array["box"].y1)
    outline = Box(0.0, 0.0, vdd_array["box"].x1 + 0.5, vdd_array["box"].y1 + 0.5)
    supply_sheet(layout, outline, pin_islands + vdd_islands)

    ports = {
        "vdd_pin": ("met2", vdd_pin),
        "vdd": ("met2", vdd_spine),
        "vss": ("met3", Box(0.0, 0.0, SUPPLY_SPINE, pin_array["box"].y1 - 1.0)),
    }
    return layout, ports


# photodiode bias region

PHOTODIODE_SEGMENTS = 3       # w 2 l 2.4 segments in parallel, vdd_pin to vpd
PHOTODIODE_ARRAY = (40, 2)    # rows and groups, 320 units
PHOTODIODE_SPINE_X = 1.0      # clears the supply region's ground straps on the left
PHOTODIODE_ARRAY_Y = 11.0     # the resistor row and the vdd_pin feed sit below the array
PHOTODIODE_FEED = 0.65        # vdd_pin feed on met1 and met2 along the bottom edge


def draw_photodiode():
    """Photodiode bias resistor and its decoupling array (photodiode_filter)."""
    layout = Layout("photodiode_filter")
    rows, groups = PHOTODIODE_ARRAY
    array_x = PHOTODIODE_SPINE_X + SUPPLY_SPINE + 1.5
    array = supply_array(layout, array_x, PHOTODIODE_ARRAY_Y, rows, groups)

    # draw the resistor row under the array, its vdd_pin heads low
    segments = supply_resistor_row(layout, array_x, 2.0, PHOTODIODE_SEGMENTS)
    resistor_implants(layout, Box(array_x, 2.0, array_x + (PHOTODIODE_SEGMENTS - 1) * SUPPLY_RESISTOR_PITCH + 2.0,
                                  2.0 + 6.56))
    strips = []
    for side in (0, 1):
        heads = [pair[side] for pair in segments]
        strip = layout.rect("met1", Box(heads[0].x0, min(head.y0 for head in heads),
                                        heads[-1].x1, max(head.y1 for head in heads)))
        layout.via(Box(strip.x0, strip.cy - 0.25, strip.x1, strip.cy + 0.25), "met1", "met2")
        strips.append(strip)
    low, high = strips

    # run the vdd_pin feed from the left edge to the low heads
    feed = Box(0.0, 0.0, low.x1, PHOTODIODE_FEED)
    layout.rect("met1", feed)
    layout.rect("met2", feed)
    layout.via(Box(low.x0, 0.0, low.x1, PHOTODIODE_FEED), "met1", "met2")
    layout.rect("met2", Box(low.x0, 0.0, low.x1, low.cy + 0.25))

    # tie the high heads to the spine
    spine_y0 = high.y0 - 1.0
    layout.rect("met2", Box(PHOTODIODE_SPINE_X, high.cy - 0.25, high.x1, high.cy + 0.25))
    top = array["box"].y1 + 0.5
    spine, islands = supply_spine(layout, array, PHOTODIODE_SPINE_X, spine_y0, top)
    outline = Box(0.0, 0.0, array["box"].x1 + 0.5, top)
    supply_sheet(layout, outline, islands)

    ports = {
        "vdd_pin": ("met2", Box(0.0, 0.0, 0.5, PHOTODIODE_FEED)),
        "vpd": ("met2", Box(spine.x0, top - 1.0, spine.x1, top)),
        "vss": ("met3", Box(array["box"].x1 - 5.0, top - 1.0, outline.x1, top)),
    }
    return layout, ports


# top level

def draw_switches():
    """Enable inverter and idle clamp, the clamp and nfet in a p ring, the pfet in an n ring."""
    layout = Layout("frontend_switches")

    # clamp of two fingers on one drain at pd, inverter gates below their diffusions
    clamp = mosfet(layout, 1.5, 1.5, 2.0, 0.15, fingers=2)
    inverter_n = mosfet(layout, clamp["diff"].x1 + 1.5, 2.5, 1.0, 0.15, gates="bottom")
    ring = guard_ring(layout, Box(0.8, 0.8, inverter_n["diff"].x1 + 0.8, clamp["gates"][0].y1 + 0.8), "p")
    well = Box(ring.x1 + 1.4, 0.8, ring.x1 + 1.4 + 2.6, 7.3)
    inverter_p = mosfet(layout, well.x0 + 0.9, 2.5, 4.0, 0.15, kind="p", gates="bottom")
    nring = guard_ring(layout, well, "n")
    layout.rect("nwell", nring.grow(0.18))
    top = max(ring.y1, nring.y1)
    channel = (ring.x1 + nring.x0) / 2

    # sources on the rings, away from the gate bars
    for strip in (clamp["strips"][0], clamp["strips"][2]):
        layout.rect("met1", Box(strip.x0, ring.y0, strip.x1, strip.y1))
    source_n, source_p = inverter_n["strips"][0], inverter_p["strips"][0]
    layout.rect("met1", Box(source_n.x0, source_n.y0, source_n.x1, ring.y1))
    layout.rect("met1", Box(source_p.x0, source_p.y0, source_p.x1, nring.y1))

    # en on both inverter gates
    gate_n, gate_p = inverter_n["gates"][0], inverter_p["gates"][0]
    for bar in (gate_n, gate_p):
        layout.via(bar, "met1", "met2")
    layout.rect("met2", Box(gate_n.x0, gate_n.y0, gate_p.x1, gate_n.y1))
    en = layout.rect("met2", Box(channel - 0.25, 0.0, channel + 0.25, gate_n.y1))

    # enb from the inverter drains to the clamp gate
    drain_n, drain_p = inverter_n["strips"][1], inverter_p["strips"][1]
    for strip in (drain_n, drain_p):
        layout.via(Box(strip.x0, 3.05, strip.x1, 3.45), "met1", "met2")
    layout.rect("met2", Box(drain_n.x0, 3.05, drain_p.x1, 3.45))
    gate_clamp = clamp["gates"][0]
    layout.via(gate_clamp, "met1", "met2")
    layout.rect("met2", Box(gate_clamp.x0, gate_clamp.y0, drain_n.x1, gate_clamp.y1))
    layout.rect("met2", Box(drain_n.x0, 3.05, drain_n.x1, gate_clamp.y1))
    enb = layout.rect("met2", Box(channel - 0.25, 3.05, channel + 0.25, top))

    # pd from the clamp drain to the left edge
    drain = clamp["strips"][1]
    layout.via(Box(drain.x0, 2.1, drain.x1, 2.9), "met1", "met2")
    pd = layout.rect("met2", Box(0.0, 2.1, drain.x1, 2.9))

    ports = {
        "pd": ("met2", Box(pd.x0, pd.y0, pd.x0 + 0.5, pd.y1)),
        "en": ("met2", Box(en.x0, en.y0, en.x1, en.y0 + 0.5)),
        "enb": ("met2", Box(enb.x0, enb.y1 - 0.5, enb.x1, enb.y1)),
        "vss": ("met1", Box(ring.x0, ring.y0, ring.x1, ring.y0 + 0.41)),
        "vdd": ("met1", Box(nring.x0, nring.y0, nring.x1, nring.y0 + 0.41)),
    }
    return layout, ports


FRONTEND_LEFT = 10.0       # left channel: en, pd and enb
FRONTEND_GAP = 26.0        # between the DAC and the TIA: the switches and their wiring
FRONTEND_CHANNEL = 20.0    # between the column and the supply region


def draw_frontend():
    """The whole front end (rx_frontend)."""
    layout = Layout("rx_frontend")
    switches, switch_ports = draw_switches()
    tia, tia_ports = draw_tia()
    dac, dac_ports = draw_dac()
    supply, supply_ports = draw_supply()
    photodiode, photodiode_ports = draw_photodiode()

    def size(region):
        (x0, y0), (x1, y1) = region.cell.bounding_box()
        return x1, y1

    tia_width, tia_height = size(tia)
    dac_width, dac_height = size(dac)
    supply_width, supply_height = size(supply)

    # place the TIA at the top of the column, the DAC under it, the supply to the right
    top = supply_height
    channel = FRONTEND_LEFT + max(tia_width, dac_width) + 2.0
    supply_x = channel + FRONTEND_CHANNEL
    tia_y = top - 3.0 - tia_height
    dac_top = tia_y - FRONTEND_GAP
    dac_y = dac_top - dac_height
    switch_x, switch_y = FRONTEND_LEFT + 10.0, dac_top + 7.0
    tia_ports = layout.place(tia, FRONTEND_LEFT, tia_y, tia_ports)
    dac_ports = layout.place(dac, FRONTEND_LEFT, dac_y, dac_ports)
    supply_ports = layout.place(supply, supply_x, 0.0, supply_ports)
    switch_ports = layout.place(switches, switch_x, switch_y, switch_ports)
    photodiode_x = supply_x + supply_width
    photodiode_ports = layout.place(photodiode, photodiode_x, 0.0, photodiode_ports)
    port = {name: box for name, (layer, box) in tia_ports.items()}
    dac_port = {name: box for name, (layer, box) in dac_ports.items()}
    supply_port = {name: box for name, (layer, box) in supply_ports.items()}
    switch_port = {name: box for name, (layer, box) in switch_ports.items()}
    pins = {}

    # run the channel's trunks: vss on met2, vdd on met4
    vss_x0, vss_x1 = channel, channel + 5.0
    vdd_x0, vdd_x1 = channel + 7.0, channel + 12.0
    ground_y0, ground_y1 = dac_y - 10.0, dac_y - 5.0
    layout.rect("met2", Box(vss_x0, ground_y0, vss_x1, tia_y + 6.0))
    layout.rect("met4", Box(vdd_x0, dac_y, vdd_x1, top - 10.0))

    # join the supply region's pins
    pin_x0 = channel + 14.0
    vdd_pin = layout.rect("met2", Box(pin_x0, 0.0, supply_x, supply_port["vdd_pin"].y1))
    pins["vdd_pin"] = ("met2", Box(pin_x0, 0.0, supply_x, 1.0))
    ground = supply_port["vss"]
    pins["vss"] = ("met3", Box(ground.x0, 0.0, ground.x1, 1.0))
    layout.rect("met3", Box(FRONTEND_LEFT + 10.0, ground_y0, supply_x, ground_y1))
    layout.via(Box(vss_x0, ground_y0, vss_x1, ground_y1), "met2", "met3")
    feed = Box(vdd_x0, top - 35.0, supply_x, top - 15.0)
    layout.rect("met2", feed)
    layout.via(Box(vdd_x0, feed.y0, vdd_x1, feed.y1), "met2", "met4")

    # feed the photodiode region from vdd_pin along the bottom edge, under the supply region
    # The feed stays 0.35 um under the pin spine at y 1.0, wide met2 that needs 0.28 um.
    bias_feed = Box(pin_x0, 0.0, photodiode_x, PHOTODIODE_FEED)
    layout.rect("met1", bias_feed)
    layout.rect("met2", bias_feed)
    layout.via(Box(pin_x0, 0.0, supply_x, PHOTODIODE_FEED), "met1", "met2")
    bias = photodiode_ports["vpd"][1]
    layout.rect("met2", Box(bias.x0, bias.y0, bias.x1, top))
    pins["vpd"] = ("met2", Box(bias.x0, top - 1.0, bias.x1, top))

    # tie the DAC's straps: vss down to the ground line, vdd across to the trunk
    strap = dac_port["vss"]
    layout.rect("met3", Box(FRONTEND_LEFT + 10.0, ground_y0, strap.x1 - 8.0, strap.y0))
    strap = dac_port["vdd"]
    layout.rect("met3", Box(strap.x1, strap.y0, vdd_x1, strap.y1))
    layout.via(Box(vdd_x0, strap.y0, vdd_x1, strap.y1), "met3", "met4")

    # tie the TIA's stacked straps from the right, each on its own layer
    strap = port["vdd"]
    layout.rect("met3", Box(strap.x1, strap.y0, vdd_x1, strap.y1))
    layout.via(Box(vdd_x0, strap.y0, vdd_x1, strap.y1), "met3", "met4")
    layout.rect("met2", Box(port["vss"].x1, strap.y0, vss_x1, strap.y1))

    # bring the DAC's bits, reference and en down to the bottom edge
    for name in [f"dac{bit}" for bit in range(8)] + ["ib_dac", "en"]:
        box = dac_port[name]
        layout.rect("met2", Box(box.x0, 0.0, box.x1, box.y1))
        pins[name] = ("met2", Box(box.x0, 0.0, box.x1, 1.0))

    # en up the left channel to the switches and the TIA
    en = dac_port["en"]
    layout.rect("met2", Box(1.0, dac_y - 7.0, en.x1, dac_y - 6.0))
    layout.rect("met2", Box(1.0, dac_y - 7.0, 2.0, dac_top + 5.0))
    layout.rect("met2", Box(1.0, dac_top + 4.0, switch_port["en"].x1, dac_top + 5.0))
    layout.rect("met2", Box(switch_port["en"].x0, dac_top + 4.0, switch_port["en"].x1, switch_port["en"].y1))
    tia_en = port["en"]
    layout.via(Box(tia_en.x0, dac_top + 4.0, tia_en.x1, dac_top + 5.0), "met2", "met3")
    layout.rect("met3", Box(tia_en.x0, dac_top + 4.0, tia_en.x1, tia_en.y1))

    # enb from the switches up to the TIA and down the left channel to the DAC
    enb, tia_enb, dac_enb = switch_port["enb"], port["enb"], dac_port["enb"]
    layout.rect("met2", Box(enb.x0, enb.y0, enb.x1, dac_top + 17.0))
    layout.rect("met2", Box(8.0, dac_top + 16.0, enb.x1, dac_top + 17.0))
    layout.via(Box(tia_enb.x0, dac_top + 16.0, tia_enb.x1, dac_top + 17.0), "met2", "met3")
    layout.rect("met3", Box(tia_enb.x0, dac_top + 16.0, tia_enb.x1, tia_enb.y1))
    layout.via(Box(8.0, dac_top + 16.0, 9.0, dac_top + 17.0), "met2", "met3")
    layout.rect("met3", Box(8.0, dac_y - 3.5, 9.0, dac_top + 17.0))
    layout.via(Box(8.0, dac_y - 3.5, 9.0, dac_y - 2.5), "met2", "met3")
    layout.rect("met2", Box(8.0, dac_y - 3.5, dac_enb.x1, dac_y - 2.5))
    layout.rect("met2", Box(dac_enb.x0, dac_y - 3.5, dac_enb.x1, dac_enb.y1))

    # pd: one wide bar in the left channel from the DAC to the TIA and the pin
    tia_pd, dac_pd, switch_pd = port["pd"], dac_port["pd"], switch_port["pd"]
    layout.rect("met3", Box(3.0, dac_top + 0.5, 7.0, tia_pd.y1))
    layout.rect("met3", Box(0.0, tia_pd.y0, 7.0, tia_pd.y1))
    layout.rect("met2", Box(5.0, tia_pd.y0, tia_pd.x1, tia_pd.y1))
    layout.via(Box(3.0, tia_pd.y0, 7.0, tia_pd.y1), "met2", "met3")
    pins["pd"] = ("met3", Box(0.0, tia_pd.y0, 1.0, tia_pd.y1))
    layout.rect("met3", Box(dac_pd.x0, dac_pd.y0, dac_pd.x1, dac_top + 2.5))
    layout.via(Box(dac_pd.x0, dac_top + 0.5, dac_pd.x1, dac_top + 2.5), "met2", "met3")
    layout.rect("met2", Box(3.0, dac_top + 0.5, dac_pd.x1, dac_top + 2.5))
    layout.via(Box(3.0, dac_top + 0.5, 7.0, dac_top + 2.5), "met2", "met3")
    layout.rect("met2", Box(3.0, switch_pd.y0, switch_pd.x1, switch_pd.y1))
    layout.via(Box(3.0, switch_pd.y0, 7.0, switch_pd.y1), "met2", "met3")

    # switch supplies: vss below them to a met2 riser, vdd on a met3 riser
    ground, supply_strip = switch_port["vss"], switch_port["vdd"]
    riser = switch_x + 13.0
    layout.rect("met1", Box(ground.x0, switch_y - 1.5, ground.x0 + 2.0, ground.y1))
    layout.rect("met1", Box(ground.x0, switch_y - 1.5, riser + 1.0, switch_y - 0.9))
    layout.via(Box(riser, switch_y - 1.5, riser + 1.0, switch_y - 0.9), "met1", "met2")
    layout.rect("met2", Box(riser, switch_y - 1.5, riser + 1.0, tia_y + 1.0))
    tie = Box(supply_strip.x1 - 2.5, switch_y - 0.5, supply_strip.x1, supply_strip.y1)
    layout.rect("met1", tie)
    layout.via(tie, "met1", "met3")
    layout.rect("met3", Box(tie.x0, tie.y0, tie.x0 + 2.0, tia_y + 1.0))

    # TIA outputs up the channel to the top edge
    out = port["tia_out"]
    layout.rect("met3", Box(out.x1, out.y0, vss_x0 + 1.5, out.y1))
    layout.rect("met3", Box(vss_x0 + 0.5, out.y0, vss_x0 + 1.5, top))
    pins["tia_out"] = ("met3", Box(vss_x0 + 0.5, top - 1.0, vss_x0 + 1.5, top))
    out = port["rep_out"]
    layout.rect("met2", Box(out.x1, out.y0, vss_x0 + 4.0, out.y1))
    layout.rect("met2", Box(vss_x0 + 3.0, out.y0, vss_x0 + 4.0, top))
    pins["rep_out"] = ("met2", Box(vss_x0 + 3.0, top - 1.0, vss_x0 + 4.0, top))

    for name, (layer, box) in pins.items():
        layout.label(layer, name, box.cx, box.cy)
    return layout


def alone(draw):
    """A region as a top cell of its own, its ports labelled."""
    def labelled():
        layout, ports = draw()
        for name, (layer, box) in ports.items():
            layout.label(layer, name, box.cx, box.cy)
        return layout
    return labelled


CELLS = {
    "layout_trial": draw_trial,
    "tia_core": alone(draw_tia),
    "input_dac": alone(draw_dac),
    "supply_filter": alone(draw_supply),
    "photodiode_filter": alone(draw_photodiode),
    "frontend_switches": alone(draw_switches),
    "rx_frontend": draw_frontend,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="rx_frontend", choices=sorted(CELLS))
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out or f"build/layout/{arguments.cell}.gds")
    layout = CELLS[arguments.cell]()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.cell, *layout.cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
