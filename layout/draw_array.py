#!/usr/bin/env python3
"""Draws rf_bitcell and the tap column, and tiles them into rf_array, as build/layout/rf_array.gds."""

import argparse
from pathlib import Path

import gdstk

ROWS = 16
BITS = 16
TAP_COLUMNS = (0, 8, 16)    # a tap column stands before these bit columns (16: after the last)

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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
# Rows mirror about y = 0 (vss) and y = CELL_HEIGHT (vdda), so neighbours share both rails and the n-well.
CELL_LEFT, CELL_RIGHT = -1455, 2235       # 6T diffusion -1350 to 2130, 210 apart across the edge (Act.b)
CELL_WIDTH = CELL_RIGHT - CELL_LEFT
CELL_HEIGHT = 3410
TAP_WIDTH = 1200
VDDA_STRAP_X, VSS_STRAP_X = 300, 900      # Metal3, in each tap column

# RAILS, TRACKS AND WELL EDGES
RAIL_HALF = 150                           # 0.3 um rails, no wider, so that the wide-metal spacing never applies
VDDA_RAIL = (CELL_HEIGHT - RAIL_HALF, CELL_HEIGHT + RAIL_HALF)
VSS_RAIL = (-RAIL_HALF, RAIL_HALF)
RWL_TRACK = (970, 1170)                   # Metal2
WWL_TRACK = (2200, 2400)                  # Metal2
NWELL_BOTTOM = 2340                       # 460 above the 6T diffusion, 460 below the PMOS diffusion
PSD_BOTTOM = 2480                         # 320 below the PMOS gates (pSD.i)
WBL_X, WBLB_X, RBL_X = -1200, 1980, 390   # bitline contacts and Metal3 tracks; rbl sits 1.6 um from each write bitline


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def contact(cell, x, y):
    box(cell, CONT, x - 80, y - 80, x + 80, y + 80)


def via(cell, layer, x, y):
    box(cell, layer, x - 95, y - 95, x + 95, y + 95)


def bitcell():
    cell = gdstk.Cell("rf_bitcell")

    # READ STACK: rbl | rwl | rdmid | qb | vss, 0.5 um wide
    box(cell, ACTIV, -780, 350, 520, 850)
    contact(cell, -630, 600)
    contact(cell, 370, 600)

    # 6T NMOS: wbl | wwl | q | qb | vss | q | qb | wwl | wblb
    # Access devices are 0.2 um wide under their gates and widen to 0.3 um at the contacts,
    # at least 70 nm clear of the gates (Gat.d).
    box(cell, ACTIV, -1350, 1580, 2130, 1780)
    for x0, x1 in ((-1350, -1050), (-520, 1260), (1830, 2130)):
        box(cell, ACTIV, x0, 1780, x1, 1880)
    for x in (WBL_X, -370, 370, 1110, WBLB_X):
        contact(cell, x, 1730)

    # PMOS: q | qb | vdda | q | qb, 0.2 um wide under the 0.3 um gates
    box(cell, ACTIV, -520, 2800, 1260, 3000)
    for x0, x1 in ((-520, -220), (220, 520), (960, 1260)):
        box(cell, ACTIV, x0, 3000, x1, 3100)
    for x in (-370, 370, 1110):
        contact(cell, x, 2950)
    box(cell, PSD, -700, PSD_BOTTOM, 1440, 2 * CELL_HEIGHT - PSD_BOTTOM)
    box(cell, NWELL, CELL_LEFT, NWELL_BOTTOM, CELL_RIGHT, 2 * CELL_HEIGHT - NWELL_BOTTOM)

    # GATES
    # qb: read store, pull-down of q, pull-up of q; its pad takes the qb route on the lower level
    box(cell, GATPOLY, -65, 170, 65, 1950)
    box(cell, GATPOLY, -150, 1950, 150, 3280)
    box(cell, GATPOLY, -150, 1950, 170, 2250)
    contact(cell, 20, 2100)
    # q: pull-down of qb, pull-up of qb; its pad takes the q route on the upper level
    box(cell, GATPOLY, 675, 1400, 805, 2430)
    box(cell, GATPOLY, 590, 2430, 890, 3280)
    box(cell, GATPOLY, 570, 2430, 890, 2730)
    contact(cell, 720, 2580)
    # wwl, both access devices
    box(cell, GATPOLY, -720, 1400, -590, 2250)
    box(cell, GATPOLY, -910, 1950, -590, 2250)
    contact(cell, -760, 2100)
    box(cell, GATPOLY, 1330, 1400, 1460, 2250)
    box(cell, GATPOLY, 1330, 1950, 1700, 2250)
    contact(cell, 1550, 2100)
    # rwl, read select
    box(cell, GATPOLY, -395, 170, -265, 920)
    box(cell, GATPOLY, -550, 920, -250, 1220)
    contact(cell, -400, 1070)

    # METAL1
    box(cell, METAL1, CELL_LEFT, VSS_RAIL[0], CELL_RIGHT, VSS_RAIL[1])
    box(cell, METAL1, CELL_LEFT, VDDA_RAIL[0], CELL_RIGHT, VDDA_RAIL[1])
    box(cell, METAL1, 290, VSS_RAIL[0], 450, 1810)         # vss of both NMOS strips
    box(cell, METAL1, 240, 1650, 500, 1810)
    box(cell, METAL1, 240, 2870, 500, VDDA_RAIL[1])        # vdda of the PMOS
    box(cell, METAL1, -450, 1600, -290, 3080)              # q
    box(cell, METAL1, -450, 2500, 850, 2660)
    box(cell, METAL1, 1030, 1600, 1190, 3080)              # qb
    box(cell, METAL1, -110, 2020, 1190, 2180)
    # Contact and via pads hold the least Metal1 area of 0.09 um2.
    for x in (WBL_X, WBLB_X):
        box(cell, METAL1, x - 105, 1515, x + 105, 1945)
    box(cell, METAL1, -860, 495, -400, 705)                # rbl
    box(cell, METAL1, -630, 965, -170, 1175)               # rwl
    box(cell, METAL1, -865, 1970, -655, 2445)              # wwl
    box(cell, METAL1, 1445, 1970, 1655, 2445)

    # VIA1 AND METAL2
    for x, y in ((WBL_X, 1730), (WBLB_X, 1730), (-630, 600), (-400, 1070), (-760, 2300), (1550, 2300)):
        via(cell, VIA1, x, y)
    box(cell, METAL2, CELL_LEFT, RWL_TRACK[0], CELL_RIGHT, RWL_TRACK[1])
    box(cell, METAL2, CELL_LEFT, WWL_TRACK[0], CELL_RIGHT, WWL_TRACK[1])
    for x in (WBL_X, WBLB_X):                              # 0.144 um2, the least Metal2 area
        box(cell, METAL2, x - 150, 1490, x + 150, 1970)
    box(cell, METAL2, -775, 500, RBL_X + 145, 700)         # rbl, from its contact to its track

    # VIA2 AND METAL3
    for x, y in ((WBL_X, 1730), (WBLB_X, 1730), (RBL_X, 600)):
        via(cell, VIA2, x, y)
    for x in (WBL_X, WBLB_X, RBL_X):
        box(cell, METAL3, x - 100, 0, x + 100, CELL_HEIGHT)

    box(cell, BOUNDARY, CELL_LEFT, 0, CELL_RIGHT, CELL_HEIGHT)
    return cell


def tap():
    """Substrate tie on the vss rail and n-well tie on the vdda rail, with the rails and wordlines carried across."""
    cell = gdstk.Cell("rf_tap")
    box(cell, ACTIV, 280, -150, 920, 150)
    box(cell, PSD, 250, -200, 950, 200)
    for x in (430, 770):
        contact(cell, x, 0)
    box(cell, ACTIV, 280, CELL_HEIGHT - 150, 920, CELL_HEIGHT + 150)
    for x in (430, 770):
        contact(cell, x, CELL_HEIGHT)
    box(cell, NWELL, 0, NWELL_BOTTOM, TAP_WIDTH, 2 * CELL_HEIGHT - NWELL_BOTTOM)
    box(cell, METAL1, 0, VSS_RAIL[0], TAP_WIDTH, VSS_RAIL[1])
    box(cell, METAL1, 0, VDDA_RAIL[0], TAP_WIDTH, VDDA_RAIL[1])
    box(cell, METAL2, 0, RWL_TRACK[0], TAP_WIDTH, RWL_TRACK[1])
    box(cell, METAL2, 0, WWL_TRACK[0], TAP_WIDTH, WWL_TRACK[1])

    # Metal3 straps join the rails of every row pair, which would otherwise meet only through the wells.
    for x, y in ((VDDA_STRAP_X, CELL_HEIGHT), (VSS_STRAP_X, 0)):
        via(cell, VIA1, x, y)
        box(cell, METAL2, x - 150, y - 240, x + 150, y + 240)
        via(cell, VIA2, x, y)
        box(cell, METAL3, x - 100, -RAIL_HALF, x + 100, CELL_HEIGHT + RAIL_HALF)
    box(cell, BOUNDARY, 0, 0, TAP_WIDTH, CELL_HEIGHT)
    return cell


def column_x():
    """Left edge of every bit column and tap column, in nm."""
    bits, taps, x = [], [], 0
    for column in range(BITS + 1):
        if column in TAP_COLUMNS:
            taps.append(x)
            x += TAP_WIDTH
        if column < BITS:
            bits.append(x)
            x += CELL_WIDTH
    return bits, taps, x


def label(cell, layer, text, x, y, half_width, half_height):
    box(cell, PIN[layer], x - half_width, y - half_height, x + half_width, y + half_height)
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def array(library):
    cell_bit, cell_tap = bitcell(), tap()
    library.add(cell_bit, cell_tap)
    top = gdstk.Cell("rf_array")
    bits, taps, width = column_x()

    # Odd rows are mirrored about their lower edge, so row r spans r to r + 1 cell heights either way.
    for row in range(ROWS):
        mirrored = row % 2 == 1
        y = (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT
        for x in bits:
            top.add(gdstk.Reference(cell_bit, ((x - CELL_LEFT) / 1000, y / 1000), x_reflection=mirrored))
        for x in taps:
            top.add(gdstk.Reference(cell_tap, (x / 1000, y / 1000), x_reflection=mirrored))

    # PORTS
    height = ROWS * CELL_HEIGHT
    for column, x in enumerate(bits):
        for name, offset in (("wbl", WBL_X), ("wblb", WBLB_X), ("rbl", RBL_X)):
            label(top, METAL3, f"{name}{column}", x - CELL_LEFT + offset, height - 100, 100, 100)
    for row in range(ROWS):
        base, sign = ((row + 1) * CELL_HEIGHT, -1) if row % 2 else (row * CELL_HEIGHT, 1)
        for name, track in (("rwl", RWL_TRACK), ("wwl", WWL_TRACK)):
            label(top, METAL2, f"{name}{row}", 100, base + sign * sum(track) // 2, 100, 100)
    label(top, METAL3, "vss", VSS_STRAP_X, height - 100, 100, 100)
    label(top, METAL3, "vdda", VDDA_STRAP_X, height - 100, 100, 100)
    library.add(top)
    return top, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("build/layout/rf_array.gds"))
    args = parser.parse_args()
    library = gdstk.Library("rf16x16", unit=1e-6, precision=1e-9)
    top, width, height = array(library)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print(f"rf_array: {width / 1000:.2f} x {height / 1000:.2f} um, cell {CELL_WIDTH / 1000:.2f} x {CELL_HEIGHT / 1000:.2f} um")


if __name__ == "__main__":
    main()
