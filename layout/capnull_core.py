#==============================================================================
# capnull_core.py    Layout of the capnull amplifier core
#==============================================================================

import klayout.db as db

from devices import *

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------
# w is the total width over all fingers, as in the schematic.

DEVICES = {
    # stage 1, each pair unit drawn four times
    "m1a":       dict(kind="pfet", w=40.0,  l=0.15, nf=5),
    "m1b":       dict(kind="pfet", w=40.0,  l=0.15, nf=5),
    "tail":      dict(kind="pfet", w=96.0,  l=1.00, nf=12),
    "ref":       dict(kind="pfet", w=16.0,  l=1.00, nf=2),
    "m1r":       dict(kind="pfet", w=56.0,  l=0.15, nf=7),
    "refsink":   dict(kind="nfet", w=5.0,   l=2.50, nf=1),
    "sinka":     dict(kind="nfet", w=35.0,  l=2.50, nf=7),
    "sinkb":     dict(kind="nfet", w=35.0,  l=2.50, nf=7),
    "casna":     dict(kind="nfet", w=16.0,  l=0.50, nf=2),
    "casnb":     dict(kind="nfet", w=16.0,  l=0.50, nf=2),
    "loada":     dict(kind="pfet", w=18.2,  l=1.00, nf=4),
    "loadb":     dict(kind="pfet", w=18.2,  l=1.00, nf=4),
    "caspa":     dict(kind="pfet", w=32.0,  l=0.50, nf=4),
    "caspb":     dict(kind="pfet", w=32.0,  l=0.50, nf=4),
    "biasnsrc":  dict(kind="pfet", w=8.0,   l=2.00, nf=1),
    "biasndio":  dict(kind="nfet", w=0.5,   l=2.75, nf=1),
    "biaspsnk":  dict(kind="nfet", w=1.25,  l=2.50, nf=1),
    "biaspdio":  dict(kind="pfet", w=1.0,   l=5.50, nf=1),
    "clamp":     dict(kind="pfet", w=2.0,   l=0.50, nf=1),
    "refswitch": dict(kind="nfet", w=4.0,   l=0.50, nf=1),
    "hold":      dict(kind="pfet", w=12.0,  l=0.50, nf=2),     # one drain strip on out1
    "rzokp":     dict(kind="pfet", w=0.84,  l=0.50, nf=1),
    "rzokn":     dict(kind="nfet", w=0.42,  l=0.50, nf=1),
    "biasppark": dict(kind="nfet", w=1.0,   l=0.50, nf=1),
    "biasnpark": dict(kind="pfet", w=1.0,   l=0.50, nf=1),
    "biaspsw":   dict(kind="pfet", w=2.0,   l=0.50, nf=1),
    "biasnsw":   dict(kind="nfet", w=1.0,   l=0.50, nf=1),
    # stage 2
    "m6":        dict(kind="nfet", w=160.0, l=0.30, nf=16),
    "m7":        dict(kind="pfet", w=928.0, l=2.00, nf=58),
    # compensation, Rz and its replica
    "mz":        dict(kind="nfet", w=74.4,  l=0.30, nf=31),
    "mr":        dict(kind="pfet", w=48.0,  l=2.00, nf=3),
    "ma":        dict(kind="nfet", w=2.4,   l=0.30, nf=1),
    "mb":        dict(kind="nfet", w=8.3,   l=0.30, nf=1),
    # ready comparator
    "sense":     dict(kind="nfet", w=8.3,   l=0.30, nf=1),
    "pull":      dict(kind="pfet", w=24.0,  l=2.00, nf=1),
    "crdy":      dict(kind="pfet", w=3.0,   l=10.0, nf=1),
    "hyst":      dict(kind="nfet", w=4.15,  l=0.30, nf=1),
    "hsw":       dict(kind="nfet", w=2.0,   l=0.30, nf=1),
    "invp":      dict(kind="pfet", w=0.42,  l=1.00, nf=1),
    "invn":      dict(kind="nfet", w=1.26,  l=1.00, nf=1),
    "rst":       dict(kind="pfet", w=1.0,   l=0.15, nf=1),
    "dip":       dict(kind="pfet", w=1.0,   l=0.15, nf=1),
}

# End dummies of the pair, one finger of a unit
DEVICES["m1dummy"] = dict(kind="pfet", w=DEVICES["m1a"]["w"] / DEVICES["m1a"]["nf"], l=DEVICES["m1a"]["l"], nf=1)

# M7 folded into two rows, so the output stage is not 137 um wide
assert DEVICES["m7"]["nf"] % 2 == 0
DEVICES["m7half"] = dict(kind="pfet", w=DEVICES["m7"]["w"] / 2, l=DEVICES["m7"]["l"], nf=DEVICES["m7"]["nf"] // 2)

# Common-centroid cross of the pair units, top row first
PAIR_ROWS = ["ABBA", "BAAB"]

CAPACITORS = {
    "cc": dict(w=22.1, l=22.1),
}

Mos.sizes = DEVICES

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# Both stages share one routing channel. Their nmos rows sit under it with
# the gates up, their pmos rows over it with the gates down.

BLOCK_GAP = 3.00    # stage 1 to the output stage
HOLE_SIDE = 1.60    # pocket room beside Ma and Mz for the body post
CAP_GAP   = 1.50    # Miller capacitor to its neighbours
PLATE_X   = 1.10    # plate and vout rise in the gap between the stages
VOUT_X    = 1.90
PAIR_BUS  = 0.80    # narrow, since the drain buses cross every tail strip

assert CAP_GAP + VOUT_X - POST / 2 >= CAPM_M3_OTHER

# Tracks from the bottom, metal2 and metal4 alternating. The pair's nets take
# metal4, because the pair's metal2 buses run beside the channel's left end.
TRACKS = ["nb", "folda", "biasn", "foldb", "foot", "out1", "rzok", "plate", "vout", "inp",
          "rzgate", "tail", "mirror", "rdyb", "biasp", "tailgate", "pb", "en", "rzokb", "vok"]


def sink_pattern():
    """Sinks interdigitated, A and B each with one end column."""
    columns = DEVICES["sinka"]["nf"] // 2
    return "ASBS" * columns + "ASB"


def load_pattern():
    """Loads in a common-centroid ABBAABBA row of gates."""
    assert DEVICES["loada"]["nf"] == 4
    return "ASBSASBSA"


def mirror_pattern():
    tail, ref = DEVICES["tail"]["nf"] // 2, DEVICES["ref"]["nf"] // 2
    return "S" + "TS" * (tail // 2) + "RS" * ref + "TS" * (tail - tail // 2)


#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------

def draw_pair(canvas, channel, x0, middle):
    """Two rows of pair units in a common-centroid cross with end dummies,
    in their own n-tap ring."""
    unit_width, finger = Mos.size_of("m1a")[3], Mos.size_of("m1a")[2]
    dummy_width = Mos.size_of("m1dummy")[3]
    near, far = GATE_REACH + 0.50, GATE_REACH + 1.30
    edge = far + WIRE["m2"] / 2 + TAP_GAP

    bottom_y = middle - DEVICE_GAP / 2 - finger
    top_y = middle + DEVICE_GAP / 2
    ring_left = x0 + NWELL_MARGIN
    inner_left = ring_left + TAP
    units = len(PAIR_ROWS[0])
    inner_right = inner_left + 2 * TAP_GAP + 2 * dummy_width + units * unit_width + (units + 1) * DEVICE_GAP
    ring = db.DBox(ring_left, bottom_y - edge - TAP, inner_right + TAP, top_y + finger + edge + TAP)
    sides = tap_ring(canvas, "ntap", ring)
    canvas.box("nwell", grow(ring, NWELL_MARGIN))
    risers = {net: ring.right + 1.00 + i * 1.00 for i, net in enumerate(["tail", "folda", "foldb", "inp", "inn"])}

    ends = {net: [] for net in risers}
    for letters, y, gate in [(PAIR_ROWS[0], top_y, "top"), (PAIR_ROWS[1], bottom_y, "bottom")]:
        x = inner_left + TAP_GAP
        dummies = [Mos(canvas, x, y, "m1dummy", gate=gate)]
        x += dummy_width + DEVICE_GAP
        units_drawn = []
        for letter in letters:
            units_drawn.append((letter, Mos(canvas, x, y, "m1a" if letter == "A" else "m1b", gate=gate)))
            x += unit_width + DEVICE_GAP
        dummies.append(Mos(canvas, x, y, "m1dummy", gate=gate))

        # dummies shorted to vdd
        for dummy, side in zip(dummies, ("left", "right")):
            for strip in dummy.strips:
                tie_gate(canvas, dummy, strip)
            strip = dummy.strips[0] if side == "left" else dummy.strips[-1]
            ring_edge = sides[side].right if side == "left" else sides[side].left
            canvas.rect("m1", ring_edge, strip.center().y - 0.5, strip.center().x, strip.center().y + 0.5)

        # sources, drains and gate lines
        band = finger / 3
        first = units_drawn[0][1].strips[0].left
        sources = [strip for _, unit in units_drawn for strip in unit.strips_of("S")]
        drains_a = [strip for letter, unit in units_drawn if letter == "A" for strip in unit.strips_of("D")]
        drains_b = [strip for letter, unit in units_drawn if letter == "B" for strip in unit.strips_of("D")]
        for net, strips, slot in (("folda", drains_a, 0), ("tail", sources, 1), ("foldb", drains_b, 2)):
            y0, y1 = y + (slot + 0.5) * band - PAIR_BUS / 2, y + (slot + 0.5) * band + PAIR_BUS / 2
            bus(canvas, strips, y0, y1, first, risers[net] + 0.3)
            ends[net].append(((y0 + y1) / 2, "m2"))
        sign = 1 if gate == "top" else -1
        edge_y = y + finger if gate == "top" else y
        for net, depth, letter in (("inp", near, "A"), ("inn", far, "B")):
            line_y = edge_y + sign * depth
            for unit_letter, unit in units_drawn:
                if unit_letter != letter:
                    continue
                x = unit.gate.center().x
                canvas.rect("m1", x - STRIP / 2, min(line_y, unit.gate.center().y),
                            x + STRIP / 2, max(line_y, unit.gate.center().y))
                via(canvas, x, line_y, "m1", "m2")
            wire(canvas, "m2", first, line_y, risers[net], line_y)
            ends[net].append((line_y, "m2"))

    for net, x in risers.items():
        channel.post(net, x, ends[net])
    return sides, risers


#------------------------------------------------------------------------------
# Stage 1
#------------------------------------------------------------------------------

STAGE1_NMOS = [("sinks", {"A": "sinka", "B": "sinkb"}, sink_pattern()), ("casna", "casna", None),
               ("casnb", "casnb", None), ("biasndio", "biasndio", "DS"), ("biasnsw", "biasnsw", "DS"),
               ("biaspsnk", "biaspsnk", None), ("rzokn", "rzokn", None), ("biasppark", "biasppark", None)]
STAGE1_NMOS_REF_SHIFT = 2.0    # keeps the reference posts clear of the pmos posts above
STAGE1_NMOS_REF = [("refsink", "refsink", None), ("refswitch", "refswitch", None)]
STAGE1_PMOS = [("tailref", {"T": "tail", "R": "ref"}, mirror_pattern()), ("m1r", "m1r", None),
               ("clamp", "clamp", None), ("loads", {"A": "loada", "B": "loadb"}, load_pattern()),
               ("caspa", "caspa", None), ("caspb", "caspb", None), ("biasnsrc", "biasnsrc", None),
               ("biaspdio", "biaspdio", "DS"), ("biaspsw", "biaspsw", "DS"), ("rzokp", "rzokp", None),
               ("biasnpark", "biasnpark", None)]


def draw_stage1(canvas, channel, x0, y0):
    """Pair on the left, nmos row under the channel and pmos row over it."""
    ports = {}
    rows_left = x0 + 2 * NWELL_MARGIN + 2 * TAP + 4 * TAP_GAP + 2 * Mos.size_of("m1dummy")[3] + \
        len(PAIR_ROWS[0]) * Mos.size_of("m1a")[3] + (len(PAIR_ROWS[0]) + 1) * DEVICE_GAP + 7.50

    # rows
    nmos_top = channel.bottom - TAP - TAP_GAP - GATE_REACH
    n, x = nmos_row(canvas, STAGE1_NMOS, rows_left + TAP + TAP_GAP, nmos_top)
    reference, x = nmos_row(canvas, STAGE1_NMOS_REF, x + STAGE1_NMOS_REF_SHIFT, nmos_top)
    n.update(reference)
    nmos_right = x + TAP_GAP
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    p, x = pmos_row(canvas, STAGE1_PMOS, rows_left + NWELL_MARGIN + TAP + TAP_GAP, pmos_base)
    right = max(nmos_right, x + TAP_GAP)
    pmos_top = max(mos.diff.top for mos in p.values()) + TAP_GAP

    # guard rings
    nmos_ring = tap_ring(canvas, "ptap", db.DBox(rows_left, y0, right + TAP, channel.bottom))
    pmos_box = db.DBox(rows_left + NWELL_MARGIN, pmos_ring_bottom, right + TAP, pmos_top + TAP)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    canvas.box("nwell", grow(pmos_box, NWELL_MARGIN))
    for name in ("sinks", "refsink", "biasnsw", "biaspsnk", "rzokn", "biasppark"):
        for strip in n[name].strips_of("S"):
            drop(canvas, strip, nmos_ring["bottom"].top)
    for name in ("tailref", "clamp", "loads", "biasnsrc", "biaspsw", "rzokp", "biasnpark"):
        for strip in p[name].strips_of("S"):
            drop(canvas, strip, pmos_ring["top"].bottom)
    ports["vss"] = ("m1", nmos_ring["bottom"].center())
    ports["vdd"] = ("m1", pmos_ring["top"].center())

    # pair, centred on the channel
    pair_sides, risers = draw_pair(canvas, channel, x0, (channel.bottom + channel.top) / 2)
    strap_y = pmos_ring["bottom"].center().y
    canvas.rect("m1", pair_sides["right"].left, strap_y - TAP / 2, pmos_ring["left"].right, strap_y + TAP / 2)
    for net in ("inp", "inn"):
        ports[net] = ("m3", db.DPoint(risers[net], channel.bottom))

    # sinks
    sinks = n["sinks"]
    channel.gate_post(sinks, "nb", gap(sinks))
    bus_a = sinks.bus("A", 0.25, 0.85)
    bus_b = sinks.bus("B", sinks.finger - 0.85, sinks.finger - 0.25)
    channel.post("folda", sinks.strips_of("A")[0].center().x, [(bus_a.center().y, "m2")])
    channel.post("foldb", sinks.strips_of("B")[0].center().x, [(bus_b.center().y, "m2")])

    # nmos cascodes
    for name, source, drain in (("casna", "folda", "out1"), ("casnb", "foldb", "mirror")):
        mos = n[name]
        channel.gate_post(mos, "biasn", gap(mos))
        mos.bus("S", 0.50, 1.50)
        mos.bus("D", mos.finger - 4.00, mos.finger - 3.00)
        strip = mos.strips_of("S")[0] if name == "casna" else mos.strips_of("S")[-1]
        channel.post(source, strip.center().x, [(mos.diff.bottom + 1.00, "m2")])
        channel.post(drain, mos.strips_of("D")[0].center().x, [(mos.diff.top - 3.50, "m2")])

    # reference sink and its switch
    refsink, refswitch = n["refsink"], n["refswitch"]
    channel.gate_post(refsink, "nb", gap(refsink))
    bus(canvas, refsink.strips_of("D") + refswitch.strips_of("S"), nmos_top - 1.60, nmos_top - 1.00)
    channel.gate_post(refswitch, "rzok", gap(refswitch))
    channel.strip_post(refswitch, refswitch.strips_of("D")[0], "tailgate")

    # cascode bias sinks, the biasn diode through its switch
    biasndio, biasnsw = n["biasndio"], n["biasnsw"]
    tie_gate(canvas, biasndio, biasndio.strips_of("D")[0])
    channel.gate_post(biasndio, "biasn", gap(biasndio))
    link(canvas, biasndio.strips_of("S")[0], biasnsw.strips_of("D")[0],
         biasnsw.diff.bottom + 0.07, biasnsw.diff.top - 0.07)
    channel.gate_post(biasnsw, "rzok", gap(biasnsw))
    channel.gate_post(n["biaspsnk"], "nb", gap(n["biaspsnk"]))
    channel.strip_post(n["biaspsnk"], n["biaspsnk"].strips[1], "biasp")

    # cascode bias park, nmos side
    channel.gate_post(n["rzokn"], "rzok", gap(n["rzokn"]))
    channel.strip_post(n["rzokn"], n["rzokn"].strips_of("D")[0], "rzokb")
    channel.gate_post(n["biasppark"], "rzokb", gap(n["biasppark"]))
    channel.strip_post(n["biasppark"], n["biasppark"].strips_of("D")[0], "biasp")

    # tail and reference
    tailref, m1r = p["tailref"], p["m1r"]
    channel.gate_post(tailref, "tailgate", gap(tailref))
    tailref.bus("T", 0.60, 1.80)
    channel.post("tail", tailref.strips_of("T")[0].center().x, [(tailref.diff.bottom + 1.20, "m2")])
    bus(canvas, tailref.strips_of("R") + m1r.strips_of("S"), tailref.diff.bottom + 5.00, tailref.diff.bottom + 6.00)
    channel.gate_post(m1r, "inp", gap(m1r))
    m1r.bus("D", 2.50, 3.50)
    channel.post("tailgate", m1r.strips_of("D")[2].center().x, [(m1r.diff.bottom + 3.00, "m2")])
    channel.gate_post(p["clamp"], "rzok", gap(p["clamp"]))
    channel.strip_post(p["clamp"], p["clamp"].strips[1], "tailgate")

    # mirror load and pmos cascodes
    loads, caspa, caspb = p["loads"], p["caspa"], p["caspb"]
    channel.gate_post(loads, "mirror", gap(loads))
    bus(canvas, loads.strips_of("A") + caspa.strips_of("S"), loads.diff.bottom + 1.70, loads.diff.bottom + 2.30)
    bus(canvas, loads.strips_of("B") + caspb.strips_of("S"), loads.diff.bottom + 2.50, loads.diff.bottom + 3.10)
    for mos, drain in ((caspa, "out1"), (caspb, "mirror")):
        channel.gate_post(mos, "biasp", gap(mos))
        mos.bus("D", 0.60, 1.40)
        channel.post(drain, mos.strips_of("D")[0].center().x, [(mos.diff.bottom + 1.00, "m2")])

    # cascode bias sources
    channel.gate_post(p["biasnsrc"], "pb", gap(p["biasnsrc"]))
    channel.strip_post(p["biasnsrc"], p["biasnsrc"].strips[1], "biasn")
    biaspdio, biaspsw = p["biaspdio"], p["biaspsw"]
    tie_gate(canvas, biaspdio, biaspdio.strips_of("D")[0])
    channel.gate_post(biaspdio, "biasp", gap(biaspdio))
    link(canvas, biaspdio.strips_of("S")[0], biaspsw.strips_of("D")[0],
         biaspsw.diff.bottom + 0.07, biaspsw.diff.top - 0.07)
    channel.gate_post(biaspsw, "rzokb", gap(biaspsw))

    # cascode bias park, pmos side
    channel.gate_post(p["rzokp"], "rzok", gap(p["rzokp"]))
    channel.strip_post(p["rzokp"], p["rzokp"].strips_of("D")[0], "rzokb")
    channel.gate_post(p["biasnpark"], "rzok", gap(p["biasnpark"]))
    channel.strip_post(p["biasnpark"], p["biasnpark"].strips_of("D")[0], "biasn")

    bounds = db.DBox(x0, min(y0, pair_sides["bottom"].bottom - NWELL_MARGIN),
                     right + TAP + NWELL_MARGIN, max(pmos_box.top + NWELL_MARGIN, pair_sides["top"].top + NWELL_MARGIN))
    return dict(ports=ports, bounds=bounds, nmos_ring=nmos_ring, pmos_ring=pmos_ring)


#------------------------------------------------------------------------------
# Stage 2, compensation and ready comparator
#------------------------------------------------------------------------------

OUTPUT_NMOS = [("m6", "m6", None), ("foot", {"F": "mb", "R": "sense"}, "FSR"), ("hyst", "hyst", None),
               ("hsw", "hsw", None), ("invn", "invn", None)]
OUTPUT_PMOS_SHIFT = 6.2    # keeps the pmos posts clear of the nmos posts below
OUTPUT_PMOS = [("mr", "mr", None), ("crdy", "crdy", None), ("pull", "pull", None), ("invp", "invp", None),
               ("m7", "m7half", None)]
OUTPUT_HOLD_SHIFT = 0.90   # keeps the hold's posts clear of the M6 posts below
OUTPUT_HOLD = [("hold", "hold", "SDS")]


def draw_output(canvas, channel, x0, y0):
    """Stage 2, Mz and its replica in their pockets, and the ready
    comparator."""
    # nmos row
    nmos_top = channel.bottom - TAP - TAP_GAP - GATE_REACH
    n, x = nmos_row(canvas, OUTPUT_NMOS, x0 + TAP + TAP_GAP, nmos_top)

    # pockets, Ma (body foot) left of Mz (body out1), tops level with the row
    ma_width = Mos.size_of("ma")[3]
    mz_width, mz_finger = Mos.size_of("mz")[3], Mos.size_of("mz")[2]
    hole_top = channel.bottom - TAP - TAP_GAP - POCKET_RING
    diff_top = hole_top - POCKET_GAP - (GATE_LICON + LICON + POLY_LICON)
    diff_bottom = diff_top - mz_finger
    tap_top = diff_bottom - POCKET_GAP
    hole_bottom = tap_top - TAP - 0.50
    hole_b_left = x + ROW_GAP / 2 + POCKET_RING
    hole_b = db.DBox(hole_b_left, hole_bottom, hole_b_left + HOLE_SIDE + ma_width + POCKET_GAP, hole_top)
    hole_a_left = hole_b.right + POCKET_RING
    hole_a = db.DBox(hole_a_left, hole_bottom, hole_a_left + HOLE_SIDE + mz_width + POCKET_GAP, hole_top)
    pocket_outer, pocket_ring = pocket(canvas, [hole_b, hole_a])
    ma = Mos(canvas, hole_b.left + HOLE_SIDE, diff_bottom, "ma")
    mz = Mos(canvas, hole_a.left + HOLE_SIDE, diff_bottom, "mz")
    tap_b = tap_strip(canvas, "ptap", db.DBox(hole_b.left + 0.5, tap_top - TAP, hole_b.right - 0.5, tap_top))
    tap_a = tap_strip(canvas, "ptap", db.DBox(hole_a.left + 0.5, tap_top - TAP, hole_a.right - 0.5, tap_top))
    assert pocket_outer.bottom >= y0 + TAP + 0.60
    assert channel.top - (hole_top + POCKET_IN) >= DNWELL_NWELL

    # nmos guard ring
    nmos_right = pocket_outer.right + 0.60
    nmos_ring = tap_ring(canvas, "ptap", db.DBox(x0, y0, nmos_right + TAP, channel.bottom))
    for name in ("m6", "foot", "hyst", "invn"):
        for strip in n[name].strips_of("S"):
            drop(canvas, strip, nmos_ring["bottom"].top)

    # pmos row, M7 in two halves about an n-tap strip
    pmos_ring_bottom = channel.top + NWELL_MARGIN
    pmos_base = pmos_ring_bottom + TAP + TAP_GAP + GATE_REACH
    p, x = pmos_row(canvas, OUTPUT_PMOS, x0 + NWELL_MARGIN + TAP + TAP_GAP + OUTPUT_PMOS_SHIFT, pmos_base)
    m7_low = p["m7"]
    strap_bottom = m7_low.diff.top + TAP_GAP
    strap = tap_strip(canvas, "ntap", db.DBox(m7_low.diff.left, strap_bottom, m7_low.diff.right, strap_bottom + TAP))
    m7_high = Mos(canvas, m7_low.diff.left, strap.top + TAP_GAP, "m7half", gate="top")
    pmos_top = max([mos.diff.top for mos in p.values()] + [m7_high.diff.top + GATE_REACH]) + TAP_GAP
    pmos_right = x + TAP_GAP
    pmos_box = db.DBox(x0 + NWELL_MARGIN, pmos_ring_bottom, pmos_right + TAP, pmos_top + TAP)
    pmos_ring = tap_ring(canvas, "ntap", pmos_box)
    nwell = grow(pmos_box, NWELL_MARGIN)
    canvas.box("nwell", nwell)
    for name, mos in p.items():
        for strip in mos.strips_of("S"):
            drop(canvas, strip, strap.bottom if name == "m7" else pmos_ring["top"].bottom)
    for strip in m7_high.strips_of("S"):
        drop(canvas, strip, strap.top)
    canvas.rect("m1", pmos_ring["right"].left, strap.bottom, strap.right, strap.top)

    # n-tap column beside Mr, joined to the ring's top side. The row starts
    # well inside its ring to keep the posts apart, which leaves the top of
    # Mr out of the ring's 15 um latch-up reach.
    mr = p["mr"]
    column = tap_strip(canvas, "ntap", db.DBox(mr.diff.left - TAP_GAP - TAP, mr.diff.bottom,
                                               mr.diff.left - TAP_GAP, pmos_ring["top"].bottom))
    for layer in ("li", "m1"):
        canvas.rect(layer, column.left, column.top - 0.10, column.right, pmos_ring["top"].center().y)

    # Stage 1's out1 hold sits in the room that the row's offset leaves left
    # of the column, so the cell does not widen.
    hold_left = x0 + NWELL_MARGIN + TAP + TAP_GAP + OUTPUT_HOLD_SHIFT
    placed, x = pmos_row(canvas, OUTPUT_HOLD, hold_left, pmos_base)
    assert x - ROW_GAP / 2 + TAP_GAP <= column.left + 1e-6
    hold = placed["hold"]
    for strip in hold.strips_of("S"):
        drop(canvas, strip, pmos_ring["top"].bottom)
    channel.gate_post(hold, "rzok", gap(hold))
    channel.strip_post(hold, hold.strips_of("D")[0], "out1")

    # driver and its load
    m6 = n["m6"]
    channel.gate_post(m6, "out1", gap(m6))
    m6.bus("D", 0.50, 1.50)
    channel.post("vout", m6.strips_of("D")[2].center().x, [(m6.diff.bottom + 1.00, "m2")])
    for half in (m7_low, m7_high):
        channel.gate_post(half, "pb", gap(half))
        half.bus("D", 0.60, 1.80)
    for index in (2, -3):
        channel.post("vout", m7_low.strips_of("D")[index].center().x,
                     [(m7_low.diff.bottom + 1.20, "m2"), (m7_high.diff.bottom + 1.20, "m2")])

    # replica: Mr, Ma diode, Mb diode with the sense copy beside it
    foot = n["foot"]
    channel.gate_post(mr, "pb", gap(mr))
    mr.bus("D", 0.60, 1.80)
    channel.post("rzgate", mr.strips_of("D")[0].center().x, [(mr.diff.bottom + 1.20, "m2")])
    tie_gate(canvas, ma, ma.strips_of("D")[0])
    channel.post("rzgate", ma.gate.center().x, [(ma.gate.center().y, "m1")])
    for strip in ma.strips_of("S"):
        drop(canvas, strip, tap_b.top)
    channel.post("foot", hole_b.left + 0.70, [(tap_b.center().y, "m1")])
    tie_gate(canvas, foot, foot.strips_of("F")[0])
    channel.gate_post(foot, "foot", gap(foot))

    # Rz: gate on the replica, source and body on out1, drains on the plate
    channel.post("rzgate", mz.gate_x(0.5), [(mz.gate.center().y, "m1")])
    for strip in mz.strips_of("S"):
        drop(canvas, strip, tap_a.top)
    channel.post("out1", hole_a.left + 0.70, [(tap_a.center().y, "m1")])
    mz.bus("D", 1.30, 2.10)
    channel.post("plate", mz.strips_of("D")[-1].center().x, [(mz.diff.bottom + 1.70, "m2")])

    # pocket ring to vdd
    vdd_x = mz.gate_x(0.8)
    channel.post("vdd", vdd_x, [(pocket_ring["top"].center().y, "m1"), (pmos_ring["bottom"].center().y, "m1")])

    # ready comparator
    channel.strip_post(foot, foot.strips_of("R")[0], "rdyb")
    hyst, hsw, invn = n["hyst"], n["hsw"], n["invn"]
    channel.gate_post(hyst, "foot", gap(hyst))
    link(canvas, hyst.strips[1], hsw.strips[0], hsw.diff.top - 1.20, hsw.diff.top - 0.70)
    channel.gate_post(hsw, "rzok", gap(hsw))
    channel.strip_post(hsw, hsw.strips[1], "rdyb")
    channel.gate_post(invn, "rdyb", gap(invn))
    channel.strip_post(invn, invn.strips[1], "rzok")
    pull, invp = p["pull"], p["invp"]
    channel.gate_post(pull, "pb", gap(pull))
    channel.strip_post(pull, pull.strips[1], "rdyb")

    # rdyb gate capacitor, drain and source on vdd
    crdy = p["crdy"]
    channel.gate_post(crdy, "rdyb", gap(crdy))
    drop(canvas, crdy.strips_of("D")[0], pmos_ring["top"].bottom)
    channel.gate_post(invp, "rdyb", gap(invp))
    channel.strip_post(invp, invp.strips[1], "rzok")

    # The interlock reset sits over the rdyb capacitor, whose short finger
    # leaves the ring's room above it empty. Its en and rdyb posts stay
    # clear of the nmos posts below.
    rst_width = Mos.size_of("rst")[3]
    rst = Mos(canvas, crdy.diff.center().x - rst_width / 2, crdy.diff.top + DEVICE_GAP + GATE_REACH, "rst",
              gate="bottom")
    drop(canvas, rst.strips_of("S")[0], pmos_ring["top"].bottom)
    channel.gate_post(rst, "en", gap(rst))
    channel.strip_post(rst, rst.strips_of("D")[0], "rdyb")

    # supply dip release beside the reset, drains joined
    dip = Mos(canvas, rst.diff.right + ROW_GAP, rst.diff.bottom, "dip", "DS", gate="bottom")
    drop(canvas, dip.strips_of("S")[0], pmos_ring["top"].bottom)
    link(canvas, rst.strips_of("D")[0], dip.strips_of("D")[0], dip.diff.bottom + 0.07, dip.diff.top - 0.07)
    channel.gate_post(dip, "vok", gap(dip))

    return dict(nmos_ring=nmos_ring, pmos_ring=pmos_ring)


#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------

def channel_bottom():
    """Channel floor above the tallest nmos device of both stages."""
    tallest = max(Mos.size_of(devices, pattern)[2] for _, devices, pattern in STAGE1_NMOS + STAGE1_NMOS_REF + OUTPUT_NMOS)
    return TAP + TAP_GAP + tallest + GATE_REACH + TAP_GAP + TAP


def join_rings(canvas, left, right):
    """Metal1 strap between facing sides of two rings of one supply."""
    low = max(left["right"].bottom, right["left"].bottom) + TAP
    high = min(left["right"].top, right["left"].top) - TAP
    assert high - low > TAP
    middle = (low + high) / 2
    canvas.rect("m1", left["right"].left, middle - TAP / 2, right["left"].right, middle + TAP / 2)


def draw_miller(canvas, channel, ring, gap_left):
    """Cc over the stage 1 pmos ring, top plate on vout. Its two nets rise
    from the channel in the gap between the stages."""
    size = CAPACITORS["cc"]
    plate_x, vout_x = gap_left + PLATE_X, gap_left + VOUT_X
    capm_right = gap_left - CAP_GAP
    capm_bottom = ring["top"].top + CAP_GAP
    capm, bottom, top = mim(canvas, size, capm_right - size["w"], capm_bottom)

    lead_y = capm.bottom + 2.00
    channel.post("plate", plate_x, [(lead_y, "m3")])
    canvas.rect("m3", bottom.right - 0.10, lead_y - 0.60, plate_x, lead_y + 0.60)
    vout_y = capm.center().y
    channel.post("vout", vout_x, [(vout_y, "m4")])
    wire(canvas, "m4", capm.right - 1.00, vout_y, vout_x, vout_y, 1.00)
    return top


def draw_core(canvas):
    channel = Channel(canvas, channel_bottom(), TRACKS)
    stage1 = draw_stage1(canvas, channel, 0.0, 0.0)
    output = draw_output(canvas, channel, stage1["bounds"].right + BLOCK_GAP, 0.0)
    plate = draw_miller(canvas, channel, stage1["pmos_ring"], stage1["bounds"].right)
    join_rings(canvas, stage1["nmos_ring"], output["nmos_ring"])
    join_rings(canvas, stage1["pmos_ring"], output["pmos_ring"])
    ports = dict(stage1["ports"])

    # Pins at the edge: the bias and ready nets leave on the right, the
    # inputs and the output on top
    bounds = canvas.cell.dbbox()
    for net in ("nb", "rzok", "pb", "en", "vok"):
        layer, y = channel.tracks[net]
        channel.reach[net].append(bounds.right - TRACK[layer] / 2)
        ports[net] = (layer, db.DPoint(bounds.right - 0.30, y))
    for net in ("inp", "inn"):
        riser = ports[net][1].x
        high = max(top for other, x, _, top in channel.posts if other == net and abs(x - riser) < 1e-6)
        canvas.rect("m3", riser - POST / 2, high, riser + POST / 2, bounds.top)
        ports[net] = ("m3", db.DPoint(riser, bounds.top - 0.30))
    canvas.rect("m4", plate.center().x - 0.50, plate.top - 1.00, plate.center().x + 0.50, bounds.top)
    ports["vout"] = ("m4", db.DPoint(plate.center().x, bounds.top - 0.50))
    channel.draw()
    return ports


if __name__ == "__main__":
    write_cell("capnull_core", draw_core)
