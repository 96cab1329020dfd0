#!/usr/bin/env python3
"""Draws rf_rdcol, one read column over the array's top edge, as build/layout/rf_rdcol.gds."""

import argparse
from pathlib import Path

import gdstk

from pitch import (ACTIV, BOUNDARY, CELL_WIDTH, CONT, COLUMN_METAL1_SPACE, COLUMN_METAL2_KEEPOFF, GATPOLY, METAL1,
                   METAL2, METAL3, NWELL, PSD, RBL_OFFSET, SENSE_CLEARANCE, VIA1, VIA2, VSS_RAIL, box, contact,
                   label, via)

# HEIGHTS ABOVE THE LEAF'S BOTTOM EDGE, WHICH THE SLOT CELLS MEET
# Three device rows: the sense row (A), the latch (B, mirrored) and the output and le inverters (C).
HEIGHT = 12300
VDD_RAIL_A = (4600, 4900)                 # Metal1, shared by rows A and B
VSS_RAIL_B = (8200, 8500)                 # Metal1, shared by rows B and C
VDD_RAIL_C = (HEIGHT - 300, HEIGHT)       # Metal1, top edge
SLP_TRACK = (450, 650)                    # Metal2
PRE_B_TRACK = (4020, 4220)                # Metal2
LE_TRACK = (8800, 9000)                   # Metal2
NWELL_A = (2550, 6950)                    # rows A and B, across the whole width
NWELL_C = (10200, HEIGHT + 300)

# METAL3 COLUMNS, AS X OF THEIR CENTRES
VSS_STRAP_X = 300                         # bottom vss rail to the middle one
SN_X = 750
LX_X = 1260                               # row B up to the output gate in row C
VDD_STRAP_X = 1800                        # middle vdd rail to the top one
LEB_X = 2700
DOUT_X = 470

# ROW A
N_BOTTOM = 1000                           # lower edge of row A's NMOS; the sense NMOS keeps SENSE_CLEARANCE
P_TOP = 3900                              # upper edge of row A's PMOS
PAD = 150                                 # half a contact pad (contact 160 and 70 around)

# ROW B: contacts (sn, lx, lz, vdd or vss, ly) and gates between them, on one x for both strips
B_CONTACTS = (750, 1260, 1830, 2400, 3190)
B_GATES = (1005, 1545, 2115, 2685)
B_P_BOTTOM = 5380
B_N_TOP = 7700
B_TRACKS = ((5860, 6020), (6200, 6410), (6590, 6800), (6980, 7190))   # Metal1 between the strips
B_LEB_X = 400                             # Metal1 joining the two leb tracks
B_LE_JOG = (6390, 6520)                   # le's poly from tpb over to tni, between the leb pads
B_LE_X = 2240                             # le comes down on Metal2 from its track

# ROW C: output inverter at the left, le inverter at the right
O_CONTACTS = (DOUT_X, 980)                # dout, vss or vdd
O_GATE = 725
O_N = (9300, 9800)
O_P = (10520, 11520)
O_LX_Y = 10160                            # lx's poly pad, between the strips
C_GATE = 2305
C_CONTACTS = (1900, 2710)                 # vss or vdd, leb
C_N = (9300, 9600)                        # contact pads; the channel is the lower 0.15 um
C_P = (10520, 10820)
C_LEB_Y = 9750                            # leb's vias to Metal3


def centre(track):
    return (track[0] + track[1]) // 2


def diffusion(cell, x0, x1, edge, width, up):
    """Activ from x0 to x1, width from the shared edge, up (NMOS) or down (PMOS)."""
    if up:
        box(cell, ACTIV, x0, edge, x1, edge + width)
    else:
        box(cell, ACTIV, x0, edge - width, x1, edge)


def sd(cell, x, edge, up):
    """Source or drain contact on a 0.3 um pad, 0.15 um from the shared edge, with its Metal1."""
    y = edge + PAD if up else edge - PAD
    diffusion(cell, x - PAD, x + PAD, edge, 2 * PAD, up)
    contact(cell, x, y)
    box(cell, METAL1, x - PAD, y - PAD, x + PAD, y + PAD)
    return y


def gate(cell, x, length, edge, width, up, y_from, y_to):
    """Gate poly over the channel, run on from y_from to y_to for its pad."""
    lo, hi = (edge, edge + width) if up else (edge - width, edge)
    box(cell, GATPOLY, x - length // 2, min(lo - 180, y_from), x + length // 2, max(hi + 180, y_to))


def poly_contact(cell, x, y):
    """Contact on a 0.3 um poly pad; the Metal1 around it is drawn by the route."""
    box(cell, GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    contact(cell, x, y)


def stack(cell, x, y, top):
    """Via1 and, for top = METAL3, Via2 at (x, y), on a Metal2 pad of the least area."""
    via(cell, VIA1, x, y)
    box(cell, METAL2, x - PAD, y - 240, x + PAD, y + 240)
    if top == METAL3:
        via(cell, VIA2, x, y)


def rails(cell):
    box(cell, METAL1, 0, VSS_RAIL[0], CELL_WIDTH, VSS_RAIL[1])
    for low, high in (VDD_RAIL_A, VSS_RAIL_B, VDD_RAIL_C):
        box(cell, METAL1, 0, low, CELL_WIDTH, high)
    for low, high in (SLP_TRACK, PRE_B_TRACK, LE_TRACK):
        box(cell, METAL2, 0, low, CELL_WIDTH, high)

    # n-wells on vdd, each with its n-tie under a vdd rail
    for low, high in (NWELL_A, NWELL_C):
        box(cell, NWELL, 0, low, CELL_WIDTH, high)
    for low, high in (VDD_RAIL_A, VDD_RAIL_C):
        y = (low + high) // 2
        box(cell, ACTIV, 300, y - 150, CELL_WIDTH - 300, y + 150)
        for x in range(600, CELL_WIDTH - 400, 480):
            contact(cell, x, y)

    # substrate tie under the middle vss rail
    y = sum(VSS_RAIL_B) // 2
    box(cell, ACTIV, 300, y - 150, CELL_WIDTH - 300, y + 150)
    box(cell, PSD, 0, y - 330, CELL_WIDTH, y + 330)        # joins the next leaf's (pSD.b)
    for x in range(600, CELL_WIDTH - 400, 480):
        contact(cell, x, y)

    # straps: bottom vss rail to the middle one, middle vdd rail to the top one
    stack(cell, VSS_STRAP_X, N_BOTTOM + PAD, METAL3)
    stack(cell, VSS_STRAP_X, centre(VSS_RAIL_B), METAL3)
    box(cell, METAL3, VSS_STRAP_X - 100, N_BOTTOM, VSS_STRAP_X + 100, VSS_RAIL_B[1])
    stack(cell, VDD_STRAP_X, centre(VDD_RAIL_A), METAL3)
    box(cell, METAL3, VDD_STRAP_X - 100, VDD_RAIL_A[0], VDD_STRAP_X + 100, HEIGHT - 50)

    # The top via's pads lie along x and stop 50 nm short of the top edge, where Metal3 is dout only.
    y = centre(VDD_RAIL_C)
    via(cell, VIA1, VDD_STRAP_X, y)
    via(cell, VIA2, VDD_STRAP_X, y)
    box(cell, METAL2, VDD_STRAP_X - 360, y - 100, VDD_STRAP_X + 360, y + 100)
    box(cell, METAL3, VDD_STRAP_X - 145, y - 100, VDD_STRAP_X + 145, y + 100)


def sense_row(cell):
    # NMOS: clamp (slp) | dummy, sense NMOS, dummy | output NMOS (lx)
    sense_x = RBL_OFFSET
    for x in (300, 810):
        sd(cell, x, N_BOTTOM, True)
    diffusion(cell, 300 - PAD, 810 + PAD, N_BOTTOM, 300, True)
    gate(cell, 555, 130, N_BOTTOM, 300, True, 400, 1480)
    box(cell, GATPOLY, 490, 400, 960, 700)
    poly_contact(cell, 810, 550)
    box(cell, METAL1, 660, 400, 960, 700)
    via(cell, VIA1, 810, 550)

    for x in (sense_x - 285, sense_x + 285):
        sd(cell, x, N_BOTTOM, True)
    diffusion(cell, sense_x - 285, sense_x + 285, N_BOTTOM, 150, True)
    gate(cell, sense_x, 130, N_BOTTOM, 150, True, N_BOTTOM, 1900)
    for x in (sense_x - 570, sense_x + 570):
        box(cell, GATPOLY, x - 65, 720, x + 65, 1520)

    # vss of the clamp and the sense NMOS, stubs off the shared rail
    box(cell, METAL1, 220, VSS_RAIL[0], 380, N_BOTTOM + 280)
    box(cell, METAL1, sense_x - 365, VSS_RAIL[0], sense_x - 205, N_BOTTOM + 280)

    # PMOS chain: sn | sp (rbl) | vdd | keeper (sn, l = 0.5) | rbl | pre (pre_b) | vdd
    # Each width runs 0.23 um past its gate (Act.c) and steps 70 nm clear of the next gate (Gat.d).
    diffusion(cell, 600, 1410, P_TOP, 1000, False)
    diffusion(cell, 1260, 2200, P_TOP, 150, False)
    diffusion(cell, 2050, 2860, P_TOP, 600, False)
    for x, y in ((750, 3350), (750, 3750), (1260, 3750), (2200, 3450), (2710, 3750)):
        contact(cell, x, y)
    box(cell, GATPOLY, 940, 1885, 1070, P_TOP + 180)        # sp, down to the rbl bar
    box(cell, GATPOLY, 1480, 3260, 1980, P_TOP + 180)       # keeper, with its pad below the channel
    contact(cell, 1730, 3410)
    gate(cell, 2455, 130, P_TOP, 600, False, P_TOP, P_TOP)
    poly_contact(cell, 2320, 4120)                          # pre_b
    box(cell, PSD, 420, P_TOP - 1300, 3040, P_TOP + 300)

    # vdd
    box(cell, METAL1, 1130, 3670, 1390, 3830)
    box(cell, METAL1, 1180, 3670, 1340, VDD_RAIL_A[1])
    box(cell, METAL1, 2630, 3620, 2790, VDD_RAIL_A[1])

    # rbl: Metal3 from the array's track onto the sense gate, poly on to sp, Metal2 to the clamp and the keeper
    box(cell, METAL3, sense_x - 100, 0, sense_x + 100, 2100)
    poly_contact(cell, sense_x, 1950)
    box(cell, GATPOLY, 940, 1885, sense_x, 2015)
    box(cell, METAL1, 1720, 1770, 1970, 2130)
    via(cell, VIA1, sense_x, 1950)
    via(cell, VIA2, sense_x, 1950)
    via(cell, VIA1, 810, 1150)
    box(cell, METAL2, 710, 1000, 910, 2050)
    box(cell, METAL2, 710, 1850, 1995, 2050)
    box(cell, METAL2, 1745, 1850, 1945, 3550)
    box(cell, METAL2, 1745, 3350, 2345, 3550)
    box(cell, METAL1, 2070, 3270, 2330, 3630)
    via(cell, VIA1, 2200, 3450)

    # sn: sense drain, keeper gate and sp drains, then Metal3 up to the latch
    box(cell, METAL1, 2150, 1000, 2310, 3060)
    box(cell, METAL1, 1650, 2900, 2310, 3060)
    box(cell, METAL1, 1650, 2900, 1810, 3490)
    box(cell, METAL1, 645, 3280, 1860, 3490)
    box(cell, METAL1, 645, 3220, 855, 3880)
    stack(cell, SN_X, 3550, METAL3)

    # pre_b
    box(cell, METAL1, 2190, 3975, 2450, 4335)
    via(cell, VIA1, 2320, 4120)


def latch_row(cell):
    c_sn, c_lx, c_lz, c_rail, c_ly = B_CONTACTS
    g_in, g_back, g_ly, g_lx = B_GATES
    t_ly, t_le, t_lx, t_leb = B_TRACKS       # t_ly also takes leb's upper pad

    # PMOS, 0.3 um but for tpb (0.15 um)
    box(cell, ACTIV, 600, B_P_BOTTOM, c_lx + PAD, B_P_BOTTOM + 300)
    box(cell, ACTIV, c_lx + PAD, B_P_BOTTOM, c_lz - PAD, B_P_BOTTOM + 150)
    box(cell, ACTIV, c_lz - PAD, B_P_BOTTOM, c_ly + PAD, B_P_BOTTOM + 300)
    box(cell, PSD, 420, B_P_BOTTOM - 300, c_ly + PAD + 180, B_P_BOTTOM + 600)

    # NMOS, 0.15 um but for tni (0.3 um), widened at every contact
    box(cell, ACTIV, 600, B_N_TOP - 300, c_lx + PAD, B_N_TOP)
    box(cell, ACTIV, c_lx + PAD, B_N_TOP - 150, c_ly + PAD, B_N_TOP)
    for x in (c_lz, c_rail, c_ly):
        box(cell, ACTIV, x - PAD, B_N_TOP - 300, x + PAD, B_N_TOP)

    for x in B_CONTACTS:
        for y in (B_P_BOTTOM + PAD, B_N_TOP - PAD):
            contact(cell, x, y)
            box(cell, METAL1, x - PAD, y - PAD, x + PAD, y + PAD)

    # sn, lx and lz join their two strips on Metal2; ly on Metal1
    for x in (c_sn, c_lx, c_lz):
        for y in (B_P_BOTTOM + PAD, B_N_TOP - PAD):
            via(cell, VIA1, x, y)
        box(cell, METAL2, x - 100, B_P_BOTTOM, x + 100, B_N_TOP)
    via(cell, VIA2, c_sn, B_P_BOTTOM + PAD)
    via(cell, VIA2, c_lx, B_N_TOP - PAD)
    box(cell, METAL1, c_ly - 80, B_P_BOTTOM, c_ly + 80, B_N_TOP)

    # rails
    box(cell, METAL1, c_rail - 80, VDD_RAIL_A[1], c_rail + 80, B_P_BOTTOM + PAD)
    box(cell, METAL1, c_rail - 80, B_N_TOP - PAD, c_rail + 80, VSS_RAIL_B[0])

    # gates: ly and lx run through both strips
    p_low, n_high = B_P_BOTTOM - 180, B_N_TOP + 180
    for x in (g_ly, g_lx):
        box(cell, GATPOLY, x - 65, p_low, x + 65, n_high)
    # leb: tpi below, tnb above, each to its own pad
    box(cell, GATPOLY, g_in - 65, p_low, g_in + 65, centre(t_ly))
    poly_contact(cell, g_in, centre(t_ly))
    box(cell, GATPOLY, g_back - 65, centre(t_leb), g_back + 65, n_high)
    poly_contact(cell, g_back, centre(t_leb))
    # le: tpb below and tni above, one poly with a jog between the leb pads
    box(cell, GATPOLY, g_back - 65, p_low, g_back + 65, centre(t_le))
    poly_contact(cell, g_back, centre(t_le))
    box(cell, GATPOLY, g_in - 65, B_LE_JOG[0], g_back + 65, B_LE_JOG[1])
    box(cell, GATPOLY, g_in - 65, B_LE_JOG[0], g_in + 65, n_high)
    poly_contact(cell, g_ly, centre(t_ly))
    poly_contact(cell, g_lx, centre(t_lx))

    # Metal1 tracks between the strips
    box(cell, METAL1, B_LEB_X - 80, t_ly[0], g_in + 130, t_ly[1])           # leb, tpi's pad
    box(cell, METAL1, B_LEB_X - 80, t_ly[0], B_LEB_X + 80, t_leb[1])
    box(cell, METAL1, B_LEB_X - 80, t_leb[0], LEB_X + 145, t_leb[1])        # leb, tnb's pad, up to row C
    box(cell, METAL1, g_ly - 130, t_ly[0], c_ly + 80, t_ly[1])              # ly
    box(cell, METAL1, g_back - 130, t_le[0], B_LE_X + 145, t_le[1])         # le, down from its track
    box(cell, METAL1, c_lx - 145, t_lx[0], g_lx + 130, t_lx[1])             # lx
    via(cell, VIA1, c_lx, centre(t_lx))

    # le comes down on Metal2, leb goes up on Metal3
    via(cell, VIA1, B_LE_X, centre(t_le))
    box(cell, METAL2, B_LE_X - 100, centre(t_le) - 145, B_LE_X + 100, LE_TRACK[0])
    stack(cell, LEB_X, centre(t_leb), METAL3)


def output_inverter(cell):
    dout_x, rail_x = O_CONTACTS
    for low, high in (O_N, O_P):
        box(cell, ACTIV, dout_x - PAD, low, rail_x + PAD, high)
    n_y, p_y = O_N[0] + PAD, O_P[1] - PAD
    for x in O_CONTACTS:
        for y in (n_y, p_y):
            contact(cell, x, y)
            box(cell, METAL1, x - PAD, y - PAD, x + PAD, y + PAD)
    box(cell, GATPOLY, O_GATE - 65, O_N[0] - 180, O_GATE + 65, O_P[1] + 180)

    # lx, up from row B on Metal3 to a pad right of the gate
    box(cell, GATPOLY, O_GATE - 65, O_LX_Y - PAD, LX_X + PAD, O_LX_Y + PAD)
    poly_contact(cell, LX_X, O_LX_Y)
    box(cell, METAL1, LX_X - 130, O_LX_Y - 180, LX_X + 130, O_LX_Y + 180)
    stack(cell, LX_X, O_LX_Y, METAL3)
    box(cell, METAL3, LX_X - 100, B_N_TOP - PAD - 150, LX_X + 100, O_LX_Y + 150)

    # rails
    box(cell, METAL1, rail_x - 80, VSS_RAIL_B[1], rail_x + 80, n_y)
    box(cell, METAL1, rail_x - 80, p_y, rail_x + 80, VDD_RAIL_C[0])

    # dout, up to the top edge on Metal3
    box(cell, METAL1, dout_x - 80, n_y, dout_x + 80, p_y)
    stack(cell, dout_x, p_y, METAL3)
    box(cell, METAL3, dout_x - 100, p_y - 150, dout_x + 100, HEIGHT)


def enable_row(cell):
    vss_x, leb_x = C_CONTACTS
    n_y, p_y = centre(C_N), centre(C_P)
    for x in C_CONTACTS:
        box(cell, ACTIV, x - PAD, C_N[0], x + PAD, C_N[1])
    box(cell, ACTIV, vss_x + PAD, C_N[0], leb_x - PAD, C_N[0] + 150)
    box(cell, ACTIV, vss_x - PAD, C_P[0], leb_x + PAD, C_P[1])
    box(cell, PSD, O_CONTACTS[0] - PAD - 180, O_P[0] - 300, leb_x + PAD + 180, O_P[1] + 300)
    for x in C_CONTACTS:
        contact(cell, x, n_y)
        contact(cell, x, p_y)
    box(cell, GATPOLY, C_GATE - 65, 8750, C_GATE + 65, C_P[1] + 180)

    # le, from its track
    poly_contact(cell, C_GATE, centre(LE_TRACK))
    box(cell, METAL1, C_GATE - 130, 8720, C_GATE + 130, 9080)
    via(cell, VIA1, C_GATE, centre(LE_TRACK))

    # rails
    box(cell, METAL1, vss_x - 80, VSS_RAIL_B[1], vss_x + 80, n_y + 130)
    box(cell, METAL1, vss_x - 80, p_y - 130, vss_x + 80, VDD_RAIL_C[0])

    # leb, down to row B on Metal3
    box(cell, METAL1, leb_x - 80, n_y - 130, leb_x + 80, p_y + 130)
    box(cell, METAL1, LEB_X - 105, C_LEB_Y - 145, LEB_X + 105, C_LEB_Y + 145)
    stack(cell, LEB_X, C_LEB_Y, METAL3)
    box(cell, METAL3, LEB_X - 100, centre(B_TRACKS[3]) - 150, LEB_X + 100, C_LEB_Y + 150)


def leaf(library):
    cell = gdstk.Cell("rf_rdcol")
    rails(cell)
    sense_row(cell)
    latch_row(cell)
    output_inverter(cell)
    enable_row(cell)

    # sn, from row A up to the latch
    box(cell, METAL3, SN_X - 100, 3400, SN_X + 100, B_P_BOTTOM + 300)

    # PORTS
    label(cell, METAL3, "rbl", RBL_OFFSET, 100, 100, 100)
    label(cell, METAL3, "dout", DOUT_X, HEIGHT - 100, 100, 100)
    label(cell, METAL1, "vss", CELL_WIDTH // 2, 0, 100, 100)
    label(cell, METAL1, "vdd", CELL_WIDTH // 2, centre(VDD_RAIL_C), 100, 100)
    for name, track in (("slp", SLP_TRACK), ("pre_b", PRE_B_TRACK), ("le", LE_TRACK)):
        label(cell, METAL2, name, 100, sum(track) // 2, 100, 100)
    box(cell, BOUNDARY, 0, 0, CELL_WIDTH, HEIGHT)
    assert SLP_TRACK[0] >= COLUMN_METAL2_KEEPOFF
    assert N_BOTTOM >= SENSE_CLEARANCE and RBL_OFFSET - 435 >= SENSE_CLEARANCE
    assert 400 - VSS_RAIL[1] >= COLUMN_METAL1_SPACE          # the slp pad, the lowest Metal1 but the stubs
    library.add(cell)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("build/layout/rf_rdcol.gds"))
    args = parser.parse_args()
    library = gdstk.Library("rf16x16", unit=1e-6, precision=1e-9)
    leaf(library)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print(f"rf_rdcol: {CELL_WIDTH / 1000:.2f} x {HEIGHT / 1000:.2f} um")


if __name__ == "__main__":
    main()
