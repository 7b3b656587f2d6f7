#==============================================================================
# capnull_monitor.py    Layout of the capnull supply monitor
#==============================================================================

import klayout.db as db

from devices import *

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------
# The foot is drawn in 20 fingers of 2 um where the schematic has 4 of 10 um,
# so that it fits in the strip between the resistors and the vdd rail.

DEVICES = {
    # comparator
    "pd":   dict(kind="pfet", w=8.0,  l=0.50, nf=1),
    "pt":   dict(kind="pfet", w=8.0,  l=0.50, nf=1),
    "ph":   dict(kind="pfet", w=0.5,  l=0.50, nf=1),
    "hs":   dict(kind="pfet", w=1.0,  l=0.50, nf=1),
    "pn":   dict(kind="nfet", w=10.0, l=2.50, nf=2),
    "nt":   dict(kind="nfet", w=5.0,  l=2.50, nf=1),
    # output
    "op":   dict(kind="pfet", w=0.42, l=0.50, nf=1),
    "on":   dict(kind="nfet", w=1.68, l=0.50, nf=1),
    # divider foot
    "foot": dict(kind="nfet", w=40.0, l=0.50, nf=20),
}

# Each unit of the divider is drawn as two halves in series.
RESISTORS = {
    "upper": dict(w=0.69, l=26.5),
    "lower": dict(w=0.69, l=25.5),
}

CAPACITORS = {
    "speedup": dict(w=22.4, l=30),
}

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The comparator takes the bias's channel band, its nmos under the tracks and
# its pmos over them, with its own nets on the track heights that the bias
# leaves free this far right. The divider's halves stand in one column
# block to the right, under the speed-up capacitor, and the foot lies across
# their top ends below the vdd rail.
#
# The halves run as one serpentine from vdd at the right (column 16) to the
# foot at the left (column 1), and tap is the top joint of columns 9 and 8.
# Columns 0 and 17 are dummies on vss. One rpm and one psdm cover the block,
# since the halves sit closer than the spacing of those layers.

BLOCK_GAP  = 0.40    # ring to ring, bridged in metal1
RES_PITCH  = 1.20    # column axis to axis
RES_GAP    = 0.70    # resistor poly to its ring, keeps psdm clear of the ring's
JOINT      = 0.95    # joints from the body end of a head
COLUMNS    = 18
LOWER      = range(1, 9)
SUPPLY     = 16
TAP_JOINT  = (9, 8)
FOOT       = 1
FOOT_BUS   = (0.30, 0.90)
CAP_TOP    = 0.35    # speed-up capacitor below the top joints

TRACKS = ["nb", "tap", "pl", None, "o", None, None, "vok"]

NMOS = [("pn", "pn", None), ("nt", "nt", None), ("on", "on", None)]
PMOS = [("copy", {"A": "pd", "B": "pt"}, "ASB"), ("ph", "ph", "SD"), ("hs", "hs", "SD"),
        ("op", "op", None)]


class Turned:
    """Canvas turned a quarter anticlockwise: x along the column, y across it."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rect(self, layer, x0, y0, x1, y1):
        return self.canvas.rect(layer, -y0, x0, -y1, x1)


#------------------------------------------------------------------------------
# Comparator
#------------------------------------------------------------------------------

def draw_comparator(canvas, channel, x0, y0, ring_top):
    nmos_top = channel.bottom - TAP - TAP_GAP - GATE_REACH
    n, nmos_right = nmos_row(canvas, NMOS, x0 + TAP + TAP_GAP, nmos_top)
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    p, pmos_right = pmos_row(canvas, PMOS, x0 + NWELL_MARGIN + TAP + TAP_GAP, pmos_base)

    # rings
    right = max(nmos_right, pmos_right + NWELL_MARGIN) + TAP_GAP
    nmos_ring = tap_ring(canvas, "ptap", db.DBox(x0, y0, right + TAP, channel.bottom))
    pmos_box = db.DBox(x0 + NWELL_MARGIN, pmos_ring_bottom, pmos_right + TAP_GAP + TAP, ring_top)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    canvas.box("nwell", grow(pmos_box, NWELL_MARGIN))
    for name in ("pn", "nt", "on"):
        for strip in n[name].strips_of("S"):
            drop(canvas, strip, nmos_ring["bottom"].top)
    for name in ("copy", "ph", "op"):
        for strip in p[name].strips_of("S"):
            drop(canvas, strip, pmos_ring["top"].bottom)

    # pfet diode and its copy, the hysteresis source and switch
    copy, ph, hs = p["copy"], p["ph"], p["hs"]
    tie_gate(canvas, copy, copy.strips_of("A")[0])
    channel.gate_post(copy, "pl", gap(copy))
    channel.strip_post(copy, copy.strips_of("B")[0], "o")
    channel.gate_post(ph, "pl", gap(ph))
    link(canvas, ph.strips_of("D")[0], hs.strips_of("S")[0], ph.diff.bottom + 0.07, ph.diff.top - 0.07)
    channel.gate_post(hs, "vok", gap(hs))
    channel.strip_post(hs, hs.strips_of("D")[0], "o")

    # nb sink of the diode and the reference nfet
    for name, gate, drain in (("pn", "nb", "pl"), ("nt", "tap", "o")):
        channel.gate_post(n[name], gate, gap(n[name]))
        channel.strip_post(n[name], n[name].strips_of("D")[0], drain)

    # output inverter
    for mos in (n["on"], p["op"]):
        channel.gate_post(mos, "o", gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], "vok")
    return nmos_ring


#------------------------------------------------------------------------------
# Divider, foot and speed-up capacitor
#------------------------------------------------------------------------------

def draw_divider(canvas, channel, x0, y0, rail):
    width = RESISTORS["upper"]["w"]
    length = RESISTORS["upper"]["l"] + 2 * RES_HEAD

    # columns, tops level
    ring_right = x0 + 2 * (TAP + RES_GAP) + (COLUMNS - 1) * RES_PITCH + width
    axis = [x0 + TAP + RES_GAP + width / 2 + column * RES_PITCH for column in range(COLUMNS)]
    top = y0 + TAP + RES_GAP + length
    heads = []
    for column, x in enumerate(axis):
        size = RESISTORS["lower"] if column in LOWER else RESISTORS["upper"]
        bottom, upper = poly_resistor(Turned(canvas), top - size["l"] - RES_HEAD, -x, width, size["l"])
        heads.append({"bottom": bottom, "top": upper})
    box = db.DBox(x0, y0, ring_right, top + RES_GAP + TAP)
    ring = tap_ring(canvas, "ptap", box)
    canvas.rect("rpm", axis[0] - RES_RPM_WIDTH / 2, y0 + TAP + RES_GAP - RES_RPM_ALONG,
                axis[-1] + RES_RPM_WIDTH / 2, top + RES_RPM_ALONG)
    canvas.box("psdm", grow(box, SDM_DIFF))

    def joint_y(column, side):
        head = heads[column][side]
        return head.bottom + 0.05 + JOINT if side == "top" else head.top - 0.05 - JOINT

    # dummies on vss
    for column in (0, COLUMNS - 1):
        head = heads[column]
        canvas.rect("m1", head["bottom"].left, ring["bottom"].top - 0.10, head["bottom"].right, head["bottom"].bottom)
        canvas.rect("m1", head["top"].left, head["top"].top, head["top"].right, ring["top"].bottom + 0.10)

    # serpentine, bottom joints from the supply column and top joints next
    for column in range(SUPPLY, FOOT, -1):
        side = "bottom" if column % 2 == 0 else "top"
        y = joint_y(column, side)
        canvas.rect("m1", axis[column - 1], y - 0.25, axis[column], y + 0.25)

    # foot across the top ends, gates up under the vdd rail
    foot_bottom = ring["top"].top + TAP_GAP
    nb_x = axis[0]
    foot = Mos(canvas, nb_x + ROW_GAP / 2, foot_bottom, "foot")
    for strip in foot.strips_of("S"):
        drop(canvas, strip, ring["top"].top)
    foot_bus = foot.bus("D", *FOOT_BUS, left=axis[FOOT] - WIRE["m2"] / 2)
    end_y = joint_y(FOOT, "top")
    via(canvas, axis[FOOT], end_y, "m1", "m2")
    wire(canvas, "m2", axis[FOOT], end_y, axis[FOOT], foot_bus.center().y)

    # nb down the left dummy to the foot's gate
    gate = foot.gate
    canvas.rect("m1", nb_x - 0.16, gate.bottom, gate.left, gate.top)
    via(canvas, nb_x, gate.center().y, "m1", "m2")
    _, nb_y = channel.tracks["nb"]
    wire(canvas, "m2", nb_x, nb_y, nb_x, gate.center().y)
    channel.reach["nb"].append(nb_x)

    # speed-up capacitor over the columns, the tap joint onto its bottom plate
    size = CAPACITORS["speedup"]
    tap_x, tap_y = (axis[TAP_JOINT[0]] + axis[TAP_JOINT[1]]) / 2, joint_y(TAP_JOINT[0], "top")
    capm_top = tap_y - VIA2 / 2 - CAP_TOP
    capm, plate, top_plate = mim(canvas, size, (x0 + ring_right - size["w"]) / 2, capm_top - size["l"])
    via(canvas, tap_x, tap_y, "m1", "m3")
    wire(canvas, "m3", tap_x, tap_y, tap_x, plate.top - 0.20)

    # supply column and top plate up to the vdd rail
    supply_x = axis[SUPPLY]
    supply_y = joint_y(SUPPLY, "top")
    via(canvas, supply_x, supply_y, "m1", "m2")
    via(canvas, supply_x, rail.center().y, "m1", "m4")
    wire(canvas, "m2", supply_x, supply_y, supply_x, rail.center().y)
    wire(canvas, "m4", supply_x, top_plate.top - 0.50, supply_x, rail.center().y)

    # Tap track onto the bottom plate's left edge. Magic counts the via's own
    # metal3 as unrelated to the plate, so it keeps capm.11 from the capacitor.
    layer, y = channel.tracks["tap"]
    assert layer == "m4" and plate.bottom + 0.50 < y < plate.top - 0.50
    stub_x = capm.left - CAPM_M3_OTHER - VIA3 / 2 - M3_VIA3 - 0.05
    channel.reach["tap"].append(stub_x)
    via(canvas, stub_x, y, "m3", "m4")
    wire(canvas, "m3", stub_x, y, plate.left + 0.10, y)
    return ring


#------------------------------------------------------------------------------
# Monitor
#------------------------------------------------------------------------------

def draw_monitor(canvas, x0, y0, channel_bottom, rail):
    """Monitor right of x0 between the bias's floor y0 and its vdd rail.
    Returns the monitor's channel, whose nb and vok tracks the bias meets,
    and the metal1 of its vss rings' left side."""
    channel = Channel(canvas, channel_bottom, TRACKS)
    nmos_ring = draw_comparator(canvas, channel, x0, y0, rail.top)
    left = nmos_ring["right"].right + BLOCK_GAP
    ring = draw_divider(canvas, channel, left, y0, rail)
    channel.draw()

    # vss between the rings, vdd rail along the top
    bridge = db.DBox(nmos_ring["right"].left, y0, ring["left"].right, nmos_ring["top"].top)
    canvas.box("m1", bridge)
    canvas.box("psdm", grow(bridge, 0.0, SDM_DIFF))
    canvas.rect("m1", rail.right - 0.10, rail.bottom, ring["right"].right, rail.top)
    return channel, nmos_ring["left"]
