#==============================================================================
# capnull_enable.py    Layout of the capnull enable stretch
#==============================================================================

import klayout.db as db

from devices import *

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

DEVICES = {
    "inp":  dict(kind="pfet", w=1.68, l=0.15, nf=1),
    "inn":  dict(kind="nfet", w=0.84, l=0.50, nf=1),
    "dump": dict(kind="nfet", w=2.0,  l=0.15, nf=1),
    "fill": dict(kind="pfet", w=0.42, l=8.00, nf=1),
    "cap":  dict(kind="nfet", w=2.0,  l=1.50, nf=1),
    "b1p":  dict(kind="pfet", w=0.84, l=0.50, nf=1),
    "b1n":  dict(kind="nfet", w=0.42, l=0.50, nf=1),
    "b2p":  dict(kind="pfet", w=1.68, l=0.50, nf=1),
    "b2n":  dict(kind="nfet", w=0.84, l=0.50, nf=1),
}

Mos.sizes = DEVICES

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

PORT_EDGE = 0.30    # port labels from the left edge

TRACKS = ["ienb", "ien", "enb", "stretch", "en"]
PORTS  = ["en", "ien"]

NMOS = [("inn", "inn", None), ("dump", "dump", None), ("cap", "cap", None), ("b1n", "b1n", None),
        ("b2n", "b2n", None)]
PMOS = [("inp", "inp", None), ("fill", "fill", None), ("b1p", "b1p", None), ("b2p", "b2p", None)]


#------------------------------------------------------------------------------
# Enable
#------------------------------------------------------------------------------

def draw_enable(canvas, x0, y0):
    finger = max(Mos.size_of(devices, pattern)[2] for _, devices, pattern in NMOS)
    nmos_top = y0 + TAP + TAP_GAP + finger
    channel = Channel(canvas, nmos_top + GATE_REACH + TAP_GAP + TAP, TRACKS)

    # rows and rings
    n, nmos_right = nmos_row(canvas, NMOS, x0 + TAP + TAP_GAP, nmos_top)
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    p, pmos_right = pmos_row(canvas, PMOS, x0 + NWELL_MARGIN + TAP + TAP_GAP, pmos_base)
    right = max(nmos_right, pmos_right) + TAP_GAP
    pmos_top = max(mos.diff.top for mos in p.values()) + TAP_GAP

    nmos_ring = tap_ring(canvas, "ptap", db.DBox(x0, y0, right + TAP, channel.bottom))
    pmos_box = db.DBox(x0 + NWELL_MARGIN, pmos_ring_bottom, right + TAP, pmos_top + TAP)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    canvas.box("nwell", grow(pmos_box, NWELL_MARGIN))
    for mos in n.values():
        for strip in mos.strips_of("S"):
            drop(canvas, strip, nmos_ring["bottom"].top)
    for mos in p.values():
        for strip in mos.strips_of("S"):
            drop(canvas, strip, pmos_ring["top"].bottom)

    # en inverter
    for mos in (n["inn"], p["inp"]):
        channel.gate_post(mos, "en", gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], "enb")

    # timing node, its gate capacitor tied to vss on both sides
    for mos in (n["dump"], p["fill"]):
        channel.gate_post(mos, "enb", gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], "stretch")
    cap = n["cap"]
    drop(canvas, cap.strips_of("D")[0], nmos_ring["bottom"].top)
    channel.gate_post(cap, "stretch", gap(cap))

    # output buffer
    for mos, gate, drain in ((n["b1n"], "stretch", "ienb"), (p["b1p"], "stretch", "ienb"),
                             (n["b2n"], "ienb", "ien"), (p["b2p"], "ienb", "ien")):
        channel.gate_post(mos, gate, gap(mos))
        channel.strip_post(mos, mos.strips_of("D")[0], drain)

    channel.draw()

    # signal ports at the left edge
    ports = {
        "vss": ("m1", nmos_ring["bottom"].center()),
        "vdd": ("m1", pmos_ring["top"].center()),
    }
    for net in PORTS:
        layer, y = channel.tracks[net]
        wire(canvas, layer, x0 + TRACK[layer] / 2, y, min(channel.reach[net]), y, TRACK[layer])
        ports[net] = (layer, db.DPoint(x0 + PORT_EDGE, y))
    return ports


if __name__ == "__main__":
    write_cell("capnull_enable", lambda canvas: draw_enable(canvas, 0.0, 0.0))
