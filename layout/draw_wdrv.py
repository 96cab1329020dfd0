#!/usr/bin/env python3
"""Draws rf_wdrv, one write driver column below the array's bottom edge, as build/layout/rf_wdrv.gds."""

import argparse
from pathlib import Path

import gdstk

from pitch import (ACTIV, BOUNDARY, CELL_WIDTH, COLUMN_METAL1_SPACE, COLUMN_METAL2_KEEPOFF, GATPOLY, METAL1, METAL2,
                   METAL3, NWELL, PSD, RBL_OFFSET, TEXT, VIA1, VIA2, VSS_RAIL, WBL_OFFSET, WBLB_OFFSET, box, contact,
                   label, via)

# The leaf's origin is the column's left edge on the array's bottom edge, so the leaf lies at y < 0.
# Row 1 holds the two bitline drivers, mirror images about the column's centre, with the sleep inverter between
# them. Row 2, mirrored about the vdd rail, holds the two NAND2 side by side, also mirrored in their placement.
# Row 3, mirrored about the lower vss rail, holds the input latch. Gates run along y. P diffusion keeps 0.31 um
# from the side edges, inside n-wells that run the whole width.

# HEIGHTS, WHICH THE SLOT CELLS MEET
HEIGHT = 9840                             # 9.84 um
SLP_TRACK = (-600, -400)                  # Metal2
VDD_RAIL = (-4080, -3780)                 # Metal1, with the n-well ties under it
VSS_RAIL_LOWER = (-7200, -6900)           # Metal1, with the substrate ties under it
WLE_TRACK = (-8450, -8250)                # Metal2
VDD_RAIL_BOTTOM = (-HEIGHT, -HEIGHT + 300)  # Metal1, with the n-well ties under it
NWELL_Y = (-5400, -1525)
NWELL_LATCH = (-HEIGHT - 300, -8550)      # 0.3 um past the bottom edge, for NW.e around the ties
PSD_ROW1 = (-3750, -1525)
PSD_ROW2 = (-5350, -4110)
PSD_TIE = (-7235, -6860)
PSD_ROW3 = (-9510, -8610)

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
LOWER_PAD = -5730                         # lx gate pad
DN_PAD_X = 1870                           # 0.18 um from the dt column's Metal1

# ROW 3: contacts and gates on one x for both strips
# Contacts stand 0.285 um from the 0.15 um gates, so that the diffusion steps 70 nm clear of the gate (Gat.d).
N3 = (-7850, -7550)                       # tn at 0.3 um; the 0.15 um channels take the upper half
P3 = (-9210, -8910)
LATCH_CONTACTS = (1270, 1780, 2660, 3230)   # d, lx, vss or vdd, wleb
LATCH_GATES = (1525, 2065, 2375, 2945)      # tn over tp, kn2 over kp2, kn1 over kp1 (dn), nle over ple
DN_JOG = (-7400, -7270)                   # dn's poly from the NAND's gate over to the keeper's
WLE_PAD = (850, -7985)                    # tn's gate, on a bar left of the NMOS
WLEB_PAD = (1980, -8070)                  # kn2's gate, under the lx contact
WLEB_JOG = (-8360, -8230)                 # wleb's poly from kn2 over to tp, under tn's bar
WLE_PADS_X = (1980, 2800)                 # kp2's and ple's gate pads, above the PMOS
WLE_PADS_Y = -8690
WLE_VIA_Y = sum(WLE_TRACK) // 2
D_JOG = (-9615, -9415)                    # Metal3, d from the rbl track over to the latch's d column
VDD_STRAP_X = 400                         # Metal3, upper vdd rail to the bottom one

# COLUMNS, FROM THE LEFT EDGE; THE RIGHT HALF MIRRORS THEM
EDGE_P = 310                              # NW.c from the side edges
PITCH = 510                               # contact to contact across one gate
GAP = 255                                 # contact centre to gate centre
PAD = 150
DRAIN = EDGE_P + PAD                      # 460, wbl
SOURCE = DRAIN + PITCH                    # 970, vss and vdd of the driver; its gate pad and the vss strap
INVERTER_X = RBL_OFFSET                   # the sleep inverter's gate
DN_GATE = CELL_WIDTH - DRAIN - PITCH - GAP  # 2465, the second NAND's input, run on down to the keeper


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
    for low, high in (VDD_RAIL, VSS_RAIL_LOWER, VDD_RAIL_BOTTOM):
        box(cell, METAL1, 0, low, CELL_WIDTH, high)
    for low, high in (SLP_TRACK, WLE_TRACK):
        box(cell, METAL2, 0, low, CELL_WIDTH, high)

    # n-wells on vdd, each with its ties under a vdd rail
    for low, high in (NWELL_Y, NWELL_LATCH):
        box(cell, NWELL, 0, low, CELL_WIDTH, high)
    for low, high in (PSD_ROW1, PSD_ROW2, PSD_ROW3):
        box(cell, PSD, 0, low, CELL_WIDTH, high)
    for low, high in (VDD_RAIL, VDD_RAIL_BOTTOM):
        y = (low + high) // 2
        box(cell, ACTIV, 300, y - 150, CELL_WIDTH - 300, y + 150)
        for x in range(600, CELL_WIDTH - 400, 480):
            contact(cell, x, y)

    # substrate tie under the lower vss rail, in two pieces either side of dn's poly
    y = sum(VSS_RAIL_LOWER) // 2
    box(cell, ACTIV, 300, y - 150, DN_GATE - 135, y + 150)
    box(cell, ACTIV, DN_GATE + 135, y - 150, CELL_WIDTH - 300, y + 150)
    box(cell, PSD, 0, PSD_TIE[0], CELL_WIDTH, PSD_TIE[1])
    for x in (600, 1080, 1560, 2040, 3000):
        contact(cell, x, y)

    # vss straps from the top rail to the lower one, on Metal3 past the slp line, one each side
    for right in (False, True):
        x = at(SOURCE, right)
        via(cell, VIA1, x, STRAP_VIA)
        box(cell, METAL2, x - 360, STRAP_VIA - 100, x + 360, STRAP_VIA + 100)
        via(cell, VIA2, x, STRAP_VIA)
        y = sum(VSS_RAIL_LOWER) // 2
        box(cell, METAL3, x - 100, y - 145, x + 100, STRAP_VIA + 145)
        via_stack(cell, x, y, METAL3)

    # vdd strap from the upper vdd rail to the bottom one, on Metal3 past the lower vss rail
    upper, lower = sum(VDD_RAIL) // 2, sum(VDD_RAIL_BOTTOM) // 2
    for y in (upper, lower):
        via(cell, VIA1, VDD_STRAP_X, y)
        via(cell, VIA2, VDD_STRAP_X, y)
    box(cell, METAL2, VDD_STRAP_X - 145, upper - 250, VDD_STRAP_X + 145, upper + 250)   # clear of dn's Metal2
    box(cell, METAL2, VDD_STRAP_X - 360, lower - 100, VDD_STRAP_X + 360, lower + 100)   # inside the bottom edge
    box(cell, METAL3, VDD_STRAP_X - 100, lower - 145, VDD_STRAP_X + 100, upper + 145)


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
    """NAND2 of row 2. Left: slpb outside, lx inside, giving dn. Right, mirrored: dn inside, giving dt."""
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
    column(cell, outer, (n_y,), n_y + 130, VSS_RAIL_LOWER[1])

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
    """lx onto the left NAND's inner gate, dn onto the right NAND's inner gate, slpb across both."""
    lx_gate = DRAIN + PITCH + GAP                     # 1225
    dn_gate = CELL_WIDTH - lx_gate                    # 2465
    dn_node = DRAIN + 2 * PITCH                       # 1480, the left NAND's inner drain column

    # lx up from the latch on Metal3
    box(cell, GATPOLY, lx_gate - 65, LOWER_PAD - 65, RBL_OFFSET, LOWER_PAD + 65)
    poly_pad(cell, RBL_OFFSET, LOWER_PAD, metal=(105, 145))
    box(cell, METAL1, RBL_OFFSET - 105, LOWER_PAD - 285, RBL_OFFSET + 105, LOWER_PAD)   # M1.d, away from dn
    via_stack(cell, RBL_OFFSET, LOWER_PAD, METAL3)
    box(cell, METAL3, RBL_OFFSET - 100, sum(P3) // 2 - 145, RBL_OFFSET + 100, LOWER_PAD)

    # dn from its drain column to the right NAND's gate, over the gap
    box(cell, METAL1, dn_node, UPPER_PAD - 80, DN_PAD_X, UPPER_PAD + 80)
    box(cell, GATPOLY, DN_PAD_X - PAD, UPPER_PAD - 65, dn_gate + 65, UPPER_PAD + 65)
    poly_pad(cell, DN_PAD_X, UPPER_PAD, metal=(80, 130))

    # slpb on Metal2 between the outer gates
    left = DRAIN + GAP
    box(cell, METAL2, left - 145, UPPER_PAD - 100, CELL_WIDTH - left + 145, UPPER_PAD + 100)


def latch(cell):
    """Row 3: the transmission gate, the clocked keeper and the latch enable inverter, NMOS above and PMOS below."""
    d_x, lx_x, rail_x, wleb_x = LATCH_CONTACTS
    gate_x, clocked_x, dn_x, enable_x = LATCH_GATES
    n_y, p_y = sum(N3) // 2, sum(P3) // 2

    # NMOS: d | tn | lx | kn2 | kn1 | vss | nle | wleb, 0.15 um but for tn, widened at every contact
    box(cell, ACTIV, d_x - PAD, N3[0], lx_x + PAD, N3[1])
    box(cell, ACTIV, lx_x + PAD, N3[1] - 150, wleb_x + PAD, N3[1])
    for x in (rail_x, wleb_x):
        box(cell, ACTIV, x - PAD, N3[0], x + PAD, N3[1])

    # PMOS: d | tp | lx | kp2 | kp1 | vdd | ple | wleb
    box(cell, ACTIV, d_x - PAD, P3[0], wleb_x + PAD, P3[1])
    for x in LATCH_CONTACTS:
        contact(cell, x, n_y)
        contact(cell, x, p_y)

    # dn: the right NAND's gate runs on past the substrate tie, steps over and serves kn1 and kp1
    box(cell, GATPOLY, DN_GATE - 65, DN_JOG[0], DN_GATE + 65, N2[0] - 180)
    box(cell, GATPOLY, dn_x - 65, DN_JOG[0], DN_GATE + 65, DN_JOG[1])
    box(cell, GATPOLY, dn_x - 65, P3[0] - 180, dn_x + 65, DN_JOG[1])

    # wle: nle and ple share a gate, tn takes a bar to a pad left of the row, kp2 and ple take pads above the PMOS
    box(cell, GATPOLY, enable_x - 65, P3[0] - 180, enable_x + 65, N3[1] + 180)
    box(cell, GATPOLY, gate_x - 65, N3[0] - 200, gate_x + 65, N3[1] + 180)
    box(cell, GATPOLY, WLE_PAD[0], N3[0] - 200, gate_x + 65, N3[0] - 70)
    poly_pad(cell, WLE_PAD[0], WLE_PAD[1], metal=(80, 80))
    box(cell, GATPOLY, clocked_x - 65, P3[0] - 180, clocked_x + 65, WLE_PADS_Y)
    for x in WLE_PADS_X:
        box(cell, GATPOLY, x - PAD, WLE_PADS_Y - PAD, x + PAD, WLE_PADS_Y + PAD)
        contact(cell, x, WLE_PADS_Y)

    # wleb: kn2's gate steps under tn's bar onto tp's, with its pad above the step
    box(cell, GATPOLY, clocked_x - 65, WLEB_JOG[0], clocked_x + 65, N3[1] + 180)
    box(cell, GATPOLY, WLEB_PAD[0] - PAD, WLEB_JOG[0], clocked_x + 65, N3[0] - 70)
    box(cell, GATPOLY, gate_x - 65, WLEB_JOG[0], clocked_x + 65, WLEB_JOG[1])
    box(cell, GATPOLY, gate_x - 65, P3[0] - 180, gate_x + 65, WLEB_JOG[1])
    contact(cell, WLEB_PAD[0], WLEB_PAD[1])

    # d and lx onto Metal3 in both strips. The Metal1 pads reach away from the gate pads' Metal1 between the strips.
    for low, high, via_x in ((d_x - PAD, d_x + PAD, d_x), (lx_x - 130, RBL_OFFSET + 145, RBL_OFFSET)):
        box(cell, METAL1, low, n_y - 105, high, n_y + 200)
        box(cell, METAL1, low, p_y - 200, high, p_y + 105)
        for y in (n_y, p_y):
            via(cell, VIA1, via_x, y)
            via(cell, VIA2, via_x, y)
            box(cell, METAL2, via_x - 145, y - 250, via_x + 145, y + 250)

    # rails
    box(cell, METAL1, rail_x - 130, n_y - 80, rail_x + 130, n_y + 80)
    box(cell, METAL1, rail_x - 80, n_y, rail_x + 80, VSS_RAIL_LOWER[0])
    box(cell, METAL1, rail_x - 130, p_y - 80, rail_x + 130, p_y + 80)
    box(cell, METAL1, rail_x - 80, VDD_RAIL_BOTTOM[1], rail_x + 80, p_y)

    # wleb: both drains, and kn2's pad on a track under the NMOS
    box(cell, METAL1, wleb_x - 80, p_y - 130, wleb_x + 80, n_y + 130)
    box(cell, METAL1, WLEB_PAD[0] - 130, WLEB_PAD[1] - 80, wleb_x + 80, WLEB_PAD[1] + 80)

    # wle: tn's pad down to a track over the PMOS that takes kp2's and ple's pads, with a Via1 to the line
    box(cell, METAL1, WLE_PAD[0] - 80, WLE_VIA_Y, WLE_PAD[0] + 80, WLE_PAD[1] + 130)
    box(cell, METAL1, WLE_PAD[0] - 105, WLE_PADS_Y - 80, WLE_PAD[0] + 105, WLE_VIA_Y + 145)
    box(cell, METAL1, WLE_PAD[0] - 105, WLE_PADS_Y - 80, WLE_PADS_X[1] + 130, WLE_PADS_Y + 80)
    via(cell, VIA1, WLE_PAD[0], WLE_VIA_Y)

    # d from the bottom edge on the rbl track, over to the latch's d column on Metal3
    box(cell, METAL3, RBL_OFFSET - 100, -HEIGHT, RBL_OFFSET + 100, D_JOG[1])
    box(cell, METAL3, d_x - 100, D_JOG[0], RBL_OFFSET + 100, D_JOG[1])
    box(cell, METAL3, d_x - 100, D_JOG[0], d_x + 100, n_y + 145)


def name(cell, layer, text, x, y):
    """Names an inner net for the benches' probes, with no pin."""
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def leaf(library):
    cell = gdstk.Cell("rf_wdrv")
    rails(cell)
    for right in (False, True):
        driver(cell, right)
        nand(cell, right)
    inverter(cell)
    inputs(cell)
    latch(cell)

    # PORTS
    label(cell, METAL3, "wbl", WBL_OFFSET, -100, 100, 100)
    label(cell, METAL3, "wblb", WBLB_OFFSET, -100, 100, 100)
    label(cell, METAL3, "d", RBL_OFFSET, -HEIGHT + 100, 100, 100)
    label(cell, METAL1, "vss", CELL_WIDTH // 2, -75, 100, 75)
    label(cell, METAL1, "vdd", CELL_WIDTH // 2, sum(VDD_RAIL) // 2, 100, 100)
    for x in (100, CELL_WIDTH - 100):
        label(cell, METAL2, "slp", x, sum(SLP_TRACK) // 2, 100, 100)
        label(cell, METAL2, "wle", x, sum(WLE_TRACK) // 2, 100, 100)
    name(cell, METAL1, "wleb", LATCH_CONTACTS[3], WLE_VIA_Y)
    name(cell, METAL3, "lx", RBL_OFFSET, sum(VSS_RAIL_LOWER) // 2)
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
