#!/usr/bin/env python3
"""Draws rf_wdrv, one write driver column below the array's bottom edge, as build/layout/rf_wdrv.gds."""

import argparse
from pathlib import Path

import gdstk

from pitch import (ACTIV, BOUNDARY, CELL_WIDTH, COLUMN_METAL1_SPACE, COLUMN_METAL2_KEEPOFF, GATPOLY, METAL1, METAL2,
                   METAL3, NWELL, PSD, RBL_OFFSET, VIA1, VIA2, VSS_RAIL, WBL_OFFSET, WBLB_OFFSET, box, contact, label,
                   via)

# The leaf's origin is the column's left edge on the array's bottom edge, so the leaf lies at y < 0.
# Row 1 holds the two bitline drivers, mirror images about the column's centre, with the sleep inverter between
# them. Row 2, mirrored about the vdd rail, holds the two NAND2 side by side, also mirrored in their placement.
# Gates run along y. P diffusion keeps 0.31 um from the side edges, inside the n-well that runs the whole width.

# HEIGHTS, WHICH THE SLOT CELLS MEET
HEIGHT = 7240                             # 7.24 um
SLP_TRACK = (-600, -400)                  # Metal2
VDD_RAIL = (-4080, -3780)                 # Metal1, with the n-well ties under it
VSS_RAIL_BOTTOM = (-7200, -6900)          # Metal1, with the substrate ties under it
NWELL_Y = (-5400, -1525)
PSD_ROW1 = (-3750, -1525)
PSD_ROW2 = (-5350, -4110)
PSD_TIE = (-7235, -6860)

# ROW 1
N1 = (-1200, -400)                        # driver NMOS, 0.8 um
N1_INVERTER = (-700, -400)                # sleep inverter NMOS, 0.3 um
P1 = (-3450, -1850)                       # driver PMOS, 1.6 um
P1_INVERTER = (-2450, -1850)              # sleep inverter PMOS, 0.6 um
GATE_PAD_1 = -1540                        # gate pads between the NMOS and the PMOS
STRAP_VIA = -910                          # vss from the top rail onto the Metal3 straps
SLPB_VIA = -2700

# ROW 2
P2 = (-5010, -4410)                       # NAND PMOS, 0.6 um
N2 = (-6550, -5950)                       # NAND NMOS, 0.6 um
UPPER_PAD = -5230                         # slpb and dn gate pads, slpb on Metal2
LOWER_PAD = -5730                         # d gate pad
DN_PAD_X = 1870                           # 0.18 um from the dt column's Metal1

# COLUMNS, FROM THE LEFT EDGE; THE RIGHT HALF MIRRORS THEM
EDGE_P = 310                              # NW.c from the side edges
PITCH = 510                               # contact to contact across one gate
GAP = 255                                 # contact centre to gate centre
PAD = 150
DRAIN = EDGE_P + PAD                      # 460, wbl
SOURCE = DRAIN + PITCH                    # 970, vss and vdd of the driver; its gate pad and the vss strap
INVERTER_X = RBL_OFFSET                   # the sleep inverter's gate


def flip(x0, x1, right):
    return (CELL_WIDTH - x1, CELL_WIDTH - x0) if right else (x0, x1)


def at(x, right):
    return CELL_WIDTH - x if right else x


def column(cell, x, ys, y_from, y_to, width=160):
    """Contacts at x on the heights ys, with Metal1 from y_from to y_to over them."""
    for y in ys:
        contact(cell, x, y)
    box(cell, METAL1, x - width // 2, min(y_from, y_to), x + width // 2, max(y_from, y_to))


def poly_pad(cell, x, y, metal=(PAD, PAD)):
    box(cell, GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    contact(cell, x, y)
    box(cell, METAL1, x - metal[0], y - metal[1], x + metal[0], y + metal[1])


def via_stack(cell, x, y, top, metal2=(190, 190)):
    """Via1 at (x, y), and Via2 for top = METAL3, on a Metal2 pad of the least area."""
    via(cell, VIA1, x, y)
    box(cell, METAL2, x - metal2[0], y - metal2[1], x + metal2[0], y + metal2[1])
    if top == METAL3:
        via(cell, VIA2, x, y)
        box(cell, METAL3, x - 100, y - 145, x + 100, y + 145)


def rails(cell):
    box(cell, METAL1, 0, VSS_RAIL[0], CELL_WIDTH, VSS_RAIL[1])
    box(cell, METAL1, 0, VDD_RAIL[0], CELL_WIDTH, VDD_RAIL[1])
    box(cell, METAL1, 0, VSS_RAIL_BOTTOM[0], CELL_WIDTH, VSS_RAIL_BOTTOM[1])
    box(cell, METAL2, 0, SLP_TRACK[0], CELL_WIDTH, SLP_TRACK[1])

    # n-well on vdd, its ties under the vdd rail
    box(cell, NWELL, 0, NWELL_Y[0], CELL_WIDTH, NWELL_Y[1])
    box(cell, PSD, 0, PSD_ROW1[0], CELL_WIDTH, PSD_ROW1[1])
    box(cell, PSD, 0, PSD_ROW2[0], CELL_WIDTH, PSD_ROW2[1])
    y = sum(VDD_RAIL) // 2
    box(cell, ACTIV, 300, y - 150, CELL_WIDTH - 300, y + 150)
    for x in range(600, CELL_WIDTH - 400, 480):
        contact(cell, x, y)

    # substrate tie under the bottom rail
    y = sum(VSS_RAIL_BOTTOM) // 2
    box(cell, ACTIV, 300, y - 150, CELL_WIDTH - 300, y + 150)
    box(cell, PSD, 0, PSD_TIE[0], CELL_WIDTH, PSD_TIE[1])
    for x in range(600, CELL_WIDTH - 400, 480):
        contact(cell, x, y)

    # vss straps from the top rail to the bottom one, on Metal3 past the slp line, one each side
    for right in (False, True):
        x = at(SOURCE, right)
        via(cell, VIA1, x, STRAP_VIA)
        box(cell, METAL2, x - 360, STRAP_VIA - 100, x + 360, STRAP_VIA + 100)
        via(cell, VIA2, x, STRAP_VIA)
        y = sum(VSS_RAIL_BOTTOM) // 2
        box(cell, METAL3, x - 100, y - 145, x + 100, STRAP_VIA + 145)
        via_stack(cell, x, y, METAL3)


def driver(cell, right):
    """One bitline driver, 1.6/0.8, drain on the bitline's side; the right one is the left one mirrored."""
    drain, gate_x, source = at(DRAIN, right), at(DRAIN + GAP, right), at(SOURCE, right)
    bitline = at(WBL_OFFSET, right)
    x0, x1 = flip(EDGE_P, EDGE_P + 2 * PAD + PITCH, right)
    box(cell, ACTIV, x0, N1[0], x1, N1[1])
    box(cell, ACTIV, x0, P1[0], x1, P1[1])
    box(cell, GATPOLY, gate_x - 65, N1[1] + 180, gate_x + 65, P1[0] - 180)

    n_contacts = (N1[1] - 150, N1[0] + 150)
    p_contacts = tuple(range(P1[1] - 160, P1[0] + 149, -430))
    column(cell, drain, n_contacts + p_contacts, N1[1] - 20, P1[0] + 20)
    column(cell, source, n_contacts, VSS_RAIL[0], N1[0] + 20, 210)
    column(cell, source, p_contacts, P1[1] - 30, VDD_RAIL[1])

    # gate pad over the source column, where dn or dt lands on Metal2
    px0, px1 = flip(DRAIN + GAP - 65, SOURCE + PAD, right)
    box(cell, GATPOLY, px0, GATE_PAD_1 - PAD, px1, GATE_PAD_1 + PAD)
    poly_pad(cell, source, GATE_PAD_1)
    via(cell, VIA1, source, GATE_PAD_1)

    # drain onto the bitline's track, whose Metal3 runs up to the array's edge
    mx0, mx1 = flip(WBL_OFFSET - 145, DRAIN + 80, right)
    box(cell, METAL1, mx0, GATE_PAD_1 - 105, mx1, GATE_PAD_1 + 105)
    via_stack(cell, bitline, GATE_PAD_1, METAL3, metal2=(100, 360))
    box(cell, METAL3, bitline - 100, GATE_PAD_1 - 145, bitline + 100, 0)


def inverter(cell):
    """Sleep inverter between the drivers: slpb on the left, the supplies on the right."""
    drain, source = INVERTER_X - GAP, INVERTER_X + GAP
    x0, x1 = drain - PAD, source + PAD
    box(cell, ACTIV, x0, N1_INVERTER[0], x1, N1_INVERTER[1])
    box(cell, ACTIV, x0, P1_INVERTER[0], x1, P1_INVERTER[1])
    box(cell, GATPOLY, INVERTER_X - 65, N1_INVERTER[1] + 180, INVERTER_X + 65, P1_INVERTER[0] - 180)
    n_y = sum(N1_INVERTER) // 2
    p_y = sum(P1_INVERTER) // 2
    column(cell, drain, (n_y, p_y), n_y + 130, SLPB_VIA)
    column(cell, source, (n_y,), VSS_RAIL[0], n_y - 130)
    column(cell, source, (p_y,), p_y + 130, VDD_RAIL[1])

    # slp from its line to the gate pad, right of the gate
    pad_x = INVERTER_X + 165
    box(cell, GATPOLY, INVERTER_X - 65, GATE_PAD_1 - PAD, pad_x + PAD, GATE_PAD_1 + PAD)
    poly_pad(cell, pad_x, GATE_PAD_1)
    via(cell, VIA1, pad_x, GATE_PAD_1)
    box(cell, METAL2, pad_x - 100, GATE_PAD_1 - 145, pad_x + 100, SLP_TRACK[1])

    # slpb down to row 2 on Metal3
    box(cell, METAL1, drain - 105, SLPB_VIA - 145, drain + 105, SLPB_VIA + 145)
    via_stack(cell, drain, SLPB_VIA, METAL3)
    box(cell, METAL3, drain - 100, UPPER_PAD - 145, drain + 100, SLPB_VIA)
    via(cell, VIA2, drain, UPPER_PAD)


def nand(cell, right):
    """NAND2 of row 2. Left: slpb outside, d inside, giving dn. Right, mirrored: dn inside, giving dt."""
    outer, inner = at(DRAIN, right), at(DRAIN + 2 * PITCH, right)   # output on both PMOS ends
    vdd_x, slpb_gate, input_gate = at(SOURCE, right), at(DRAIN + GAP, right), at(DRAIN + PITCH + GAP, right)
    x0, x1 = flip(EDGE_P, EDGE_P + 2 * PAD + 2 * PITCH, right)
    box(cell, ACTIV, x0, P2[0], x1, P2[1])
    box(cell, ACTIV, x0, N2[0], x1, N2[1])
    for x in (slpb_gate, input_gate):
        box(cell, GATPOLY, x - 65, N2[0] - 180, x + 65, P2[1] + 180)

    p_y, n_y = sum(P2) // 2, sum(N2) // 2
    column(cell, vdd_x, (p_y,), p_y - 130, VDD_RAIL[0])
    column(cell, outer, (p_y,), p_y - 145, p_y + 285, 210)              # M1.d, away from the slpb pad
    column(cell, inner, (p_y, n_y), p_y + 145, n_y - 130)
    box(cell, METAL1, inner - 105, p_y - 145, inner + 105, p_y + 145)
    column(cell, outer, (n_y,), n_y + 130, VSS_RAIL_BOTTOM[1])

    # the output's two PMOS drains on Metal2, and up to the driver's gate pad
    via(cell, VIA1, outer, p_y)
    via(cell, VIA1, inner, p_y)
    mx0, mx1 = flip(DRAIN - 145, DRAIN + 2 * PITCH + 145, right)
    box(cell, METAL2, mx0, p_y - 100, mx1, p_y + 100)
    box(cell, METAL2, vdd_x - 100, p_y, vdd_x + 100, GATE_PAD_1 + 145)

    # slpb on the outer gate
    poly_pad(cell, slpb_gate, UPPER_PAD)
    via(cell, VIA1, slpb_gate, UPPER_PAD)


def inputs(cell):
    """d onto the left NAND's inner gate, dn onto the right NAND's inner gate, slpb across both."""
    d_gate = DRAIN + PITCH + GAP                      # 1225
    dn_gate = CELL_WIDTH - d_gate                     # 2465
    dn_node = DRAIN + 2 * PITCH                       # 1480, the left NAND's inner drain column

    # d from the bottom edge on Metal3
    box(cell, GATPOLY, d_gate - 65, LOWER_PAD - 65, RBL_OFFSET, LOWER_PAD + 65)
    poly_pad(cell, RBL_OFFSET, LOWER_PAD, metal=(105, 145))
    box(cell, METAL1, RBL_OFFSET - 105, LOWER_PAD - 285, RBL_OFFSET + 105, LOWER_PAD)   # M1.d, away from dn
    via_stack(cell, RBL_OFFSET, LOWER_PAD, METAL3)
    box(cell, METAL3, RBL_OFFSET - 100, -HEIGHT, RBL_OFFSET + 100, LOWER_PAD)

    # dn from its drain column to the right NAND's gate, over the gap
    box(cell, METAL1, dn_node, UPPER_PAD - 80, DN_PAD_X, UPPER_PAD + 80)
    box(cell, GATPOLY, DN_PAD_X - PAD, UPPER_PAD - 65, dn_gate + 65, UPPER_PAD + 65)
    poly_pad(cell, DN_PAD_X, UPPER_PAD, metal=(80, 130))

    # slpb on Metal2 between the outer gates
    left = DRAIN + GAP
    box(cell, METAL2, left - 145, UPPER_PAD - 100, CELL_WIDTH - left + 145, UPPER_PAD + 100)


def leaf(library):
    cell = gdstk.Cell("rf_wdrv")
    rails(cell)
    for right in (False, True):
        driver(cell, right)
        nand(cell, right)
    inverter(cell)
    inputs(cell)

    # PORTS
    label(cell, METAL3, "wbl", WBL_OFFSET, -100, 100, 100)
    label(cell, METAL3, "wblb", WBLB_OFFSET, -100, 100, 100)
    label(cell, METAL3, "d", RBL_OFFSET, -HEIGHT + 100, 100, 100)
    label(cell, METAL1, "vss", CELL_WIDTH // 2, -75, 100, 75)
    label(cell, METAL1, "vdd", CELL_WIDTH // 2, sum(VDD_RAIL) // 2, 100, 100)
    for x in (100, CELL_WIDTH - 100):
        label(cell, METAL2, "slp", x, sum(SLP_TRACK) // 2, 100, 100)
    box(cell, BOUNDARY, 0, -HEIGHT, CELL_WIDTH, 0)
    assert SLP_TRACK[1] <= -COLUMN_METAL2_KEEPOFF
    assert N1[1] - 20 <= VSS_RAIL[0] - COLUMN_METAL1_SPACE
    assert STRAP_VIA + 145 <= -210                   # Metal3 near the array's edge is wbl and wblb only
    library.add(cell)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("build/layout/rf_wdrv.gds"))
    args = parser.parse_args()
    library = gdstk.Library("rf16x16", unit=1e-6, precision=1e-9)
    leaf(library)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print(f"rf_wdrv: {CELL_WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um")


if __name__ == "__main__":
    main()
