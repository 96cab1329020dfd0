# Floorplan of the drawn periphery

The periphery that meets the array at its pitch is drawn as three leaf blocks: rf_rdcol above the array, rf_wdrv below it, and rf_rowdec on both sides of it. Each is one subcircuit of ip/, drawn by a short gdstk script in layout/, checked alone by its own configuration (drc, lvs, pex and one row on the block), and simulated extracted in every macro bench. rf_pwrsw, the spare corner, the slot cells over the tap columns, the vdda mesh and the placement of the whole macro come with the assembled macro, and so do the checks of the seams between blocks.

Every drawing script takes the array's pitches, rails, tracks and layers from layout/pitch.py, which layout/draw_array.py imports too, so a change of the cell moves every block.

```
                 +----------+---------------------------------------+----------+
                 | rf_pwrsw | rf_rdcol x 16, one orientation        | spare    |   dout up, on Metal3
                 |          | slot cells over the three tap columns |          |
   y = 54.56 um  +----------+---------------------------------------+----------+
                 | rf_rowdec| rf_array                              | rf_rowdec|
                 | read     | 62.64 x 54.56 um                      | write,   |
                 | (as drawn| origin at its lower left corner       | mirrored |
                 |          |                                       | in x     |
   y = 0         +----------+---------------------------------------+----------+
                 | predec.  | rf_wdrv x 16, one orientation         | predec.  |   d up from rf_ctrl
                 +----------+---------------------------------------+----------+
                 | rf_ctrl, kit cells routed by the flow                       |
                 +-------------------------------------------------------------+
                 x < 0      x = 0                            x = 62.64 um
```

Coordinates below are in the macro's frame: the array's lower left corner is at (0, 0), x runs along the wordlines and y along the bitlines.

## The array's pitch

| What | Where |
|---|---|
| Bit columns | 3.69 um wide; column c starts at 1.20 + 3.69 c um for c < 8 and at 31.92 + 3.69 (c - 8) um for c >= 8 |
| Tap columns | 1.20 um wide, at x = 0, 30.72 and 61.44 um; each carries a vdda strap at +0.30 um and a vss strap at +0.90 um on Metal3 |
| Bitlines, Metal3, 0.2 um | wbl at +0.255, rbl at +1.845 and wblb at +3.435 um from a column's left edge, over the whole height |
| Rows | 3.41 um; odd rows mirrored about their lower edge |
| Wordlines, Metal2, 0.2 um | even rows: rwl at 1.07 and wwl at 2.30 um above the row's lower edge; odd rows: wwl at 1.11 and rwl at 2.34 um (pitch.wordline_y) |
| Rails, Metal1, 0.3 um | vss at y = 6.82 k um (the array's top and bottom edges are vss), vdda at y = 3.41 + 6.82 k um; every rail ends at the array's left and right edges, and each sticks out 0.15 um past a horizontal edge |
| n-wells, on vdda | y = 2.34 to 4.48 um + 6.82 k, across the whole width including the tap columns, so they reach x = 0 and x = 62.64 um; 2.34 um inside the top and bottom edges |
| Edge devices | poly 0.17 um and diffusion 0.35 um inside the top and bottom edges |
| Past the top and bottom edges | the vss rail, 0.15 um, over the whole width; in each tap column the vss tie (Activ 0.15, pSD 0.20), its contacts, a Via1, a Metal2 pad (0.24 um, at +0.75 to +1.05 um) and a Via2 on the vss strap, and both Metal3 straps (0.15 um) (pitch.TAP_EDGE_SHAPES) |

## Blocks

| Block | Place | Size (aim) | Pitch and tracks it meets |
|---|---|---|---|
| rf_rdcol | one column a leaf, column c at the column's x, bottom edge on y = 54.56 um | 3.69 x 12.30 um as drawn (y = 54.56 to 66.86 um), three device rows: sense, latch, output and le inverters | rbl continues on Metal3 at +1.845 um from the leaf's bottom edge |
| rf_wdrv | one column a leaf, top edge on y = 0 | 3.69 x 9.84 um as drawn (y = -9.84 to 0), three device rows: bitline drivers, NAND2, input latch | wbl and wblb continue on Metal3 at +0.255 and +3.435 um to the leaf's top edge |
| rf_rowdec | 16 rows of 3.41 um beside the array, predecoders below row 0; the read decoder as drawn, its right edge on x = 0; the write decoder the same leaf mirrored in x, its left edge on x = 62.64 um | 9.00 x 84.76 um as drawn (x = -9.00 to 0, y = -30.20 to 54.56 um): 54.56 um of rows and 30.2 um of predecoders (72 devices) | row r's wordline driver output rises to a Metal3 bar spanning both track heights of that row |

One rf_rowdec leaf serves both ports, as one schematic does, and its wordline stubs are drawn at the level above. A stub is a Via2 on the bar and a Metal2 wire from there to the array's edge at the height that pitch.wordline_y gives for that row and port. Since the leaf holds no stub, the read decoder cannot reach a write wordline through a mirrored row, and the write decoder, which is the same leaf mirrored in x, meets its own tracks through its own stubs. Mirroring in x keeps every height, so one leaf with stubs inside would drive rwl into wwl in every other row.

### Layers

Metal1 to Metal3 inside the blocks, with Metal1 for rails and local wiring, Metal2 for the column-wide controls and the stubs, and Metal3 for the bitlines, the wordline bars, the predecoder lines and the pins that run along y. Metal4 is left free over the whole macro for the vdda mesh.

### Pins

Every pin is labelled on metal in the leaf's top cell, at the edge where the level above meets it.

| Block | Pin | Layer and place |
|---|---|---|
| rf_rdcol | rbl | Metal3, bottom edge, +1.845 um |
| rf_rdcol | dout | Metal3, top edge |
| rf_rdcol | pre_b, le, slp | Metal2 lines across the whole width, at fixed heights, so that abutting columns join |
| rf_rdcol | vdd, vss | Metal1 rails across the whole width |
| rf_wdrv | wbl, wblb | Metal3, top edge, +0.255 and +3.435 um |
| rf_wdrv | d | Metal3, bottom edge, +1.845 um, where the array's rbl above has ended |
| rf_wdrv | slp, wle | Metal2 lines across the whole width, at fixed heights, so that abutting columns join |
| rf_wdrv | vdd, vss | Metal1 rails across the whole width |
| rf_rowdec | wl0 to wl15 | Metal3 bar of each row, from 0.87 to 2.54 um above the row's lower edge, inside the array-facing band |
| rf_rowdec | a0 to a3, en | Metal3, bottom edge of the predecoders, where rf_ctrl meets them |
| rf_rowdec | vdd, vss | Metal1 or Metal3, on the side away from the array |

### Ties and wells

Each leaf carries its own substrate ties (vss) and n-well ties (vdd) within LU.a and LU.b of every device, because its own drc sees only its own ties, and every separate n-well island of a leaf has its own n-tie. Ties only add up when leaves are assembled, so a leaf that passes alone passes in its strip. A tie on the shared vss rail at a seam would be legal (P+ to 0.30 um past the edge, pSD no more than 0.05 um past it), but it would serve the leaf's check only with the array beside it, so the leaves keep their ties inside.

The periphery's n-wells are on vdd and the array's on vdda, so they stay 1.8 um apart (NW.b1). The array's wells stop 2.34 um inside its top and bottom edges, so over a bit column a column block's well may reach its own edge that faces the array (0.35 um from the array's N+ diffusion, NW.d). Over a tap column the well stops 0.39 um from the edge, clear of the array's vss tie (NW.f), which concerns the slot cells. The array's wells reach its left and right edges, so each decoder keeps its n-well 1.8 um inside its edge that faces the array.

### As drawn

Each drawing script names these heights at its head, from the leaf's edge that faces the array; the slot cells and the level above meet them.

| Leaf | Shape | Layer | Place |
|---|---|---|---|
| rf_rdcol | vss rails | Metal1 | -0.15 to 0.15 (on the array's rail) and 8.20 to 8.50 um |
| rf_rdcol | vdd rails | Metal1 | 4.60 to 4.90 and 12.00 to 12.30 um (the top edge) |
| rf_rdcol | slp, pre_b, le | Metal2 | 0.45 to 0.65, 4.02 to 4.22 and 8.80 to 9.00 um, across the whole width |
| rf_rdcol | n-wells | NWell | 2.55 to 6.95 and 10.20 to 12.60 um (0.30 um past the top edge), across the whole width |
| rf_rdcol | rbl, dout | Metal3 | rbl at x = 1.745 to 1.945 um from the bottom edge; dout at x = 0.37 to 0.57 um at the top edge, the only Metal3 there |
| rf_wdrv | vss rails | Metal1 | -0.15 to 0.15 (on the array's rail) and -7.20 to -6.90 um, joined by two Metal3 straps 0.97 um in from the side edges |
| rf_wdrv | vdd rails | Metal1 | -4.08 to -3.78 and -9.84 to -9.54 um (the bottom edge), joined by a Metal3 strap at x = 0.30 to 0.50 um |
| rf_wdrv | slp, wle | Metal2 | -0.60 to -0.40 and -8.45 to -8.25 um, across the whole width |
| rf_wdrv | n-wells | NWell | -5.40 to -1.525 and -10.14 to -8.55 um (0.30 um past the bottom edge), across the whole width |
| rf_wdrv | wbl, wblb, d | Metal3 | wbl at x = 0.155 to 0.355 and wblb at 3.335 to 3.535 um to the top edge; d at 1.745 to 1.945 um at the bottom edge |
| rf_rowdec | wl0 to wl15 | Metal3 | bars at x = -0.44 to -0.04 um, 0.87 to 2.54 um above each row's lower edge |
| rf_rowdec | a0, a1, a2, a3, en | Metal3 | bottom edge (y = -30.20 um), x = -6.18, -6.59, -2.90, -3.31 and -7.82 um |
| rf_rowdec | vdd, vss | Metal3 | lines over the whole height at x = -8.43 to -8.13 and -8.94 to -8.64 um; Metal1 rails at -6.76 to -6.46 (vdd) and -2.10 to -1.80 um (vss, the band's edge) |
| rf_rowdec | pl0 to pl3, ph0 to ph3 | Metal3 | x = -2.90 - 0.41 k um in the predecoders and -2.43 - 0.725 k um in the rows (pl0 and pl1 throughout), with jogs between y = -1.31 and 0.74 um. Each ends 0.145 um past its last row's via, ph0, ph1 and ph2 at y = 11.40, 25.04 and 38.68 um and the others from 41.58 to 52.32 um. The Metal1 rails run to the top edge (y = 54.56 um) |

## Seams

No leaf check sees the seams, so the shapes that meet at each are listed here, and the assembled macro's drc and lvs check them.

| Seam | The array's shapes at the edge | What the block keeps off the edge |
|---|---|---|
| rf_rowdec to the array (x = 0 and x = 62.64 um) | Metal1 vdda rails at y = 3.41 + 6.82 k um and vss rails at 6.82 k um, each 0.3 um high, ending on the edge; Metal2 wordlines at every track, ending on the edge; n-wells on vdda from 2.34 to 4.48 um + 6.82 k, reaching the edge; the Metal3 straps of the end tap columns, 0.20 um inside the edge over the whole height | A band of 1.8 um along the edge (pitch.SIDE_BAND) holds no n-well, no Metal1 and no Metal2 of the leaf, only the Metal3 bars, and every Metal3 of the leaf stops 0.04 um short of the edge (M3.e to the straps). The level above draws the stubs through the band. A decoder vdd rail that reached the edge would short vdd to vdda at every vdda rail, and in retention feed vret from vdd through the retention switch. |
| rf_rdcol to the array (y = 54.56 um) | The vss rail across the whole width, 0.15 um past the edge; wbl, rbl and wblb ending on the edge on Metal3; in each tap column the shapes of pitch.TAP_EDGE_SHAPES, up to 0.24 um past the edge on Metal2 | The leaf's own vss rail lies on the array's (0.15 um either side of the edge), and no other Metal1 comes within 0.22 um of it (M1.e against the merged rail). No Metal2 within 0.39 um of the edge, where a control line would meet the tap columns' Metal2 pad and, through its Via2, short to vss. Metal3 within 0.21 um of the edge is rbl only, at +1.845 um. Diffusion and poly keep their spacing to the array's edge devices as if the two were drawn in one cell. |
| rf_wdrv to the array (y = 0) | As above, mirrored: the vss rail 0.15 um below the edge, the three bitlines ending on the edge, the tap columns' shapes below it | As above, mirrored. Metal3 within 0.21 um of the edge is wbl and wblb only; rbl ends on the edge and the leaf's d stays 0.21 um below it. |
| Column leaf to column leaf, and to the slot cells | | Rails and control lines run across the whole width at heights that each drawing script names at its head, so that neighbours and the slot cells meet them; n-well, pSD and nSD edges are such that a leaf abuts a copy of itself cleanly. |

## Matching

- The 16 rf_rdcol leaves are placed in one orientation. The sense NMOS (0.15 um, which sets the trip point) lies at least 1 um from every edge of its leaf (pitch.SENSE_CLEARANCE), with dummy poly of the leaf's own on both sides, so it sees the same poly and diffusion whatever stands beside or below the leaf: another column, a slot cell over a tap column (beside columns 0, 7, 8 and 15), or a tap column's shapes below the edge. rbl enters every leaf at the same length and spacing, since the leaf is one.
- wbl and wblb are drawn symmetrically in rf_wdrv: their tracks lie symmetric about the column's centre (+1.845 um), so the two bitline drivers and their Metal3 are drawn as mirror images about that line. The array loads the two lines alike (15.6 and 15.5 fF on average, 15.9 fF at most, line_loads.csv); the 3 fF spread in that table is from column to column, so every driver is sized for 15.9 fF.
- The predecoder lines of the two ports are of equal length, since both ports use the same leaf. They run up the decoder to the last row each serves (11 to 52 um), and the write clock's replica in rf_ctrl carries gate loads only, so the write race is rerun with the drawn lines (doc/records.md), and the replica gets a dummy line only where the margin of wwl after wa and wd shrinks.

## Channels

le, pre_b, slp, hdr_en and ret_en run from rf_ctrl up the left side to the rf_rdcol strip and to rf_pwrsw. They take a channel of 2.5 um left of the read decoder (from x = -9.00 um), on Metal3 along y (five tracks at 0.41 um pitch), which adds to the macro's width. The predecoders sit below row 0 beside the rf_wdrv strip, so rf_ctrl's band starts 30.2 um below the array, and the wd lines climb 20.4 um past the rf_wdrv strip to reach it. wle leaves rf_ctrl beside them and runs across the strip inside the leaves.

## Wire outside the drawn blocks

Until the macro is placed, the wire between blocks is estimated at the top level (ip/make_netlists.py) at the drawn array's 0.25 fF/um. A wire inside a drawn block comes from that block's extraction and is not estimated again.

| Net | Run | Estimate, strip schematic | Estimate, strip drawn |
|---|---|---|---|
| le, pre_b | 85 um from rf_ctrl up the channel to the rf_rdcol strip, then 62.64 um across it (of which 3 x 1.2 um over the slot cells) | 36.9 fF | 22.2 fF |
| slp | as le, and 20 um from rf_ctrl to the rf_wdrv strip and across it | 57.6 fF | 28.1 fF |
| hdr_en, ret_en | 85 um up the channel to rf_pwrsw | 21.3 fF | |
| wd0 to wd15 | 37 to 92 um from rf_ctrl to each column's driver | 9.3 to 23.1 fF | |
| wle | 20 um from rf_ctrl to the rf_wdrv strip and across it | 20.7 fF | 5.9 fF |
| ra, wa, rd_en, wr_en | 20 um from rf_ctrl to the predecoders | 5 fF | |
| dout0 to dout15 | 10 um from the read columns to the pins; a drawn leaf ends at the macro's top edge, where dout is its pin | 2.5 fF | none |
| ready | 10 um from rf_ctrl to its pin | 2.5 fF | |
| pl0 to pl3, ph0 to ph3 | Up the decoder to the last row each serves (11 to 52 um) and through the predecoders, inside rf_rowdec | 13.6 fF each, in rf_rowdec's schematic until it was drawn | 10 to 21 fF each, from its extraction |

A block counts as drawn in ip/make_netlists.py once it has a layout key in signoff/rf16x16.toml, so the estimates follow the keys.
