#!/usr/bin/env python3
"""Draws rf_bitcell and the tap column, and tiles them into rf_array, as build/layout/rf_array.gds."""

import argparse
from pathlib import Path

import gdstk

from pitch import (ACTIV, ARRAY_HEIGHT, BOUNDARY, CELL_HEIGHT, CELL_LEFT, CELL_RIGHT, CELL_WIDTH, CONT, GATPOLY,
                   METAL1, METAL2, METAL3, NWELL, NWELL_BOTTOM, PSD, RAIL_HALF, RBL_OFFSET, RBL_X, ROWS, RWL_TRACK,
                   TAP_WIDTH, VDDA_RAIL, VDDA_STRAP_X, VIA1, VIA2, VSS_RAIL, VSS_STRAP_X, WBL_OFFSET, WBL_X,
                   WBLB_OFFSET, WBLB_X, WWL_TRACK, box, column_x, contact, label, row_mirrored, via, wordline_y)

PSD_BOTTOM = 2480                         # 320 below the PMOS gates (pSD.i)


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


def array(library):
    cell_bit, cell_tap = bitcell(), tap()
    library.add(cell_bit, cell_tap)
    top = gdstk.Cell("rf_array")
    bits, taps, width = column_x()

    # Odd rows are mirrored about their lower edge, so row r spans r to r + 1 cell heights either way.
    for row in range(ROWS):
        mirrored = row_mirrored(row)
        y = (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT
        for x in bits:
            top.add(gdstk.Reference(cell_bit, ((x - CELL_LEFT) / 1000, y / 1000), x_reflection=mirrored))
        for x in taps:
            top.add(gdstk.Reference(cell_tap, (x / 1000, y / 1000), x_reflection=mirrored))

    # PORTS
    height = ARRAY_HEIGHT
    for column, x in enumerate(bits):
        for name, offset in (("wbl", WBL_OFFSET), ("wblb", WBLB_OFFSET), ("rbl", RBL_OFFSET)):
            label(top, METAL3, f"{name}{column}", x + offset, height - 100, 100, 100)
    for row in range(ROWS):
        for name in ("rwl", "wwl"):
            label(top, METAL2, f"{name}{row}", 100, wordline_y(row, name), 100, 100)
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
