"""The drawn array's pitches, rails, tracks and layers, which every drawing script of rf16x16 meets."""

import gdstk

ROWS = 16
BITS = 16
TAP_COLUMNS = (0, 8, 16)    # a tap column stands before these bit columns (16: after the last)

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
BOUNDARY = (189, 4)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Everything below is in nm, on the 5 nm grid. x runs along the wordlines and y along the bitlines.
# A bit cell's origin sits between its q and qb devices; its left edge is CELL_LEFT from there.
CELL_LEFT, CELL_RIGHT = -1455, 2235
CELL_WIDTH = CELL_RIGHT - CELL_LEFT       # 3.69 um column pitch
CELL_HEIGHT = 3410                        # row pitch; rows mirror about vss (y = 0) and vdda (y = CELL_HEIGHT)
TAP_WIDTH = 1200
VDDA_STRAP_X, VSS_STRAP_X = 300, 900      # Metal3 straps, from a tap column's left edge

# RAILS, TRACKS AND WELL EDGES OF ONE UNMIRRORED ROW, FROM ITS LOWER EDGE
RAIL_HALF = 150                           # 0.3 um rails, no wider, so that the wide-metal spacing never applies
VDDA_RAIL = (CELL_HEIGHT - RAIL_HALF, CELL_HEIGHT + RAIL_HALF)
VSS_RAIL = (-RAIL_HALF, RAIL_HALF)
RWL_TRACK = (970, 1170)                   # Metal2
WWL_TRACK = (2200, 2400)                  # Metal2
NWELL_BOTTOM = 2340                       # a row's n-well starts here and runs into its mirrored neighbour

# SHAPES OF THE ARRAY PAST ITS TOP AND BOTTOM EDGES
# The vss rails run the whole width, 150 past each edge. In every tap column the vss tie and the straps stick
# out too, each as (layer, x0, x1 from the tap column's left edge, depth past the edge).
TAP_EDGE_SHAPES = ((ACTIV, 280, 920, 150), (PSD, 250, 950, 200), (CONT, 350, 850, 80), (VIA1, 805, 995, 95),
                   (METAL2, 750, 1050, 240), (VIA2, 805, 995, 95), (METAL3, 200, 400, 150), (METAL3, 800, 1000, 150))

# KEEP-OFFS OF THE BLOCKS THAT ABUT THE ARRAY
# Column blocks (rf_rdcol above, rf_wdrv below): their own vss rail lies on VSS_RAIL about the shared edge,
# no other Metal1 comes within 220 of it, no Metal2 within 390 of the edge (the tap columns' Metal2 pad), and
# over a tap column no n-well within 390 of the edge (the array's vss tie).
COLUMN_METAL2_KEEPOFF = 390
COLUMN_METAL1_SPACE = 220
# Side blocks (rf_rowdec, and the corner blocks above them): a band this wide along the edge that faces the
# array holds no n-well (NW.b1 to the array's vdda wells), no Metal1 and no Metal2 of the block; its Metal3
# stops SIDE_METAL3_KEEPOFF short of the edge (M3.e to the array's straps, 200 inside the edge).
SIDE_BAND = 1800
SIDE_METAL3_KEEPOFF = 40
# The sense NMOS of rf_rdcol sets its trip point, so it keeps this far from every edge of its leaf, inside
# the leaf's own dummy poly.
SENSE_CLEARANCE = 1000

# BITLINES, FROM A CELL'S ORIGIN AND FROM A COLUMN'S LEFT EDGE
WBL_X, WBLB_X, RBL_X = -1200, 1980, 390   # rbl sits 1.6 um from each write bitline
WBL_OFFSET = WBL_X - CELL_LEFT            # 255
RBL_OFFSET = RBL_X - CELL_LEFT            # 1845
WBLB_OFFSET = WBLB_X - CELL_LEFT          # 3435
BITLINE_HALF = 100                        # 0.2 um Metal3


def column_x():
    """Left edge of every bit column and tap column, and the array's width, in nm."""
    bits, taps, x = [], [], 0
    for column in range(BITS + 1):
        if column in TAP_COLUMNS:
            taps.append(x)
            x += TAP_WIDTH
        if column < BITS:
            bits.append(x)
            x += CELL_WIDTH
    return bits, taps, x


ARRAY_WIDTH = column_x()[2]               # 62.64 um
ARRAY_HEIGHT = ROWS * CELL_HEIGHT         # 54.56 um


def row_mirrored(row):
    return row % 2 == 1


def wordline_y(row, name):
    """Centre of row's rwl or wwl track above the array's lower edge, in nm.

    Odd rows are mirrored about their lower edge, so their tracks swap order: rwl at 1.07 and wwl at 2.30 um
    above the lower edge in even rows, wwl at 1.11 and rwl at 2.34 um in odd rows.
    """
    track = {"rwl": RWL_TRACK, "wwl": WWL_TRACK}[name]
    centre = sum(track) // 2
    if row_mirrored(row):
        return (row + 1) * CELL_HEIGHT - centre
    return row * CELL_HEIGHT + centre


def vdda_rail_y(pair):
    """Centre of the vdda rail shared by rows 2 pair and 2 pair + 1."""
    return (2 * pair + 1) * CELL_HEIGHT


def vss_rail_y(pair):
    """Centre of the vss rail below row 2 pair (pair = ROWS // 2 gives the array's top edge)."""
    return 2 * pair * CELL_HEIGHT


# SHAPES
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def contact(cell, x, y):
    box(cell, CONT, x - 80, y - 80, x + 80, y + 80)


def via(cell, layer, x, y):
    box(cell, layer, x - 95, y - 95, x + 95, y + 95)


def label(cell, layer, text, x, y, half_width, half_height):
    box(cell, PIN[layer], x - half_width, y - half_height, x + half_width, y + half_height)
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
