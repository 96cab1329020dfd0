#!/usr/bin/env python3
"""Draws rf_rowdec, the row decoder beside the array, as build/layout/rf_rowdec.gds."""

import argparse
from pathlib import Path

import gdstk

from pitch import (ACTIV, ARRAY_HEIGHT, BOUNDARY, CELL_HEIGHT, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD,
                   ROWS, SIDE_BAND, SIDE_METAL3_KEEPOFF, VIA1, VIA2, box, contact, label, via)

# The leaf's origin is the array's lower left corner: the leaf lies at x < 0, its rows at the array's rows and
# its predecoders below y = 0. The write decoder is the same leaf mirrored in x.
# Transistors lie on their side: gates run along x across an NMOS strip near the array and a PMOS strip in one
# n-well that runs the whole height, and each stage stacks its gates along y.

# COLUMNS, AS X IN NM
VSS_RAIL = (-2100, -SIDE_BAND)            # Metal1, whole height, with the substrate ties under it
PAD_X = -2480                             # gate pads of the NAND inputs
N_EDGE = -2700                            # NMOS strip, its edge towards the array
LINK = (-4180, -4020)                     # Metal1 joining the NAND outputs across the well edge
NWELL_X = (-7000, -4250)
P_EDGE = -4600                            # PMOS strip, its edge towards the array
PSD_X = (-6100, -4300)
SPINE_X = -6120                           # poly joining the two driver gates, with the driver's input pad
VDD_RAIL = (-6760, -6460)                 # Metal1, whole height, with the n-well ties under it
OUT_VIA_X = -3200                         # Via1 of every stage's output
TRACK_X0, TRACK_PITCH = -2900, 410        # Metal3 lines along y, 0.2 um wide
VDD_LINE = (-8430, -8130)                 # Metal3 pins
VSS_LINE = (-8940, -8640)
LEFT_EDGE = -9000

# HEIGHTS
BAR = (870, 2540)                         # wordline bar, above a row's lower edge
BAR_X = (-SIDE_METAL3_KEEPOFF - 400, -SIDE_METAL3_KEEPOFF)
VSS_STRAP_Y = 0                           # Metal2 to the pins, in every row
VDD_STRAP_Y = 2900
TIE_Y = 1705
BOTTOM_MARGIN = 400
COMPLEMENT_PITCH = 1350
NAND2_STAGE = 2800
NAND3_STAGE = 3300

# TRACKS
# pl0..pl3 take the tracks of a2, a3, a2b and a3b, which end below the low predecoder.
TRACK = {"pl0": 0, "pl1": 1, "pl2": 2, "pl3": 3, "ph0": 4, "ph1": 5, "ph2": 6, "ph3": 7,
         "a2": 0, "a3": 1, "a2b": 2, "a3b": 3, "a0": 8, "a1": 9, "a0b": 10, "a1b": 11, "en": 12}
GAP = 255                                 # contact centre to gate centre
PAD_GAP = 165                             # more below a source contact whose Metal1 passes the gate pads

# ROW TRACKS
# In the rows the predecoder lines spread over the whole width up to the vdd line, to cut their coupling to
# each other. The pitch leaves ph3 as far from the vdd line as from ph2. pl0 and pl1 lie on their row tracks
# from their outputs. The others move over on a staircase of Metal3 jogs above the end of a0, the leftmost
# line lowest, so that no jog crosses a line.
ROW_TRACK_X0, ROW_TRACK_PITCH = -2430, 725
ROW_TRACK = ("pl0", "pl1", "pl2", "pl3", "ph0", "ph1", "ph2", "ph3")
JOG_Y = {"ph3": -1310, "ph2": -900, "ph1": -490, "ph0": -80, "pl3": 330, "pl2": 740}


def track_x(name, y=None):
    """The line's x at height y; a predecoder line is on its row track above its jog."""
    if name in ROW_TRACK and (name not in JOG_Y or y is not None and y > JOG_Y[name]):
        return ROW_TRACK_X0 - ROW_TRACK_PITCH * ROW_TRACK.index(name)
    return TRACK_X0 - TRACK_PITCH * TRACK[name]


def contacts(cell, x0, x1, y):
    """A row of contacts across diffusion from x0 to x1: one, or one at each end."""
    if x1 - x0 >= 640:
        for x in (x0 + 150, x1 - 150):
            contact(cell, x, y)
        return x0 + 150, x1 - 150
    contact(cell, (x0 + x1) // 2, y)
    return (x0 + x1) // 2, (x0 + x1) // 2


def stripe(cell, x0, x1, y):
    box(cell, METAL1, min(x0, x1), y - 80, max(x0, x1), y + 80)


def pad(cell, x, y):
    """Gate pad with its contact and Metal1."""
    box(cell, GATPOLY, x - 150, y - 150, x + 150, y + 150)
    contact(cell, x, y)
    box(cell, METAL1, x - 150, y - 150, x + 150, y + 150)


def via1_pad(cell, x, y):
    box(cell, METAL1, x - 105, y - 145, x + 105, y + 145)
    via(cell, VIA1, x, y)


def to_track(cell, x, y, name):
    """Metal2 from a Via1 at x to the track's Via2, at height y."""
    xt = track_x(name, y)
    x0, x1 = min(x, xt) - 145, max(x, xt) + 145
    box(cell, METAL2, min(x0, x1 - 760), y - 100, x1, y + 100)     # 0.152 um2, past the least area
    via(cell, VIA2, xt, y)


def ties(cell, y):
    """A substrate tie under the vss rail and an n-well tie under the vdd rail."""
    for x0, x1 in ((-2130, -1830), VDD_RAIL):
        box(cell, ACTIV, x0, y - 320, x1, y + 320)
        for dy in (-170, 170):
            contact(cell, (x0 + x1) // 2, y + dy)
    box(cell, PSD, -2220, y - 350, -SIDE_BAND, y + 350)


def stage(cell, y0, inputs, output, nand_n, nand_p, driver_n, driver_p):
    """A NAND of the inputs (the first nearest the output) and an inverter whose PMOS has two fingers.

    NMOS, from the bottom: output, the series stack, vss shared with the inverter, the inverter's output.
    PMOS: vdd and the NAND's output in turn, so that the last gate ends on vdd, which the inverter shares.
    """
    k = len(inputs)
    y = y0 + 260
    cy, gates = [y], []
    for i in range(k):
        y += GAP
        gates.append(y)
        y += GAP + (PAD_GAP if i == k - 1 else 0)
        cy.append(y)
    y += GAP
    first = y
    y += GAP
    cy.append(y)
    y += GAP + 30                         # the second gate clears the end of the NMOS
    second = y
    y += GAP
    cy.append(y)
    bottom, top, n_top = y0 + 110, y + 150, cy[k + 1] + 150

    # DIFFUSION
    # A wider driver widens 100 below the shared contact, to keep 0.23 um of diffusion past its gate.
    jog = cy[k] - 100
    box(cell, ACTIV, N_EDGE - nand_n, bottom, N_EDGE, jog)
    box(cell, ACTIV, N_EDGE - driver_n, jog, N_EDGE, n_top)
    box(cell, ACTIV, P_EDGE - nand_p, bottom, P_EDGE, jog)
    box(cell, ACTIV, P_EDGE - driver_p, jog, P_EDGE, top)

    # GATES
    for x_input in gates:
        box(cell, GATPOLY, P_EDGE - nand_p - 180, x_input - 65, PAD_X, x_input + 65)
        pad(cell, PAD_X, x_input)
    box(cell, GATPOLY, SPINE_X - 65, first - 65, N_EDGE + 180, first + 65)
    box(cell, GATPOLY, SPINE_X - 65, second - 65, P_EDGE + 180, second + 65)
    outs = [j for j in range(k) if (k - j) % 2 == 1]
    box(cell, GATPOLY, SPINE_X - 65, cy[outs[0]], SPINE_X + 65, second + 65)
    pad(cell, SPINE_X, cy[outs[0]])

    # NMOS CONTACTS
    # one contact on the output, away from the first gate pad
    left = N_EDGE - nand_n + 150
    contact(cell, left, cy[0])
    stripe(cell, LINK[0], left + 130, cy[0])
    left, _ = contacts(cell, N_EDGE - min(nand_n, driver_n), N_EDGE, cy[k])
    stripe(cell, left - 130, VSS_RAIL[0], cy[k])
    _, n_right = contacts(cell, N_EDGE - driver_n, N_EDGE, cy[k + 1])

    # PMOS CONTACTS
    for j in range(k + 1):
        width = nand_p if j < k else min(nand_p, driver_p)
        left, right = contacts(cell, P_EDGE - width, P_EDGE, cy[j])
        if j in outs:
            stripe(cell, SPINE_X if j == outs[0] else left - 130, LINK[1], cy[j])
        else:
            stripe(cell, VDD_RAIL[1], right + 130, cy[j])
    left, _ = contacts(cell, P_EDGE - driver_p, P_EDGE, cy[k + 1])
    stripe(cell, left - 130, n_right + 130, cy[k + 1])
    _, right = contacts(cell, P_EDGE - driver_p, P_EDGE, cy[k + 2])
    stripe(cell, VDD_RAIL[1], right + 130, cy[k + 2])
    box(cell, METAL1, LINK[0], cy[0] - 80, LINK[1], cy[outs[-1]] + 80)

    # INPUTS AND OUTPUT
    for name, y_input in zip(inputs, gates):
        via(cell, VIA1, PAD_X, y_input)
        to_track(cell, PAD_X, y_input, name)
    via1_pad(cell, OUT_VIA_X, cy[k + 1])
    if output is not None:
        to_track(cell, OUT_VIA_X, cy[k + 1], output)
    ties(cell, y0 + TIE_Y)
    return gates, cy[k + 1]


def complement(cell, y0, source, inverse):
    """Address complement inverter, 0.8/0.4, input pad beside the NMOS, output through Via1 at the well edge."""
    source_y = y0 + 260
    gate = source_y + GAP + PAD_GAP
    out = gate + GAP + 100                # its Metal1 clears the gate pad's corner
    box(cell, ACTIV, N_EDGE - 400, y0 + 110, N_EDGE, out + 150)
    box(cell, ACTIV, P_EDGE - 800, y0 + 110, P_EDGE, out + 150)
    box(cell, GATPOLY, P_EDGE - 800 - 180, gate - 65, PAD_X, gate + 65)
    pad(cell, PAD_X, gate)
    left, _ = contacts(cell, N_EDGE - 400, N_EDGE, source_y)
    stripe(cell, left - 130, VSS_RAIL[0], source_y)
    _, right = contacts(cell, P_EDGE - 800, P_EDGE, source_y)
    stripe(cell, VDD_RAIL[1], right + 130, source_y)
    _, n_right = contacts(cell, N_EDGE - 400, N_EDGE, out)
    left, _ = contacts(cell, P_EDGE - 800, P_EDGE, out)
    stripe(cell, left - 130, n_right + 130, out)
    via_y = gate + 410                    # its Metal2 clears the input's
    box(cell, METAL1, LINK[0], out - 80, LINK[1], via_y)
    via1_pad(cell, (LINK[0] + LINK[1]) // 2, via_y)
    via(cell, VIA1, PAD_X, gate)
    to_track(cell, PAD_X, gate, source)
    to_track(cell, (LINK[0] + LINK[1]) // 2, via_y, inverse)
    return gate, via_y


def rowdec(library):
    cell = gdstk.Cell("rf_rowdec")
    lines = {}                            # track: [lowest y, highest y] of its vias

    def use(name, y):
        low, high = lines.get(name, (y, y))
        lines[name] = (min(low, y), max(high, y))

    # PREDECODERS, FROM THE BOTTOM EDGE
    bottom = -(BOTTOM_MARGIN + 4 * COMPLEMENT_PITCH + 4 * NAND2_STAGE + 4 * NAND3_STAGE)
    y = bottom + BOTTOM_MARGIN
    for name in ("a0", "a1", "a2", "a3", "en"):
        use(name, bottom)
    for source in ("a2", "a3", "a0", "a1"):
        gate, out_y = complement(cell, y, source, source + "b")
        use(source, gate)
        use(source + "b", out_y)
        y += COMPLEMENT_PITCH
    for index in range(4):
        high = ("a3" if index & 2 else "a3b", "a2" if index & 1 else "a2b")
        gates, out_y = stage(cell, y, high, f"ph{index}", 800, 800, 1000, 1000)
        for name, gate in zip(high, gates):
            use(name, gate)
        use(f"ph{index}", out_y)
        y += NAND2_STAGE
    for index in range(4):
        low = ("en", "a1" if index & 2 else "a1b", "a0" if index & 1 else "a0b")
        gates, out_y = stage(cell, y, low, f"pl{index}", 1000, 800, 1000, 1000)
        for name, gate in zip(low, gates):
            use(name, gate)
        use(f"pl{index}", out_y)
        y += NAND3_STAGE

    # ROWS
    for row in range(ROWS):
        y0 = row * CELL_HEIGHT
        inputs = (f"pl{row % 4}", f"ph{row // 4}")
        gates, out_y = stage(cell, y0, inputs, None, 1000, 1000, 1200, 1200)
        box(cell, METAL2, OUT_VIA_X - 145, out_y - 100, -1950 + 145, out_y + 100)
        via(cell, VIA2, -1950, out_y)
        box(cell, METAL3, -1950 - 145, out_y - 100, BAR_X[0], out_y + 100)
        box(cell, METAL3, BAR_X[0], y0 + BAR[0], BAR_X[1], y0 + BAR[1])
        label(cell, METAL3, f"wl{row}", sum(BAR_X) // 2, y0 + sum(BAR) // 2, 200, (BAR[1] - BAR[0]) // 2)

        # supply straps to the pin lines
        via(cell, VIA1, -1950, y0 + VSS_STRAP_Y)
        box(cell, METAL2, sum(VSS_LINE) // 2 - 145, y0 + VSS_STRAP_Y - 100, -1950 + 145, y0 + VSS_STRAP_Y + 100)
        via(cell, VIA2, sum(VSS_LINE) // 2, y0 + VSS_STRAP_Y)
        via(cell, VIA1, sum(VDD_RAIL) // 2, y0 + VDD_STRAP_Y)
        box(cell, METAL2, sum(VDD_LINE) // 2 - 145, y0 + VDD_STRAP_Y - 100, sum(VDD_RAIL) // 2 + 145,
            y0 + VDD_STRAP_Y + 100)
        via(cell, VIA2, sum(VDD_LINE) // 2, y0 + VDD_STRAP_Y)
        for name, gate in zip(inputs, gates):
            use(name, gate)

    # LINES ALONG Y
    # Every line ends just past its last via.
    for name, (low, high) in lines.items():
        x = track_x(name, low)
        start = low - 145 if low > bottom else bottom
        if name in JOG_Y:
            jog, x_row = JOG_Y[name], track_x(name, high)
            box(cell, METAL3, x - 100, start, x + 100, jog + 100)
            box(cell, METAL3, min(x, x_row) - 100, jog - 100, max(x, x_row) + 100, jog + 100)
            x, start = x_row, jog - 100
        box(cell, METAL3, x - 100, start, x + 100, high + 145)
    top = ARRAY_HEIGHT
    box(cell, METAL1, VSS_RAIL[0], bottom, VSS_RAIL[1], top)
    box(cell, METAL1, VDD_RAIL[0], bottom, VDD_RAIL[1], top)
    box(cell, METAL3, VSS_LINE[0], bottom, VSS_LINE[1], top)
    box(cell, METAL3, VDD_LINE[0], bottom, VDD_LINE[1], top)
    box(cell, NWELL, NWELL_X[0], bottom + 50, NWELL_X[1], top - 100)
    box(cell, PSD, PSD_X[0], bottom, PSD_X[1], top)

    # PINS
    for name in ("a0", "a1", "a2", "a3", "en"):
        label(cell, METAL3, name, track_x(name), bottom + 100, 100, 100)
    label(cell, METAL3, "vdd", sum(VDD_LINE) // 2, bottom + 100, 150, 100)
    label(cell, METAL3, "vss", sum(VSS_LINE) // 2, bottom + 100, 150, 100)
    box(cell, BOUNDARY, LEFT_EDGE, bottom, 0, top)
    library.add(cell)
    return cell, bottom


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("build/layout/rf_rowdec.gds"))
    args = parser.parse_args()
    library = gdstk.Library("rf16x16", unit=1e-6, precision=1e-9)
    _, bottom = rowdec(library)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    print(f"rf_rowdec: {-LEFT_EDGE / 1000:.2f} x {(ARRAY_HEIGHT - bottom) / 1000:.2f} um, "
          f"predecoders {-bottom / 1000:.2f} um below row 0")


if __name__ == "__main__":
    main()
