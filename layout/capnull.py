#==============================================================================
# capnull.py    Layout of the capnull channel macro
#==============================================================================

import argparse
import os

import klayout.db as db

from devices import *
import capnull_bias
import capnull_core

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The core lies along the bottom with the bias to its right. Between them a
# column of metal3 jogs joins the core's pins on its right edge to the bias's
# on its left edge and to the blocks above the bias. The vss ring (metal1 and
# metal2) sits inside the vdd ring (metal3), so every pin leaves on metal4
# over both.

RING      = 1.60              # width of each supply ring
RING_GAP  = 1.00              # block to ring, and ring to ring
JOG_PITCH = 1.00              # metal3 jogs of the column
JOGS      = ["rzok", "pb", "ien", "nb"]
COLUMN    = (len(JOGS) + 1) * JOG_PITCH
PIN       = 1.00              # metal4 pin width

LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}


#------------------------------------------------------------------------------
# Blocks
#------------------------------------------------------------------------------

class Block:
    """One block drawn into its own cell and placed in the top cell."""

    def __init__(self, layout, module, name, draw):
        Mos.sizes = module.DEVICES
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
    """vss ring in metal1 and metal2 around inner, vdd ring in metal3 around it."""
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

def draw_macro(layout, top):
    canvas = Canvas(layout, top)
    core = Block(layout, capnull_core, "capnull_core", capnull_core.draw_core)
    bias = Block(layout, capnull_bias, "capnull_bias", lambda c: capnull_bias.draw_bias(c, 0.0, 0.0))

    # blocks
    margin = 2 * (RING + RING_GAP)
    core.place(top, margin, margin)
    bias.place(top, core.box.right + COLUMN, margin)
    inner = core.box + bias.box
    sides = rings(canvas, inner)

    # supplies
    vss_straps(canvas, core.edge_m1("bottom") + bias.edge_m1("bottom"), sides["vss"][0])
    vdd_straps(canvas, core.edge_m1("top"), sides["vdd"][1])

    # jogs between the core and the bias
    ends = {"rzok": [core.pin("rzok")], "pb": [core.pin("pb"), bias.pin("pb")],
            "ien": [core.pin("en"), bias.pin("en")], "nb": [core.pin("nb"), bias.pin("nb")]}
    for index, net in enumerate(JOGS):
        jog(canvas, core.box.right + (index + 1) * JOG_PITCH, ends[net])

    # pins
    outer = sides["vdd"][1]
    ports = {}
    for net, block, port in (("vin", core, "inp"), ("vout", core, "vout")):
        layer, point = block.pin(port)
        ports[net] = ("m4", rise(canvas, layer, point, outer.top).center())
    ports["vdd"] = ("m3", sides["vdd"][2].center())
    stub = canvas.rect("m2", 0.0, sides["vss"][2].center().y - PIN, sides["vss"][2].right, sides["vss"][2].center().y + PIN)
    ports["vss"] = ("m2", db.DPoint(stub.left + 0.30, stub.center().y))
    return ports


#------------------------------------------------------------------------------
# LEF abstract
#------------------------------------------------------------------------------
# Every pin is its metal at the cell's edge, and the rest of each metal layer
# is one obstruction, cut away around the pins.

def write_lef(path, top, pins):
    layout = top.layout()
    box = top.dbbox()
    lines = [f"VERSION 5.7 ;", f"MACRO capnull", f"  CLASS BLOCK ;", f"  ORIGIN 0 0 ;",
             f"  FOREIGN capnull 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    uses = {"vdd": "POWER", "vss": "GROUND"}
    directions = {"vin": "INPUT", "en": "INPUT", "vout": "OUTPUT", "ready": "OUTPUT"}
    for net, shapes in pins.items():
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;",
                  f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, rect in shapes:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;",
                      f"        RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, name in LEF_LAYERS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer])))
        if region.is_empty():
            continue
        for _, shapes in pins.items():
            for pin_layer, rect in shapes:
                if pin_layer == layer:
                    region -= db.Region(rect.to_itype(layout.dbu).enlarged(int(0.3 / layout.dbu)))
        lines.append(f"    LAYER {name} ;")
        for part in region.merged().decompose_trapezoids_to_region(db.Region.TD_htrapezoids).each():
            rect = part.bbox().to_dtype(layout.dbu)
            lines.append(f"      RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;")
    lines += ["  END", "END capnull", "END LIBRARY", ""]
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
    ports = draw_macro(layout, top)
    for net, (layer, point) in ports.items():
        canvas.label(layer, net, point.x, point.y)

    for folder in ("gds", "lef"):
        os.makedirs(os.path.join(args.out, folder), exist_ok=True)
    gds = os.path.join(args.out, "gds", "capnull.gds")
    layout.write(gds)
    print(gds)


if __name__ == "__main__":
    main()
