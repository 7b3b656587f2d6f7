#==============================================================================
# capnull.py    Layout of the capnull channel macro
#==============================================================================

import argparse
import os

import klayout.db as db

from devices import *
from antenna import antenna_areas
import capnull_bias
import capnull_core
import capnull_divider
import capnull_enable
import capnull_ready

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The core lies along the bottom with the bias to its right. Between them a
# column of metal3 jogs joins the core's pins on its right edge to the bias's
# on its left edge and to the enable over the bias. The enable and ready are
# flipped, vss on top, so their vdd meets the bias's. A band of tracks over
# the enable carries rzok, pb, en and the monitor's vok on to the ready's pins. The divider sits
# over stage 1, between the pair's risers and Cc, so fb stays short. The vss
# ring (metal1 and metal2) sits inside the vdd ring (metal3), so every signal
# pin leaves on metal4 over both. Both supplies also carry metal4, where a
# chip's power grid meets a macro.

RING      = 1.60              # width of each supply ring
RING_GAP  = 1.00              # block to ring, and ring to ring
JOG_PITCH = 1.00              # metal3 jogs of the column
JOGS      = ["rzok", "pb", "ien", "nb", "en", "vok"]
COLUMN    = (len(JOGS) + 1) * JOG_PITCH
PIN       = 1.00              # metal4 pin width
DIVIDER   = 2.00              # divider's ring to Cc's bottom plate
OVER      = 0.60              # divider over stage 1's n-well
STACK     = 1.50              # enable and ready over the bias
GAP       = 8.50              # pin column between the enable and ready
GAP_PITCH = 1.50              # its posts, whose metal4 pins rise side by side
BAND      = 0.60              # routing band over the enable

LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}


#------------------------------------------------------------------------------
# Blocks
#------------------------------------------------------------------------------

class Block:
    """One block drawn into its own cell and placed in the top cell."""

    def __init__(self, layout, module, name, draw):
        Mos.sizes = getattr(module, "DEVICES", {})
        self.cell = layout.create_cell(name)
        self.local = draw(Canvas(layout, self.cell))
        self.trans = db.DTrans()

    def place(self, top, x, y, mirror=False):
        box = self.cell.dbbox()
        if mirror:
            self.trans = db.DTrans(db.DTrans.M0, db.DVector(x - box.left, y + box.top))
        else:
            self.trans = db.DTrans(db.DVector(x - box.left, y - box.bottom))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    @property
    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def pin(self, net):
        layer, point = self.local[net]
        return layer, self.trans * point

    def shape(self, layer, point):
        """Bounding box of the block's shape on layer that holds point."""
        local = self.trans.inverted() * point
        for shape in self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).each():
            if shape.dbbox().contains(local):
                return shape.dbbox().transformed(self.trans)
        raise ValueError(f"no {layer} of {self.cell.name} at {point}")

    def ceiling(self, left, right):
        """Highest edge of the block's shapes between left and right."""
        span = db.DBox(left, self.box.bottom, right, self.box.top)
        local = span.transformed(self.trans.inverted())
        highest = None
        for index in self.cell.layout().layer_indexes():
            for shape in self.cell.shapes(index).each_overlapping(local):
                edge = shape.dbbox().transformed(self.trans).top
                highest = edge if highest is None else max(highest, edge)
        return span.bottom if highest is None else highest

    def edge_m1(self, side):
        """Metal1 shapes along the bottom or top edge, in top-cell coordinates."""
        box = self.cell.dbbox()
        found = []
        for shape in self.cell.shapes(self.cell.layout().layer(*LAYERS["m1"])).each():
            edge = shape.dbbox()
            if (side == "bottom" and edge.bottom < box.bottom + 0.30) or \
                    (side == "top" and edge.top > box.top - 0.40):
                if edge.width() > 5.0:
                    found.append(edge.transformed(self.trans))
        return found


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

def jog(canvas, x, ends):
    """Metal3 jog at x joining pins, each (layer, point), by straight stubs."""
    ys = [point.y for _, point in ends]
    placed = []
    for layer, point in ends:
        if abs(point.x - x) > 1e-6:
            wire(canvas, layer, point.x, point.y, x, point.y, TRACK.get(layer, WIRE[layer]))
        # Two stubs of one layer that arrive nearly level share one via,
        # since overlapping cuts would merge into an illegal long one.
        if layer != "m3" and not any(layer == other and abs(point.y - y) < 0.60 for other, y in placed):
            via(canvas, x, point.y, *(("m2", "m3") if layer == "m2" else ("m3", "m4")))
            placed.append((layer, point.y))
    wire(canvas, "m3", x, min(ys), x, max(ys), POST)


def rise(canvas, layer, point, top):
    """Pin from a block's edge to the macro's top edge in metal4."""
    if layer != "m4":
        via(canvas, point.x, point.y, layer, "m4")
    canvas.rect("m4", point.x - PIN / 2, point.y - PIN / 2, point.x + PIN / 2, top)
    return db.DBox(point.x - PIN / 2, top - 2 * PIN, point.x + PIN / 2, top)


def rings(canvas, inner):
    """vss ring in metal1 and metal2 around inner, vdd ring in metal3 around it.
    Sides are returned bottom, top, left, right."""
    vss_box = grow(inner, RING_GAP + RING)
    vdd_box = grow(vss_box, RING_GAP + RING)
    sides = {}
    for net, box, layers in (("vss", vss_box, ("m1", "m2")), ("vdd", vdd_box, ("m3",))):
        hole = grow(box, -RING)
        frame = [db.DBox(box.left, box.bottom, box.right, hole.bottom),
                 db.DBox(box.left, hole.top, box.right, box.top),
                 db.DBox(box.left, hole.bottom, hole.left, hole.top),
                 db.DBox(hole.right, hole.bottom, box.right, hole.top)]
        for side in frame:
            for layer in layers:
                canvas.box(layer, side)
            if net == "vss":
                cuts(canvas, "via1", grow(side, -0.20), VIA1, VIA1_SPACE)
        sides[net] = frame
    return sides


def power_stripes(canvas, sides, crossing):
    """Metal4 over the vdd ring but its top, where the signal pins cross, and
    over the vss ring's bottom and sides, so that a chip's metal5 straps in
    either direction land on both. The vss ring's right side is cut where
    the metal3 strap at crossing (y0, y1) passes over it. Returns the metal4
    of each net."""
    stripes = {"vdd": [], "vss": []}
    bottom, _, left, right = sides["vdd"]
    for side in (bottom, left, right):
        cuts(canvas, "via3", grow(side, -0.20), VIA3, VIA3_SPACE)
        stripes["vdd"].append(canvas.box("m4", side))
    bottom, _, left, right = sides["vss"]
    pieces = [bottom, left, db.DBox(right.left, right.bottom, right.right, crossing[0] - 1.00),
              db.DBox(right.left, crossing[1] + 1.00, right.right, right.top)]
    for side in pieces:
        canvas.box("m3", side)
        cuts(canvas, "via2", grow(side, -0.20), VIA2, VIA2_SPACE)
        cuts(canvas, "via3", grow(side, -0.20), VIA3, VIA3_SPACE)
        stripes["vss"].append(canvas.box("m4", side))
    return stripes


def straps(canvas, left, right, bottom, top, width=2.0, step=8.0):
    """Vertical metal1 straps spread between left and right."""
    for x in cut_positions(left + 0.5, right - 0.5, width, step - width):
        canvas.rect("m1", x, bottom, x + width, top)


def vss_straps(canvas, edges, ring):
    """Metal1 from each block's bottom vss edge down to the vss ring."""
    for edge in edges:
        canvas.rect("m1", edge.left, ring.top - 0.10, edge.right, edge.top)


def vdd_straps(canvas, edges, ring, step=8.0):
    """Via stacks on each block's top vdd edge, metal3 up to the vdd ring."""
    for edge in edges:
        for x in cut_positions(edge.left + 1.0, edge.right - 1.0, 1.0, step - 1.0):
            via(canvas, x + 0.5, edge.center().y, "m1", "m3", 0.0, 0.0)
            canvas.rect("m3", x, edge.center().y - 0.30, x + 1.0, ring.bottom + 0.10)


#------------------------------------------------------------------------------
# Macro
#------------------------------------------------------------------------------

def stub(canvas, pin, x):
    """Straight wire from a block's edge pin to x; returns the post's end."""
    layer, point = pin
    wire(canvas, layer, point.x, point.y, x, point.y, TRACK.get(layer, WIRE[layer]))
    return point.y, layer


def draw_macro(layout, top):
    canvas = Canvas(layout, top)
    core = Block(layout, capnull_core, "capnull_core", capnull_core.draw_core)
    bias = Block(layout, capnull_bias, "capnull_bias", lambda c: capnull_bias.draw_bias(c, 0.0, 0.0))
    divider = Block(layout, capnull_divider, "capnull_divider", capnull_divider.draw_divider)
    enable = Block(layout, capnull_enable, "capnull_enable", lambda c: capnull_enable.draw_enable(c, 0.0, 0.0))
    ready = Block(layout, capnull_ready, "capnull_ready", lambda c: capnull_ready.draw_ready(c, 0.0, 0.0))

    # blocks
    margin = 2 * (RING + RING_GAP)
    core.place(top, margin, margin)
    bias.place(top, core.box.right + COLUMN, margin)
    enable.place(top, bias.box.left, bias.box.top + STACK, mirror=True)
    ready.place(top, enable.box.right + GAP, bias.box.top + STACK, mirror=True)
    _, lead = core.pin("vout")
    cc = core.shape("capm", lead + db.DVector(0.0, -5.00))
    right = cc.left - CAPM_M3 - DIVIDER
    left = right - divider.cell.dbbox().width()
    divider.place(top, left, core.ceiling(left, right) + OVER)
    inner = core.box + bias.box + enable.box + ready.box
    sides = rings(canvas, inner)

    # supplies
    vss_straps(canvas, core.edge_m1("bottom") + bias.edge_m1("bottom"), sides["vss"][0])
    for edge in enable.edge_m1("bottom") + ready.edge_m1("bottom"):
        straps(canvas, edge.left, edge.right, edge.bottom, sides["vss"][1].bottom + 0.10)
    vdd_straps(canvas, core.edge_m1("top"), sides["vdd"][1])
    bias_vdd = bias.edge_m1("top")[0]
    for edge in ready.edge_m1("top"):
        straps(canvas, max(edge.left, bias_vdd.left), min(edge.right, bias_vdd.right), bias_vdd.bottom, edge.top)
    x = bias_vdd.right - 1.00
    via(canvas, x, bias_vdd.center().y, "m1", "m3", 1.00, 0.0)
    crossing = wire(canvas, "m3", x, bias_vdd.center().y, sides["vdd"][3].center().x, bias_vdd.center().y, 1.00)
    link = enable.edge_m1("top")[0]
    canvas.rect("m1", link.right - 1.00, link.bottom, ready.edge_m1("top")[0].left + 1.00, link.top)

    # jogs between the core, the bias and the enable
    band = Channel(canvas, enable.box.top + BAND, ["rzok", "pb", "en", "vok"])
    jogs = {net: core.box.right + (index + 1) * JOG_PITCH for index, net in enumerate(JOGS)}
    for net, ends in (("rzok", [core.pin("rzok")]), ("pb", [core.pin("pb"), bias.pin("pb")]),
                      ("en", [enable.pin("en")]), ("vok", [core.pin("vok"), bias.pin("vok")])):
        band.post(net, jogs[net], [stub(canvas, pin, jogs[net]) for pin in ends])
    jog(canvas, jogs["ien"], [core.pin("en"), bias.pin("en"), enable.pin("ien")])
    jog(canvas, jogs["nb"], [core.pin("nb"), bias.pin("nb")])

    # ready's pins in the column beside it; en and ready go on to the top
    above = band.top + 1.00
    column = {net: ready.box.left - (index + 1) * GAP_PITCH
              for index, net in enumerate(["pb", "rzok", "vok", "en", "ready"])}
    for net in ("pb", "rzok", "vok"):
        band.post(net, column[net], [stub(canvas, ready.pin(net), column[net])])
    band.post("en", column["en"], [stub(canvas, ready.pin("en"), column["en"]), (above, "m3")])
    end = stub(canvas, ready.pin("ready"), column["ready"])
    via(canvas, column["ready"], end[0], end[1], "m3")
    wire(canvas, "m3", column["ready"], end[0], column["ready"], above, POST)
    band.draw()

    # divider: fb from the pair's inn riser, vout in metal4 over the units into Cc's top plate
    layer, gate = core.pin("inn")
    _, tap = divider.pin("fb")
    wire(canvas, "m3", gate.x, tap.y, tap.x, tap.y)
    _, start = divider.pin("vout")
    wire(canvas, "m4", start.x, start.y, cc.left + 1.00, start.y, 1.00)

    # pins, each with its shapes for the LEF
    outer = sides["vdd"][1]
    pins = {}
    for net, block, port in (("vin", core, "inp"), ("vout", core, "vout")):
        pins[net] = [("m4", rise(canvas, *block.pin(port), outer.top))]
    for net in ("en", "ready"):
        pins[net] = [("m4", rise(canvas, "m3", db.DPoint(column[net], above), outer.top))]
    stripes = power_stripes(canvas, sides, (crossing.bottom, crossing.top))
    pins["vdd"] = [("m4", stripe) for stripe in stripes["vdd"]] + [("m3", side) for side in sides["vdd"]]
    left = sides["vss"][2]
    pins["vss"] = [("m2", canvas.rect("m2", 0.0, left.center().y - PIN, left.right, left.center().y + PIN))] + \
                  [("m4", stripe) for stripe in stripes["vss"]]
    return pins


#------------------------------------------------------------------------------
# LEF abstract
#------------------------------------------------------------------------------
# Every pin is its metal at the cell's edge. Each metal layer that the macro
# uses is obstructed over the whole cell but for the pins, since the blocks'
# wiring leaves no room for routing over them.

def write_lef(path, top, pins, antenna):
    layout = top.layout()
    box = top.dbbox()
    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO capnull", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN capnull 0 0 ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    uses = {"vdd": "POWER", "vss": "GROUND"}
    directions = {"vin": "INPUT", "en": "INPUT", "vout": "OUTPUT", "ready": "OUTPUT"}
    for net, shapes in pins.items():
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                  f"    USE {uses.get(net, 'SIGNAL')} ;"]
        gate, diffusion = antenna
        if net not in uses and gate[net] > 0:
            lines.append(f"    ANTENNAGATEAREA {gate[net]:.4f} ;")
        if net not in uses and diffusion[net] > 0:
            lines.append(f"    ANTENNADIFFAREA {diffusion[net]:.4f} ;")
        lines.append("    PORT")
        for layer, rect in shapes:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;",
                      f"        RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;"]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        if db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).is_empty():
            continue
        region = db.Region(box.to_itype(layout.dbu))
        for shapes in pins.values():
            for pin_layer, rect in shapes:
                if pin_layer == layer:
                    region -= db.Region(rect.to_itype(layout.dbu))
        lines.append(f"    LAYER {name} ;")
        mode = db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()
        for part in region.merged().decompose_trapezoids_to_region(mode).each():
            rect = part.bbox().to_dtype(layout.dbu)
            lines.append(f"      RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;")
    lines += ["  END", "END capnull", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the capnull macro and its LEF abstract.")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("capnull")
    canvas = Canvas(layout, top)
    pins = draw_macro(layout, top)
    for net, shapes in pins.items():
        layer, box = shapes[0]
        canvas.label(layer, net, box.center().x, box.center().y)

    for folder in ("gds", "lef"):
        os.makedirs(os.path.join(args.out, folder), exist_ok=True)
    gds = os.path.join(args.out, "gds", "capnull.gds")
    lef = os.path.join(args.out, "lef", "capnull.lef")
    layout.write(gds)
    antenna = antenna_areas(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"),
                            "capnull", list(pins))
    write_lef(lef, top, pins, antenna)
    print(gds)
    print(lef)


if __name__ == "__main__":
    main()
