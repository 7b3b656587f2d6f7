#==============================================================================
# capnull_bias.py    Layout of the capnull constant-gm bias
#==============================================================================

import klayout.db as db

from devices import *
import capnull_monitor

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------
# w is the total width over all fingers, as in the schematic.

DEVICES = {
    # beta multiplier
    "m1":      dict(kind="nfet", w=10.0, l=2.50, nf=2),
    "m2half":  dict(kind="nfet", w=40.0, l=2.50, nf=8),     # four of the eight M2 devices
    "m2c":     dict(kind="nfet", w=32.0, l=0.50, nf=8),     # M2ca to M2cd
    "m4":      dict(kind="pfet", w=32.0, l=2.00, nf=2),
    "m3":      dict(kind="pfet", w=32.0, l=2.00, nf=2),
    "m3c":     dict(kind="pfet", w=32.0, l=0.50, nf=2),
    # cascode bias
    "m8":      dict(kind="pfet", w=16.0, l=2.00, nf=1),
    "m9":      dict(kind="nfet", w=0.6,  l=2.00, nf=1),
    "m10":     dict(kind="nfet", w=5.0,  l=2.50, nf=1),
    "m11":     dict(kind="pfet", w=2.0,  l=2.00, nf=1),
    # start-up
    "m5":      dict(kind="nfet", w=4.0,  l=2.00, nf=1),
    "m6":      dict(kind="pfet", w=0.42, l=10.0, nf=1),
    "m7":      dict(kind="nfet", w=0.42, l=1.00, nf=1),
    "m12":     dict(kind="nfet", w=0.42, l=1.00, nf=1),
    # enable
    "enp":     dict(kind="pfet", w=0.84, l=0.15, nf=1),
    "enn":     dict(kind="nfet", w=0.42, l=0.15, nf=1),
    "pboff":   dict(kind="pfet", w=4.0,  l=0.15, nf=1),
    "nboff":   dict(kind="nfet", w=1.0,  l=0.15, nf=1),
    "m6en":    dict(kind="pfet", w=0.42, l=0.15, nf=1),
    "kickoff": dict(kind="nfet", w=0.42, l=0.15, nf=1),
}

# End dummies of the beta multiplier, one finger of M1 each
DEVICES["dummy"] = dict(DEVICES["m1"], w=DEVICES["m1"]["w"] / DEVICES["m1"]["nf"], nf=1)

RESISTORS = {
    "rs": dict(w=0.69, l=18.17),
}

DEVICES.update(capnull_monitor.DEVICES)
Mos.sizes = DEVICES

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The beta multiplier's nmos row sits over Rs, which lies straight in its own
# p-tap ring. M1 takes the middle of the eight M2 units, with a dummy unit at
# each end.

RES_GAP     = 1.20            # resistor poly to its ring
RING_GAP    = 1.00            # resistor ring to the nmos ring
SOURCE_BUS  = (0.30, 0.90)    # src over the M2 units, above their diffusion's bottom
SPLIT_BUS   = (1.30, 1.90)    # m2d over the M2 units and the cascodes
CASCODE_BUS = (2.40, 3.00)    # pb over the cascode drains
MIRROR_BUS  = (1.00, 1.60)    # m3d from M3 to M3c
PMOS_OFFSET = -3.50           # pmos row off the centre, keeps its posts clear of the nmos posts

TRACKS = ["nb", "pb", "ncas", "pcas", "kick", "enb", "en"]

NMOS = [("dummy_left", "dummy", None), ("m2left", "m2half", "DSDSDSDSD"), ("m1", "m1", None),
        ("m2right", "m2half", "DSDSDSDSD"), ("dummy_right", "dummy", None), ("m2c", "m2c", "DSDSDSDSD"),
        ("m10", "m10", None), ("m5", "m5", None), ("m9", "m9", None), ("m7", "m7", None),
        ("m12", "m12", None), ("kickoff", "kickoff", None), ("nboff", "nboff", None), ("enn", "enn", None)]
PMOS = [("m8", "m8", "DS"), ("mirror", {"A": "m4", "B": "m3"}, "ASBSA"), ("m3c", "m3c", None),
        ("m11", "m11", None), ("m6", "m6", "DS"), ("m6en", "m6en", "DS"), ("pboff", "pboff", "DS"),
        ("enp", "enp", None)]


def tie_dummy(canvas, mos, rail):
    """Gate, source and drain of a dummy to the rail at height rail."""
    for strip in mos.strips:
        tie_gate(canvas, mos, strip)
        drop(canvas, strip, rail)


#------------------------------------------------------------------------------
# Bias
#------------------------------------------------------------------------------

def draw_bias(canvas, x0, y0):
    size = RESISTORS["rs"]
    finger = max(Mos.size_of(devices, pattern)[2] for _, devices, pattern in NMOS)

    # heights from the bottom
    res_ring_top = y0 + 2 * TAP + 2 * RES_GAP + size["w"]
    nmos_bottom = res_ring_top + RING_GAP
    nmos_top = nmos_bottom + TAP + TAP_GAP + finger
    channel = Channel(canvas, nmos_top + GATE_REACH + TAP_GAP + TAP, TRACKS)

    # nmos row
    n, x = nmos_row(canvas, NMOS, x0 + TAP + TAP_GAP, nmos_top)
    nmos_right = x + TAP_GAP
    nmos_ring = tap_ring(canvas, "ptap", db.DBox(x0, nmos_bottom, nmos_right + TAP, channel.bottom))
    rail = nmos_ring["bottom"].top
    for name in ("m1", "m10", "m5", "m9", "m7", "m12", "kickoff", "nboff", "enn"):
        for strip in n[name].strips_of("S"):
            drop(canvas, strip, rail)
    for name in ("dummy_left", "dummy_right"):
        tie_dummy(canvas, n[name], rail)

    # Rs under the row, its src head below the left M2 units
    m2left, m1, m2right = n["m2left"], n["m1"], n["m2right"]
    src_x = m2left.strips_of("S")[0].center().x
    res_left = src_x + RES_SLOT_LONG / 2
    res_ring = tap_ring(canvas, "ptap", db.DBox(res_left - RES_HEAD - RES_GAP - TAP, y0,
                                                res_left + size["l"] + RES_HEAD + RES_GAP + TAP, res_ring_top))
    res_y = (y0 + res_ring_top) / 2
    src_head, vss_head = poly_resistor(canvas, res_left, res_y, size["w"], size["l"])
    canvas.rect("m1", vss_head.right, vss_head.bottom, res_ring["right"].left, vss_head.top)
    for fraction in (0.25, 0.75):
        middle = res_ring["top"].left + fraction * res_ring["top"].width()
        canvas.rect("m1", middle - TAP, res_ring["top"].bottom, middle + TAP, nmos_ring["bottom"].top)

    # M2 units about M1
    sources = m2left.strips_of("S") + m2right.strips_of("S")
    source_bus = bus(canvas, sources, m2left.diff.bottom + SOURCE_BUS[0], m2left.diff.bottom + SOURCE_BUS[1])
    channel.post("src", src_x, [(src_head.center().y, "m1"), (source_bus.center().y, "m2")])
    m2c = n["m2c"]
    bus(canvas, m2left.strips_of("D") + m2right.strips_of("D") + m2c.strips_of("S"),
        m2left.diff.bottom + SPLIT_BUS[0], m2left.diff.bottom + SPLIT_BUS[1])
    tie_gate(canvas, m1, m1.strips_of("D")[0])
    canvas.rect("m1", m2left.gate.left, m2left.gate.bottom, m2right.gate.right, m2left.gate.top)
    channel.gate_post(m2left, "nb", gap(m2left))

    # cascodes
    cascode_bus = m2c.bus("D", *CASCODE_BUS)
    channel.gate_post(m2c, "ncas", gap(m2c))
    channel.post("pb", m2c.strips_of("D")[1].center().x, [(cascode_bus.center().y, "m2")])

    # nb units, ncas diode and the start-up pull-downs
    for name, gate, drain in (("m10", "nb", "pcas"), ("m5", "nb", "kick"), ("m7", "kick", "pb"),
                              ("m12", "kick", "pcas")):
        channel.gate_post(n[name], gate, gap(n[name]))
        channel.strip_post(n[name], n[name].strips_of("D")[0], drain)
    tie_gate(canvas, n["m9"], n["m9"].strips_of("D")[0])
    channel.gate_post(n["m9"], "ncas", gap(n["m9"]))

    # pmos row
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    pmos_width = sum(Mos.size_of(devices, pattern)[3] + ROW_GAP for _, devices, pattern in PMOS)
    pmos_left = snap((x0 + nmos_ring["right"].right - pmos_width) / 2) - TAP - TAP_GAP + PMOS_OFFSET
    p, x = pmos_row(canvas, PMOS, pmos_left + TAP + TAP_GAP, pmos_base)
    pmos_top = max(mos.diff.top for mos in p.values()) + TAP_GAP
    pmos_box = db.DBox(pmos_left, pmos_ring_bottom, x + TAP_GAP + TAP, pmos_top + TAP)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    canvas.box("nwell", grow(pmos_box, NWELL_MARGIN))
    for name in ("m8", "mirror", "m11", "m6en", "pboff", "enp"):
        for strip in p[name].strips_of("S"):
            drop(canvas, strip, pmos_ring["top"].bottom)

    # M8 beside the M4 diode and M3
    m8, mirror, m3c = p["m8"], p["mirror"], p["m3c"]
    for strip in mirror.strips_of("A"):
        tie_gate(canvas, mirror, strip)
    canvas.rect("m1", m8.gate.left, m8.gate.bottom, mirror.gate.right, m8.gate.top)
    channel.gate_post(m8, "pb", gap(m8))
    channel.strip_post(m8, m8.strips_of("D")[0], "ncas")
    bus(canvas, mirror.strips_of("B") + m3c.strips_of("S"), mirror.diff.bottom + MIRROR_BUS[0],
        mirror.diff.bottom + MIRROR_BUS[1])
    channel.gate_post(m3c, "pcas", gap(m3c))
    channel.strip_post(m3c, m3c.strips_of("D")[0], "nb")

    # pcas diode and the start-up pull-up
    m11, m6 = p["m11"], p["m6"]
    tie_gate(canvas, m11, m11.strips_of("D")[0])
    channel.gate_post(m11, "pcas", gap(m11))
    channel.gate_post(m6, "nb", gap(m6))
    channel.strip_post(m6, m6.strips_of("D")[0], "kick")

    # enable: M6 source through its switch, pb and nb holds, en inverter
    m6en = p["m6en"]
    link(canvas, m6.strips_of("S")[0], m6en.strips_of("D")[0], m6en.diff.bottom + 0.07, m6en.diff.top - 0.07)
    channel.gate_post(m6en, "enb", gap(m6en))
    channel.gate_post(p["pboff"], "en", gap(p["pboff"]))
    channel.strip_post(p["pboff"], p["pboff"].strips_of("D")[0], "pb")
    for name, gate, drain in (("kickoff", "enb", "kick"), ("nboff", "enb", "nb"), ("enn", "en", "enb")):
        channel.gate_post(n[name], gate, gap(n[name]))
        channel.strip_post(n[name], n[name].strips_of("D")[0], drain)
    channel.gate_post(p["enp"], "en", gap(p["enp"]))
    channel.strip_post(p["enp"], p["enp"].strips_of("D")[0], "enb")

    # Supply monitor to the right. vok runs on metal4 one pitch over the
    # channel's last track, which the pmos posts cross on metal3, so the
    # bias keeps its height.
    side = nmos_ring["right"]
    monitor, monitor_side = capnull_monitor.draw_monitor(canvas, side.right + capnull_monitor.BLOCK_GAP, y0,
                                                         channel.bottom, pmos_ring["top"])
    canvas.rect("m1", side.left, side.bottom, monitor_side.right, side.top)
    canvas.rect("psdm", side.left, side.bottom - TAP - SDM_DIFF, monitor_side.right, side.top + TAP + SDM_DIFF)
    assert monitor.tracks["nb"] == channel.tracks["nb"] and monitor.tracks["vok"] == ("m4", channel.top)
    channel.reach["nb"].append(min(monitor.reach["nb"]))

    # Pins on the left edge, where the core's tracks arrive
    ports = {
        "vss": ("m1", nmos_ring["bottom"].center()),
        "vdd": ("m1", pmos_ring["top"].center()),
    }
    bounds = canvas.cell.dbbox()
    for net in ("en", "pb", "nb"):
        layer, y = channel.tracks[net]
        channel.reach[net].append(bounds.left + TRACK[layer] / 2)
        ports[net] = (layer, db.DPoint(bounds.left + 0.30, y))
    wire(canvas, "m4", bounds.left + TRACK["m4"] / 2, channel.top, min(monitor.reach["vok"]), channel.top, TRACK["m4"])
    ports["vok"] = ("m4", db.DPoint(bounds.left + 0.30, channel.top))
    channel.draw()
    return ports


if __name__ == "__main__":
    write_cell("capnull_bias", lambda canvas: draw_bias(canvas, 0.0, 0.0))
