#==============================================================================
# devices.py    Drawing functions shared by the capnull layouts
#==============================================================================

import argparse
import math
import os

import klayout.db as db


#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via1":    (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "rpm":     (86, 20),
}

LABELS = {
    "li": (67, 5),
    "m1": (68, 5),
    "m2": (69, 5),
    "m3": (70, 5),
    "m4": (71, 5),
}

#------------------------------------------------------------------------------
# Rules (um)
#------------------------------------------------------------------------------
# Values of the kit's KLayout deck and of Magic's full rules, by rule name.

GRID            = 0.005
LICON           = 0.17    # licon.1
LICON_SPACE     = 0.17    # licon.2
LICON_GATE      = 0.055   # licon.11
LICON_DIFF      = 0.04    # licon.5
LICON_TAP       = 0.12    # licon.7
POLY_LICON      = 0.08    # licon.8a
NPC_LICON       = 0.10    # licon.15
POLY_LICON_DIFF = 0.19    # licon.14
POLY_ENDCAP     = 0.13    # poly.8
LI_LICON        = 0.08    # li.5
MCON            = 0.17    # ct.1
MCON_SPACE      = 0.19    # ct.2
M1_MCON         = 0.06    # m1.5
M1_SPACE        = 0.14    # m1.2
VIA1            = 0.15    # via.1a
VIA1_SPACE      = 0.17    # via.2
M1_VIA1         = 0.085   # via1.5a
M2_VIA1         = 0.085   # m2.5
VIA2            = 0.20    # via2.1a
VIA2_SPACE      = 0.20    # via2.2
M2_VIA2         = 0.085   # via2.5
M3_VIA2         = 0.085   # m3.4 asks 0.065
VIA3            = 0.20    # via3.1a
VIA3_SPACE      = 0.20    # via3.2
M3_VIA3         = 0.09    # via3.5
M4_VIA3         = 0.065   # m4.3
SDM_DIFF        = 0.125   # n/psdm.5a
NWELL_NDIFF     = 0.34    # difftap.9
DNWELL_IN       = 1.03    # nwell.6
DNWELL_OUT      = 0.40    # nwell.5
DNWELL_NWELL    = 4.50    # nwell.7
CAPM_M3         = 0.14    # capm.3
CAPM_VIA3       = 0.14    # Magic capm.4, 0.08 past its 0.32 um contact
CAPM_M3_OTHER   = 1.34    # Magic capm.11

MIN_AREA  = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}
MIN_WIDTH = {"li": 0.17,   "m1": 0.14,  "m2": 0.14,   "m3": 0.30, "m4": 0.30}

#------------------------------------------------------------------------------
# Drawn values (um)
#------------------------------------------------------------------------------

SD           = 0.36    # source or drain between two gates
STRIP        = 0.26    # metal1 over a source or drain, holds a via1
TAP          = 0.50    # taps and guard rings
TAP_GAP      = 0.80    # guard ring to a device
DEVICE_GAP   = 1.00    # diffusion to diffusion
POCKET_IN    = 1.10    # deep n-well past the inner edge of its n-well ring
POCKET_RING  = 1.60    # n-well ring of a pocket
POCKET_GAP   = 0.80    # n-well of a pocket to its nfet
NWELL_MARGIN = 0.30    # n-well past its n-tap ring
WIRE         = {"m1": 0.26, "m2": 0.40, "m3": 0.60, "m4": 1.00}

# Gate contacts sit 0.32 um past the diffusion rather than the 0.19 um of
# licon.14, so that a via1 pad on the gate's metal1 clears the source and
# drain strips.
GATE_LICON   = 0.32
GATE_BAR     = 0.32    # metal1 over the gate contacts, holds a via1
GATE_MIN     = 0.40    # shortest gate li and metal1, for their minimum areas

assert SD >= LICON + 2 * LICON_GATE
assert STRIP >= VIA1 + 2 * (M1_VIA1 - 0.03)
assert GATE_LICON >= POLY_LICON_DIFF
assert GATE_LICON - (GATE_BAR - MCON) / 2 - (LI_LICON + M1_MCON - LICON_DIFF - 0.02) >= M1_SPACE
assert POCKET_IN >= DNWELL_IN and POCKET_RING - POCKET_IN >= DNWELL_OUT
assert POCKET_GAP >= NWELL_NDIFF


def snap(value):
    return round(value / GRID) * GRID


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def cut_positions(start, stop, size, space):
    count = max(1, int(math.floor((stop - start + space) / (size + space) + 1e-6)))
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


def cuts(canvas, layer, region, size, space):
    for x in cut_positions(region.left, region.right, size, space):
        for y in cut_positions(region.bottom, region.top, size, space):
            canvas.rect(layer, x, y, x + size, y + size)


def metal(canvas, layer, box):
    """Draw a metal pad grown to its minimum width and area."""
    width = max(box.width(), MIN_WIDTH[layer])
    height = max(box.height(), MIN_WIDTH[layer])
    if width * height < MIN_AREA[layer]:
        # Metal3 pads sit on vertical posts, so they grow along y.
        if layer != "m3" and width >= height:
            width = MIN_AREA[layer] / height + GRID
        else:
            height = MIN_AREA[layer] / width + GRID
    center = box.center()
    return canvas.rect(layer, center.x - width / 2, center.y - height / 2,
                       center.x + width / 2, center.y + height / 2)


STACK = [
    # cut, lower metal, upper metal, size, space, lower enclosure, upper enclosure
    ("mcon", "li", "m1", MCON, MCON_SPACE, 0.0,      M1_MCON),
    ("via1", "m1", "m2", VIA1, VIA1_SPACE, M1_VIA1,  M2_VIA1),
    ("via2", "m2", "m3", VIA2, VIA2_SPACE, M2_VIA2,  M3_VIA2),
    ("via3", "m3", "m4", VIA3, VIA3_SPACE, M3_VIA3,  M4_VIA3),
]
METALS = ["li", "m1", "m2", "m3", "m4"]


def via(canvas, x, y, lower, upper, width=0.0, height=0.0):
    """Via stack centred on (x, y) from metal lower to metal upper."""
    for cut, bottom, top, size, space, enclose_bottom, enclose_top in STACK:
        if METALS.index(bottom) < METALS.index(lower) or METALS.index(top) > METALS.index(upper):
            continue
        region = db.DBox(x - max(width, size) / 2, y - max(height, size) / 2,
                         x + max(width, size) / 2, y + max(height, size) / 2)
        cuts(canvas, cut, region, size, space)
        metal(canvas, bottom, grow(region, enclose_bottom))
        metal(canvas, top, grow(region, enclose_top))


def wire(canvas, layer, x0, y0, x1, y1, width=None):
    """Straight wire between two points, horizontal or vertical."""
    half = (WIRE[layer] if width is None else width) / 2
    if abs(y1 - y0) < 1e-9:
        return canvas.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return canvas.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


#------------------------------------------------------------------------------
# Transistor
#------------------------------------------------------------------------------

def simple_pattern(name):
    return "".join("SD"[i % 2] for i in range(Mos.sizes[name]["nf"] + 1))


class Mos:
    """One diffusion of fingers under a common gate.

    The pattern names every source or drain column from left to right: S is
    the common source and a letter is the drain of the device it maps to.
    Device names refer to the sizes table that the layout script sets.
    """

    sizes = {}

    def __init__(self, canvas, x, y, devices, pattern=None, gate="top"):
        if isinstance(devices, str):
            pattern = pattern or simple_pattern(devices)
            devices = {"D": devices}
        self.devices = devices
        self.pattern = pattern
        self.kind, self.length, self.finger, self.width = Mos.size_of(devices, pattern)
        self.fingers = len(pattern) - 1
        self.pitch = self.length + SD
        flip = gate == "bottom"
        self.transform = db.DCplxTrans(1, 0, flip, db.DVector(x, y + (self.finger if flip else 0)))
        self.canvas = canvas
        self.strips = []
        self._draw()

    @staticmethod
    def size_of(devices, pattern=None):
        """Kind, length, finger width and diffusion width of a pattern."""
        if isinstance(devices, str):
            pattern = pattern or simple_pattern(devices)
            devices = {"D": devices}
        first = Mos.sizes[next(iter(devices.values()))]
        finger = snap(first["w"] / first["nf"])
        for letter, name in devices.items():
            size = Mos.sizes[name]
            fingers = sum(1 for a, b in zip(pattern, pattern[1:]) if letter in (a, b))
            assert fingers == size["nf"], name
            assert size["kind"] == first["kind"] and size["l"] == first["l"], name
            assert abs(size["w"] / size["nf"] - finger) < 1e-6, name
        assert all("S" in pair for pair in zip(pattern, pattern[1:])), pattern
        fingers = len(pattern) - 1
        return first["kind"], first["l"], finger, fingers * first["l"] + (fingers + 1) * SD

    def _put(self, layer, x0, y0, x1, y1):
        return self.canvas.box(layer, db.DBox(x0, y0, x1, y1).transformed(self.transform))

    def _draw(self):
        finger, length = self.finger, self.length
        implant = "nsdm" if self.kind == "nfet" else "psdm"
        self.diff = self._put("diff", 0, 0, self.width, finger)
        self._put(implant, -SDM_DIFF, -SDM_DIFF, self.width + SDM_DIFF, finger + SDM_DIFF)

        # gates and their bar
        licon_y = finger + GATE_LICON
        bar_bottom, bar_top = licon_y - POLY_LICON, licon_y + LICON + POLY_LICON
        for i in range(self.fingers):
            left = SD + i * self.pitch
            self._put("poly", left, -POLY_ENDCAP, left + length, bar_top)
        bar_left, bar_right = SD, self.width - SD
        if bar_right - bar_left < LICON + 2 * POLY_LICON:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = middle - LICON / 2 - POLY_LICON, middle + LICON / 2 + POLY_LICON
        self._put("poly", bar_left, bar_bottom, bar_right, bar_top)
        xs = cut_positions(bar_left + POLY_LICON, bar_right - POLY_LICON, LICON, LICON_SPACE)
        for x in xs:
            self._put("licon", x, licon_y, x + LICON, licon_y + LICON)
        self._put("npc", xs[0] - NPC_LICON, licon_y - NPC_LICON, xs[-1] + LICON + NPC_LICON,
                  licon_y + LICON + NPC_LICON)
        li_left, li_right = xs[0] - LI_LICON, xs[-1] + LICON + LI_LICON
        if li_right - li_left < GATE_MIN:
            middle = (li_left + li_right) / 2
            li_left, li_right = middle - GATE_MIN / 2, middle + GATE_MIN / 2
        self._put("li", li_left, licon_y, li_right, licon_y + LICON)
        ms = cut_positions(li_left, li_right, MCON, MCON_SPACE)
        for x in ms:
            self._put("mcon", x, licon_y, x + MCON, licon_y + MCON)
        m1_left, m1_right = ms[0] - M1_MCON, ms[-1] + MCON + M1_MCON
        if m1_right - m1_left < GATE_MIN:
            middle = (m1_left + m1_right) / 2
            m1_left, m1_right = middle - GATE_MIN / 2, middle + GATE_MIN / 2
        rim = (GATE_BAR - MCON) / 2
        self.gate = self._put("m1", m1_left, licon_y - rim, m1_right, licon_y + MCON + rim)

        # sources and drains
        ys = cut_positions(LICON_DIFF + 0.02, finger - LICON_DIFF - 0.02, LICON, LICON_SPACE)
        for i in range(self.fingers + 1):
            middle = SD / 2 + i * self.pitch
            left = middle - LICON / 2
            for y in ys:
                self._put("licon", left, y, left + LICON, y + LICON)
            li_bottom, li_top = ys[0] - LI_LICON, ys[-1] + LICON + LI_LICON
            self._put("li", left, li_bottom, left + LICON, li_top)
            ms = cut_positions(li_bottom, li_top, MCON, MCON_SPACE)
            for y in ms:
                self._put("mcon", left, y, left + MCON, y + MCON)
            self.strips.append(self._put("m1", middle - STRIP / 2, ms[0] - M1_MCON,
                                         middle + STRIP / 2, ms[-1] + MCON + M1_MCON))

    def strips_of(self, key):
        return [strip for strip, column in zip(self.strips, self.pattern) if column == key]

    def bus(self, key, y0, y1, left=None, right=None):
        """Metal2 bus over the columns of one net, from y0 to y1 above the diffusion's bottom."""
        bottom = self.diff.bottom
        return bus(self.canvas, self.strips_of(key), bottom + y0, bottom + y1, left, right)

    def gate_x(self, fraction):
        return snap(self.gate.left + 0.2 + fraction * (self.gate.width() - 0.4))


def bus(canvas, strips, y0, y1, left=None, right=None):
    """Metal2 bus with a column of via1 on each strip."""
    for strip in strips:
        x = strip.center().x
        cuts(canvas, "via1", db.DBox(x - VIA1 / 2, y0 + M2_VIA1, x + VIA1 / 2, y1 - M2_VIA1), VIA1, VIA1_SPACE)
    left = min(s.center().x for s in strips) - VIA1 / 2 - M2_VIA1 if left is None else left
    right = max(s.center().x for s in strips) + VIA1 / 2 + M2_VIA1 if right is None else right
    return canvas.rect("m2", left, y0, right, y1)


def drop(canvas, strip, y):
    """Extend a strip in metal1 to height y."""
    if y < strip.bottom:
        return canvas.rect("m1", strip.left, y, strip.right, strip.bottom)
    return canvas.rect("m1", strip.left, strip.top, strip.right, y)


def tie_gate(canvas, mos, strip):
    """Join a strip to the gate bar of its own device."""
    gate = mos.gate
    if gate.bottom > strip.top:
        canvas.rect("m1", strip.left, strip.top - 0.10, strip.right, gate.top)
    else:
        canvas.rect("m1", strip.left, gate.bottom, strip.right, strip.bottom + 0.10)
    canvas.rect("m1", min(gate.left, strip.left), gate.bottom, max(gate.right, strip.right), gate.top)


#------------------------------------------------------------------------------
# Taps, wells and capacitor
#------------------------------------------------------------------------------

def tap_cuts(canvas, box, trim=0.0):
    """Licon and mcon rows along a tap; returns the li and metal1 span."""
    along_x = box.width() >= box.height()
    middle = box.center()
    if along_x:
        row = db.DBox(box.left + LICON_TAP + trim, middle.y - LICON / 2,
                      box.right - LICON_TAP - trim, middle.y + LICON / 2)
        span = db.DBox(row.left - LI_LICON, box.bottom, row.right + LI_LICON, box.top)
        mcon_row = db.DBox(span.left + 0.03, row.bottom, span.right - 0.03, row.top)
    else:
        row = db.DBox(middle.x - LICON / 2, box.bottom + LICON_TAP + trim,
                      middle.x + LICON / 2, box.top - LICON_TAP - trim)
        span = db.DBox(box.left, row.bottom - LI_LICON, box.right, row.top + LI_LICON)
        mcon_row = db.DBox(row.left, span.bottom + 0.03, row.right, span.top - 0.03)
    cuts(canvas, "licon", row, LICON, LICON_SPACE)
    cuts(canvas, "mcon", mcon_row, MCON, MCON_SPACE)
    return span


def tap_strip(canvas, kind, box):
    """Straight tap with its contacts; returns its metal1."""
    canvas.box("tap", box)
    canvas.box("psdm" if kind == "ptap" else "nsdm", grow(box, SDM_DIFF))
    span = tap_cuts(canvas, box)
    canvas.box("li", span)
    return canvas.box("m1", span)


def tap_ring(canvas, kind, outer, width=TAP):
    """Closed tap ring; returns the metal1 of its four sides."""
    inner = grow(outer, -width)
    sides = {
        "bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.DBox(outer.left, inner.top, outer.right, outer.top),
        "left":   db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    }
    implant = "psdm" if kind == "ptap" else "nsdm"
    for name, side in sides.items():
        canvas.box("tap", side)
        canvas.box(implant, grow(side, SDM_DIFF))
        tap_cuts(canvas, side, 0.10 if name in ("left", "right") else 0.0)
        canvas.box("li", side)
        canvas.box("m1", side)
    return sides


def pocket(canvas, holes):
    """Deep n-well with one isolated p-well for each hole, ringed by n-well."""
    bound = holes[0]
    for hole in holes[1:]:
        bound = bound + hole
    canvas.box("dnwell", grow(bound, POCKET_IN))
    outer = grow(bound, POCKET_RING)
    canvas.rect("nwell", outer.left, outer.bottom, outer.right, bound.bottom)
    canvas.rect("nwell", outer.left, bound.top, outer.right, outer.top)
    canvas.rect("nwell", outer.left, bound.bottom, bound.left, bound.top)
    canvas.rect("nwell", bound.right, bound.bottom, outer.right, bound.top)
    for left, right in zip(holes[:-1], holes[1:]):
        canvas.rect("nwell", left.right, bound.bottom, right.left, bound.top)
    middle = (POCKET_RING - TAP) / 2
    ring = tap_ring(canvas, "ntap", grow(bound, POCKET_RING - middle), TAP)
    return outer, ring


def mim(canvas, size, x, y):
    """MIM capacitor: metal3 bottom plate, metal4 top plate."""
    capm = canvas.rect("capm", x, y, x + size["w"], y + size["l"])
    bottom = canvas.box("m3", grow(capm, CAPM_M3 + 0.06))
    inner = grow(capm, -CAPM_VIA3)
    cuts(canvas, "via3", inner, VIA3, 0.60)
    top = canvas.box("m4", grow(capm, -0.05))
    return capm, bottom, top


#------------------------------------------------------------------------------
# Poly resistor
#------------------------------------------------------------------------------
# Each head of the kit's res_high_po holds one 0.19 x 2.0 um contact slot with
# 0.08 um of poly past it, and two columns of mcon.

RES_SLOT       = 0.19    # licon.1b
RES_SLOT_LONG  = 2.00    # licon.1c
RES_HEAD       = RES_SLOT_LONG + POLY_LICON
RES_PSDM       = 0.11
RES_NPC        = 0.095
RES_RPM_ALONG  = 0.20
RES_RPM_WIDTH  = 1.27    # rpm.1a
RES_MCON_SIDE  = 0.095   # inner edge of an mcon column from the axis


def poly_resistor(canvas, x, y, width, length):
    """Straight res_high_po along x, body from x to x + length, axis at y.
    Returns the metal1 of its left and right heads."""
    left, right = x - RES_HEAD, x + length + RES_HEAD
    half = width / 2
    canvas.rect("poly", left, y - half, right, y + half)
    canvas.rect("polyres", x, y - half, x + length, y + half)
    canvas.rect("psdm", left - RES_PSDM, y - half - RES_PSDM, right + RES_PSDM, y + half + RES_PSDM)
    canvas.rect("npc", left - RES_NPC, y - half - RES_NPC, right + RES_NPC, y + half + RES_NPC)
    rpm_half = max(RES_RPM_WIDTH, width + 2 * RES_RPM_ALONG) / 2
    canvas.rect("rpm", left - RES_RPM_ALONG, y - rpm_half, right + RES_RPM_ALONG, y + rpm_half)
    heads = []
    for inner, sign in ((x, -1), (x + length, 1)):
        outer = inner + sign * RES_SLOT_LONG
        canvas.rect("licon", inner, y - RES_SLOT / 2, outer, y + RES_SLOT / 2)
        canvas.rect("li", inner - sign * LI_LICON, y - half, outer + sign * LI_LICON, y + half)
        span = db.DBox(min(inner, outer), y - half, max(inner, outer), y + half)
        for cx in cut_positions(span.left, span.right, MCON, MCON_SPACE):
            for cy in (y - RES_MCON_SIDE - MCON, y + RES_MCON_SIDE):
                canvas.rect("mcon", cx, cy, cx + MCON, cy + MCON)
        m1_half = RES_MCON_SIDE + MCON + M1_MCON
        heads.append(canvas.rect("m1", span.left - 0.05, y - m1_half, span.right + 0.05, y + m1_half))
    return heads


#------------------------------------------------------------------------------
# Routing channel
#------------------------------------------------------------------------------

TRACK_PITCH = 0.60                    # metal2 and metal4 tracks alternate
TRACK       = {"m2": 0.40, "m4": 0.50}
POST        = 0.50                    # metal3 post, as wide as its via pads
POST_PITCH  = 0.80                    # posts of two nets side by side


class Channel:
    """One horizontal track for each net, reached from the terminals by
    vertical metal3 posts at hand-picked places."""

    def __init__(self, canvas, bottom, nets):
        self.canvas = canvas
        self.tracks = {}
        y = bottom + TRACK_PITCH
        for index, net in enumerate(nets):
            if net is not None:
                self.tracks[net] = ("m2" if index % 2 == 0 else "m4", y)
            y += TRACK_PITCH
        self.bottom = bottom
        self.top = y
        self.reach = {}
        self.vias = {}
        self.posts = []

    def post(self, net, x, ends):
        """Metal3 post at x joining terminals, each (y, layer), to the net's track."""
        ys = [y for y, _ in ends]
        if net in self.tracks:
            layer, y = self.tracks[net]
            # A post beside another of its net shares that one's track via,
            # which the bridge in draw() reaches.
            vias = self.vias.setdefault(net, [])
            if not any(abs(x - other) < POST_PITCH for other in vias):
                via(self.canvas, x, y, *(("m2", "m3") if layer == "m2" else ("m3", "m4")))
                vias.append(x)
            ys.append(y)
            self.reach.setdefault(net, []).append(x)
        for y, layer in ends:
            if layer == "m4":
                via(self.canvas, x, y, "m3", "m4")
            elif layer != "m3":
                via(self.canvas, x, y, layer, "m3")
        low, high = min(ys), max(ys)
        wire(self.canvas, "m3", x, low, x, high, POST)
        self.posts.append((net, x, low, high))

    def gate_post(self, mos, net, x):
        """Post on a gate bar, carried in metal1 to x."""
        gate = mos.gate
        self.canvas.rect("m1", min(x - 0.16, gate.left), gate.bottom, max(x + 0.16, gate.right), gate.top)
        self.post(net, x, [(gate.center().y, "m1")])

    def strip_post(self, mos, strip, net):
        """Post on a source or drain strip, near its channel end."""
        toward_bottom = mos.gate.top < mos.diff.bottom
        y = strip.bottom + 0.40 if toward_bottom else strip.top - 0.40
        self.post(net, strip.center().x, [(y, "m1")])

    def draw(self):
        clashes = []
        for i, (net, x, low, high) in enumerate(self.posts):
            for other, other_x, other_low, other_high in self.posts[:i]:
                if other != net and abs(other_x - x) < POST_PITCH and \
                        low < other_high + POST_PITCH and other_low < high + POST_PITCH:
                    clashes.append(f"{net} at x = {x:.3f} meets {other} at x = {other_x:.3f}")
        if clashes:
            raise ValueError("posts too close:\n  " + "\n  ".join(clashes))

        # Posts of one net that meet at a track are bridged, to avoid a
        # metal3 notch between their via pads.
        for i, (net, x, low, high) in enumerate(self.posts):
            for other, other_x, other_low, other_high in self.posts[:i]:
                if other == net and 0 < abs(other_x - x) < POST_PITCH + POST and \
                        low <= other_high and other_low <= high:
                    self.canvas.rect("m3", min(x, other_x), max(low, other_low) - 0.35,
                                     max(x, other_x), min(high, other_high) + 0.35)
        for net, xs in self.reach.items():
            layer, y = self.tracks[net]
            wire(self.canvas, layer, min(xs), y, max(xs), y, TRACK[layer])


#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Nmos rows sit under a routing channel with the gates up, pmos rows over it
# with the gates down.

ROW_GAP    = 1.60    # between devices of a row, holds one gate post
GATE_REACH = GATE_LICON + LICON + NPC_LICON


def nmos_row(canvas, entries, x, top):
    """Nmos devices left to right, gates up, diffusions ending at top."""
    row = {}
    for name, devices, pattern in entries:
        finger = Mos.size_of(devices, pattern)[2]
        row[name] = Mos(canvas, x + ROW_GAP / 2, top - finger, devices, pattern)
        x = row[name].diff.right + ROW_GAP / 2
    return row, x


def pmos_row(canvas, entries, x, base):
    """Pmos devices left to right, gates down, diffusions starting at base."""
    row = {}
    for name, devices, pattern in entries:
        row[name] = Mos(canvas, x + ROW_GAP / 2, base, devices, pattern, gate="bottom")
        x = row[name].diff.right + ROW_GAP / 2
    return row, x


def gap(mos):
    return mos.diff.left - ROW_GAP / 2


def link(canvas, left, right, y0, y1):
    """Metal1 between two strips of neighbouring devices."""
    canvas.rect("m1", left.center().x, y0, right.center().x, y1)


#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------

def write_cell(name, draw):
    """Draw one top cell with its port labels and write it as GDS."""
    parser = argparse.ArgumentParser(description=f"Draw {name}.")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    for net, (layer, point) in draw(canvas).items():
        canvas.label(layer, net, point.x, point.y)

    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{name}.gds")
    layout.write(path)
    print(path)
