#==============================================================================
# capnull_divider.py    Layout of the capnull feedback divider
#==============================================================================

import klayout.db as db

from devices import *

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

UNIT = dict(w=0.69, l=25.5)

CAPACITORS = {
    "cf": dict(w=10.0, l=10.0),
}

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The units lie along x, stacked bottom to top, with a dummy at each end. The
# core is placed to the left, so vout and fb leave the cell's left edge, past
# Cf, and vss is the ring.

PATTERN  = "FGGFFGGF"
PITCH    = 2.30            # unit axis to axis, keeps rpm.2
RES_GAP  = 1.20            # resistor poly to its ring
CAP_GAP  = 1.50            # Cf to the ring
INNER    = 0.45            # joint columns, from the body end of a head
OUTER    = 1.45            # tap via stacks, from the body end of a head

# The string runs vout, Rf, fb, Rg, vss through these rows (1 is the lowest
# unit), turning at alternate ends, so each Rf unit joins its Rf neighbour.
STRING   = [1, 4, 5, 8, 7, 6, 3, 2]
FB_JOINT = 4               # fb after this many units of the string

assert "".join(PATTERN[row - 1] for row in STRING) == "FFFFGGGG"


#------------------------------------------------------------------------------
# Divider
#------------------------------------------------------------------------------

def draw_divider(canvas):
    size = CAPACITORS["cf"]
    rows = len(PATTERN) + 2

    # ring and rows
    ring_left = size["w"] + 2 * (CAPM_M3 + 0.06) + CAP_GAP
    res_left = ring_left + TAP + RES_GAP + RES_HEAD
    res_right = res_left + UNIT["l"]
    axis = [TAP + RES_GAP + UNIT["w"] / 2 + row * PITCH for row in range(rows)]
    ring_top = axis[-1] + UNIT["w"] / 2 + RES_GAP + TAP
    ring = tap_ring(canvas, "ptap", db.DBox(ring_left, 0.0, res_right + RES_HEAD + RES_GAP + TAP, ring_top))

    # units, heads as {side: metal1}
    heads = []
    for y in axis:
        left, right = poly_resistor(canvas, res_left, y, UNIT["w"], UNIT["l"])
        heads.append({"left": left, "right": right})

    def column_x(side, offset):
        return res_left - offset if side == "left" else res_right + offset

    def to_ring(row, side):
        head = heads[row][side]
        if side == "left":
            canvas.rect("m1", ring["left"].right - 0.10, head.bottom, head.left + 0.10, head.top)
        else:
            canvas.rect("m1", head.right - 0.10, head.bottom, ring["right"].left + 0.10, head.top)

    # dummies, both heads on vss
    for row in (0, rows - 1):
        to_ring(row, "left")
        to_ring(row, "right")

    # string joints, metal1 between neighbours and a metal2 column otherwise
    joints = []
    for index in range(1, len(STRING)):
        side = "right" if index % 2 else "left"
        low, high = sorted((STRING[index - 1], STRING[index]))
        joints.append((side, low, high))
        if high - low == 1:
            x = column_x(side, (INNER + OUTER) / 2)
            canvas.rect("m1", x - 0.25, axis[low], x + 0.25, axis[high])
        else:
            x = column_x(side, INNER)
            for row in (low, high):
                via(canvas, x, axis[row], "m1", "m2")
            wire(canvas, "m2", x, axis[low], x, axis[high])
    to_ring(STRING[-1], "left")

    # Cf left of the ring, top plate on vout
    capm_bottom = (axis[0] + axis[-1]) / 2 - size["l"] / 2
    capm, bottom, top = mim(canvas, size, CAPM_M3 + 0.06, capm_bottom)

    # vout, metal4 from the first unit past Cf to the edge
    vout_y = axis[STRING[0]]
    via(canvas, column_x("left", OUTER), vout_y, "m1", "m4")
    wire(canvas, "m4", WIRE["m4"] / 2, vout_y, column_x("left", OUTER), vout_y, WIRE["m4"])
    canvas.rect("m4", capm.center().x - 1.00, vout_y, capm.center().x + 1.00, capm.center().y)

    # fb, metal3 from the tap row past Cf to the edge
    side, _, fb_row = joints[FB_JOINT - 1]
    fb_y = axis[fb_row]
    via(canvas, column_x(side, OUTER), fb_y, "m1", "m3")
    wire(canvas, "m3", WIRE["m3"] / 2, fb_y, column_x(side, OUTER), fb_y, WIRE["m3"])
    canvas.rect("m3", capm.center().x - 1.00, bottom.top - 0.10, capm.center().x + 1.00, fb_y)

    return {
        "vout": ("m4", db.DPoint(WIRE["m4"] / 2, vout_y)),
        "fb":   ("m3", db.DPoint(WIRE["m3"] / 2, fb_y)),
        "vss":  ("m1", ring["bottom"].center()),
    }


if __name__ == "__main__":
    write_cell("capnull_divider", draw_divider)
