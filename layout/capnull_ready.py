#==============================================================================
# capnull_ready.py    Layout of the capnull wake-up delay and ready
#==============================================================================

import klayout.db as db

from devices import *

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

DEVICES = {
    # delay
    "rzp":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "rzn":   dict(kind="nfet", w=0.42, l=0.15, nf=1),
    "src":   dict(kind="pfet", w=4.0,  l=8.00, nf=1),
    "clear": dict(kind="nfet", w=0.42, l=0.15, nf=1),
    "enp":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "enn":   dict(kind="nfet", w=0.42, l=0.15, nf=1),
    "enclr": dict(kind="nfet", w=2.0,  l=0.15, nf=1),
    # output
    "d1p":   dict(kind="pfet", w=0.84, l=0.50, nf=1),
    "d1n":   dict(kind="nfet", w=0.42, l=0.50, nf=1),
    "d2p":   dict(kind="pfet", w=0.84, l=0.25, nf=1),
    "d2n":   dict(kind="nfet", w=0.42, l=0.15, nf=1),
    "nap":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "nbp":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "ncp":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "ndp":   dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "nan":   dict(kind="nfet", w=1.68, l=0.15, nf=1),
    "nbn":   dict(kind="nfet", w=1.68, l=0.15, nf=1),
    "ncn":   dict(kind="nfet", w=1.68, l=0.15, nf=1),
    "ndn":   dict(kind="nfet", w=1.68, l=0.15, nf=1),
    "op":    dict(kind="pfet", w=3.4,  l=0.25, nf=1),
    "on":    dict(kind="nfet", w=1.0,  l=0.15, nf=1),
}

CAPACITORS = {
    "cap": dict(w=10.0, l=10.0),
}

Mos.sizes = DEVICES

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The MIM sits right of the rows inside the widened p-tap ring. delay takes a
# metal4 track, which runs straight onto the top plate.

CAP_GAP   = 1.50    # pmos ring to the capacitor
CAP_DROP  = 2.00    # capacitor below the channel floor
PORT_EDGE = 0.30    # port labels from the left edge

TRACKS = ["readyb", "rzokb", "ready", "rzok", "en", "late", "early", "delay", "pb", "enb", "vok"]
PORTS  = ["en", "pb", "rzok", "ready", "vok"]

NMOS = [("rzn", "rzn", None), ("clear", "clear", None), ("enn", "enn", None), ("enclr", "enclr", None),
        ("d1n", "d1n", None), ("d2n", "d2n", None)]
NAND_SHIFT = 3.6    # keeps the nand's posts clear of the pmos posts above
NAND = [("on", "on", None), ("nan", "nan", "DS"), ("nbn", "nbn", "DS"), ("ncn", "ncn", "DS"),
        ("ndn", "ndn", "DS")]
PMOS = [("rzp", "rzp", None), ("enp", "enp", None), ("src", "src", None), ("d1p", "d1p", None),
        ("d2p", "d2p", None), ("nap", "nap", "SD"), ("nbp", "nbp", "DS"), ("ncp", "ncp", "SD"),
        ("ndp", "ndp", "DS"), ("op", "op", None)]


#------------------------------------------------------------------------------
# Ready
#------------------------------------------------------------------------------

def draw_ready(canvas, x0, y0):
    finger = max(Mos.size_of(devices, pattern)[2] for _, devices, pattern in NMOS + NAND)
    nmos_top = y0 + TAP + TAP_GAP + finger
    channel = Channel(canvas, nmos_top + GATE_REACH + TAP_GAP + TAP, TRACKS)

    # rows
    n, x = nmos_row(canvas, NMOS, x0 + TAP + TAP_GAP, nmos_top)
    nand, nmos_right = nmos_row(canvas, NAND, x + NAND_SHIFT, nmos_top)
    n.update(nand)
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    p, pmos_right = pmos_row(canvas, PMOS, x0 + NWELL_MARGIN + TAP + TAP_GAP, pmos_base)
    right = max(nmos_right, pmos_right) + TAP_GAP
    pmos_top = max(mos.diff.top for mos in p.values()) + TAP_GAP

    # capacitor and rings
    size = CAPACITORS["cap"]
    capm, plate, top_plate = mim(canvas, size, right + TAP + CAP_GAP, channel.bottom - CAP_DROP)
    pmos_box = db.DBox(x0 + NWELL_MARGIN, pmos_ring_bottom, right + TAP, pmos_top + TAP)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    canvas.box("nwell", grow(pmos_box, NWELL_MARGIN))
    nmos_ring = tap_ring(canvas, "ptap", db.DBox(x0, y0, plate.right + CAP_GAP + TAP, channel.bottom))
    cell_right = nmos_ring["right"].right
    rail = pmos_ring["top"]
    canvas.rect("m1", rail.right, rail.bottom, cell_right, rail.top)

    for name in ("rzn", "clear", "enn", "enclr", "d1n", "d2n", "ndn", "on"):
        for strip in n[name].strips_of("S"):
            drop(canvas, strip, nmos_ring["bottom"].top)
    for name in ("rzp", "src", "enp", "d1p", "d2p", "nap", "nbp", "ncp", "ndp", "op"):
        for strip in p[name].strips_of("S"):
            drop(canvas, strip, pmos_ring["top"].bottom)

    # bottom plate to vss
    plate_x = capm.center().x
    canvas.rect("m3", plate_x - 1.0, nmos_ring["bottom"].bottom, plate_x + 1.0, plate.bottom)
    via(canvas, plate_x, nmos_ring["bottom"].center().y, "m1", "m3", width=1.6)

    # rzok and en inverters
    for mos, gate, drain in ((n["rzn"], "rzok", "rzokb"), (p["rzp"], "rzok", "rzokb"),
                             (n["enn"], "en", "enb"), (p["enp"], "en", "enb")):
        channel.gate_post(mos, gate, gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], drain)

    # delay node
    for mos, gate in ((n["clear"], "rzokb"), (n["enclr"], "enb"), (p["src"], "pb")):
        channel.gate_post(mos, gate, gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], "delay")

    # delay inverters
    for mos, gate, drain in ((n["d1n"], "delay", "early"), (p["d1p"], "delay", "early"),
                             (n["d2n"], "early", "late"), (p["d2p"], "early", "late")):
        channel.gate_post(mos, gate, gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], drain)

    # nand, nfets in series from readyb at the left down to vss
    stack = [n["nan"], n["nbn"], n["ncn"], n["ndn"]]
    for mos, gate in zip(stack, ("late", "en", "rzok", "vok")):
        channel.gate_post(mos, gate, gap(mos))
    for upper, lower in zip(stack, stack[1:]):
        link(canvas, upper.strips_of("S")[0], lower.strips_of("D")[0],
             lower.diff.bottom + 0.07, lower.diff.top - 0.07)
    channel.strip_post(stack[0], stack[0].strips_of("D")[0], "readyb")

    # nand pfets, in pairs sharing a drain link
    nap, nbp, ncp, ndp = p["nap"], p["nbp"], p["ncp"], p["ndp"]
    for mos, gate in ((nap, "late"), (nbp, "en"), (ncp, "rzok"), (ndp, "vok")):
        channel.gate_post(mos, gate, gap(mos))
    for left, right in ((nap, nbp), (ncp, ndp)):
        link(canvas, left.strips_of("D")[0], right.strips_of("D")[0],
             right.diff.bottom + 0.07, right.diff.top - 0.07)
        channel.strip_post(left, left.strips_of("D")[0], "readyb")

    # output inverter
    for mos in (n["on"], p["op"]):
        channel.gate_post(mos, "readyb", gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], "ready")

    channel.draw()

    # delay track onto the top plate
    layer, y = channel.tracks["delay"]
    assert layer == "m4" and capm.bottom + 1.0 < y < capm.top - 1.0
    wire(canvas, "m4", max(channel.reach["delay"]), y, capm.center().x, y, TRACK["m4"])

    # signal ports at the left edge
    ports = {
        "vss": ("m1", nmos_ring["bottom"].center()),
        "vdd": ("m1", db.DPoint((x0 + cell_right) / 2, rail.center().y)),
    }
    for net in PORTS:
        layer, y = channel.tracks[net]
        wire(canvas, layer, x0 + TRACK[layer] / 2, y, min(channel.reach[net]), y, TRACK[layer])
        ports[net] = (layer, db.DPoint(x0 + PORT_EDGE, y))
    return ports


if __name__ == "__main__":
    write_cell("capnull_ready", lambda canvas: draw_ready(canvas, 0.0, 0.0))
