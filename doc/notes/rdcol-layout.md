# Layout of the rf_rdcol leaf

The leaf is one read column, 3.69 x 12.30 um, drawn with its origin at the column's left edge on the array's top edge. It holds the 17 devices of the schematic at their schematic sizes in three device rows, and it passes drc, lvs, pex and its sense row alone (`signoff run signoff/rf_rdcol.toml`).

## Heights and columns

The slot cells over the tap columns meet these heights, all above the leaf's bottom edge. Rails and control lines run across the whole width.

| Shape | Layer | y (um) |
|---|---|---|
| vss rail, on the array's | Metal1 | -0.15 to 0.15 |
| slp | Metal2 | 0.45 to 0.65 |
| pre_b | Metal2 | 4.02 to 4.22 |
| vdd rail, n-tie under it | Metal1 | 4.60 to 4.90 |
| vss rail, substrate tie under it | Metal1 | 8.20 to 8.50 |
| le | Metal2 | 8.80 to 9.00 |
| vdd rail, n-tie under it (top edge) | Metal1 | 12.00 to 12.30 |
| n-wells | NWell | 2.55 to 6.95 and 10.20 to 12.60 |
| pSD of the substrate tie | pSD | 8.02 to 8.68 |

Metal3 runs along y in fixed columns: rbl at x = 1.845 um from the bottom edge to the sense gate, dout at 0.47 um from row C's output PMOS to the top edge, a vss strap at 0.30 um (bottom rail to the middle vss rail), a vdd strap at 1.80 um (middle vdd rail to the top one), sn at 0.75 um from row A to row B, lx at 1.26 um from row B to row C, and leb at 2.70 um from row C to row B. The vdd strap's top pads lie along x and stop 50 nm short of the top edge, so Metal3 at the top edge is dout only.

## Why three rows and 12.3 um

We first tried two mirrored rows in about 9 um, worked out on paper. The 0.15 um devices (sense NMOS, keeper, keeping-loop NMOS and the feedback gate) need a dogbone, and the step in diffusion must stand 70 nm from the gate (Gat.d), so their contacts sit 0.14 um from the gate edge instead of 0.11 um. The latch's NMOS chain then takes 2.52 um, and the le inverter's NMOS another 0.81 um plus 0.21 um of spacing. That is 3.54 um against 3.48 um, which is the column less 0.105 um at each side for Act.b to the next leaf. The sense row was full too, with the sense NMOS and its dummy poly (1.4 um) in the middle and the clamp and the output NMOS at the two sides. The le inverter therefore got a third row, which now holds the output inverter as well (see below).

| Row | Devices |
|---|---|
| A, NMOS at 1.0 um | clamp, sense NMOS between two dummy polys |
| A, PMOS below 3.9 um | one chain: sn, sense PMOS, vdd, keeper (l = 0.5), rbl, precharge, vdd |
| B, PMOS above 5.38 um and NMOS below 7.7 um | sn, input gate, lx, feedback gate, lz, loop inverter (ly), vdd or vss, loop inverter (lx), ly |
| C, NMOS at 9.3 um and PMOS from 10.52 um | output inverter (dout, lx, vss or vdd) at the left, le inverter at the right |

In row B both strips follow the same order, so le and leb cross: tni (le) lies under tpi (leb) and tnb (leb) under tpb (le). le is one poly with a jog between the two strips. leb takes two poly pads, one on each strip's gate, joined on Metal1 around the left end of the row. sn, lx and lz join their two strips on Metal2 over the contacts, which leaves Metal1 between the strips for four tracks (leb and ly, le, lx, leb).

The sense NMOS keeps 1.0 um from the bottom edge and 1.41 um from each side edge, between two dummy polys of the leaf, and rbl's Metal3 runs straight up to its gate, so every column senses through the same shapes.

## First drc of the sense row

`signoff run signoff/rf_rdcol.toml --only drc` gave seven rules broken:

- Act.c: diffusion of a wide device ended at its contact's centre, 0.19 um past the gate against 0.23 um. Each width now runs to the far side of its contact pad, and steps down 70 nm clear of the next gate.
- pSD.i, pSD.c and Cnt.g2: pSD stood 0.18 um past the PMOS gate ends and flush with the chain's ends. It now encloses the chain by 0.3 um along y and 0.18 um along x.
- NW.c: the output PMOS ended 0.30 um from the leaf's right edge, where the n-well ends. The chain moved 20 nm left.
- Gat.e: the sense gate alone was 0.066 um2. It runs on toward its pad.
- M1.d: contact pads of 0.16 x 0.26 um. They are now 0.3 um squares until the routing reaches them.

The second run left Act.c at the chain's width steps, fixed as above, and the third was clean.

## First drc of the whole leaf

With rows B and C and all routing drawn, drc found one rule broken in two places:

- Gat.b: lx leaves the output gate on a poly bar to a pad left of it, and the bar was 0.13 um high against a 0.3 um pad 0.1 um from the gate, leaving a notch of 0.1 um above and below the bar. The bar now fills the pad's height.

The next run passed drc, and lvs matched at its first run (17 devices, 12 nets).

## Extracted sense row

The figures of this section are for the first cut, with the output inverter in row A. At ss, 1.08 V, 0 C the bench's read (rwl at 50 % to dout at 50 %) took 0.785 ns on the extracted leaf against 0.670 ns on the schematic. We split the read at rbl, sn and lx at 50 % in a copy of the bench's deck, run outside the decks and not kept, three ways:

| rf_rdcol in the deck | rbl | sn | lx | dout |
|---|---|---|---|---|
| schematic (the bench's kit cells extracted) | 0.305 | 0.456 | 0.523 | 0.669 |
| extracted, wire capacitance removed | 0.297 | 0.431 | 0.481 | 0.603 |
| extracted | 0.313 | 0.500 | 0.589 | 0.785 |

Times are in ns from rwl at 50 %. Without its wire the extracted leaf is 66 ps faster than the schematic. Its devices carry their drawn drain and source areas and pre_layout=0, which in the kit's models takes about 9 nm off the gate overlap (lov) and 20 to 30 nm off the charge model's length offset (dlq). We did not separate the two. The wire then costs 183 ps: 16 ps on rbl, 54 ps in the sense, 37 ps through the input gate and 76 ps in the output inverter. Most of it is on lx (3.6 fF, which runs from row B down to the output gates in row A), sn (2.6 fF) and dout (1.9 fF). The kit cells of the bench change the figure by about 1 ps between their schematic and extracted netlists. The row's limit is 1.0 ns.

With 200 mismatch samples at ss (signoff's default seed) the extracted leaf reads in 0.718 to 0.861 ns, with a sigma of 24 ps.

In the keeper deck at ff, 70 C, 1.32 V without mismatch, rbl droops 0.46 mV on the extracted leaf against 0.52 mV on the schematic, and dout stays above 1.317 V.

## Seams

Leaves were placed over the drawn array at columns 0, 1, 7, 8 and 15 and checked with both KLayout decks on one thread, once as they stand and once with a stand-in for the slot cell over the middle tap column (the three control lines, four rails and two n-wells carried across). Both decks were clean both times. slp lies 0.21 um above the tap columns' Metal2 pad, which is exactly M2.b. A Metal2 line drawn 0.25 to 0.45 um above the edge over column 0 gave 4 M2.b markers in the same run, so the check sees that pad.

An earlier cut of the leaf had its substrate tie's pSD stop 0.15 um short of each side edge, 0.30 um apart across the seam of columns 0 and 1 against 0.31 um (pSD.b in the maximal deck). The tie's pSD now runs the whole width and joins the next leaf's.

## Shorter switched wire

The leaf's wire showed in the macro's active power (both ports every cycle on alternating data, so le, leb and pre_b switch every cycle and sn, lx, ly, lz and dout every other). The output inverter sat in row A, so lx ran from row B down to row A on Metal3 with a jog above pre_b, and dout ran up the whole leaf to its pin. We moved the output inverter into row C beside the le inverter, where lx comes up 2.9 um on Metal3 from the latch's NMOS strip to a poly pad between the inverter's strips, and dout leaves the output PMOS on Metal3 at x = 0.47 um, 1.3 um below the top edge. Row A lost its output devices, and the precharge diffusion now ends at its vdd contact. The le inverter went from 0.6/0.3 um to 0.3/0.15 um, since it drives only the two transmission-gate gates and about 2 fF of wire. Its NMOS is a dogbone like the other 0.15 um devices, and its PMOS moved down to the n-well's edge, which shortens leb's Metal1 and le's poly. leb now takes its Via2 at 9.75 um instead of 10.30 um. The height, the rails and the control lines did not move.

Capacitance summed on each net of the extraction (`signoff extract`), and drain and source area:

| Net | Wire before (fF) | Wire after (fF) | Drain and source before (um2) | after (um2) |
|---|---|---|---|---|
| le | 2.36 | 2.34 | 0 | 0 |
| leb | 2.51 | 2.04 | 0.441 | 0.265 |
| pre_b | 0.85 | 0.78 | 0 | 0 |
| slp | 0.76 | 0.74 | 0 | 0 |
| sn | 2.63 | 2.37 | 0.644 | 0.644 |
| lx | 3.56 | 3.00 | 0.225 | 0.225 |
| ly | 0.94 | 0.93 | 0.310 | 0.310 |
| lz | 1.09 | 1.09 | 0.233 | 0.233 |
| dout | 1.88 | 0.50 | 0.510 | 0.510 |
| rbl | 1.50 | 1.45 | 0.317 | 0.317 |

The switched nets (all but slp and rbl) carry 13.05 fF of wire against 15.82 fF, 18 % less. Most of what is left lies in the latch row, where lx, le, leb and lz share four Metal1 tracks and three Metal2 columns at minimum spacing (lx to leb 0.51 fF, le to lz 0.39 fF, lx to lz 0.37 fF), and on the le track and in the sense row's sn routing. Those did not move.

We measured the supply current of one leaf in a scratch deck at tt, 1.2 V, 25 C: 16 bit cells and rbl's 11.4 fF as in the sense bench, le, pre_b and the two read wordlines from kit buffers, an 8 ns cycle reading a 0 and a 1 in turn, the leaf's vdd and the le and pre_b buffers on their own sources, averaged over four cycles. It is not kept.

| rf_rdcol in the deck | Current (uA) |
|---|---|
| schematic, le inverter 0.6/0.3 | 7.86 |
| extracted, before | 9.32 |
| schematic, le inverter 0.3/0.15 | 7.64 |
| extracted, after | 8.86 |

The leaf takes 0.46 uA less, 7.3 uA over 16 columns, of which 0.22 uA a column comes from the smaller le inverter and 0.24 uA from the layout. The drawn wire now adds 1.22 uA a column over the schematic, against 1.46 uA.

The sense time at ss fell from 0.785 to 0.760 ns on the extracted leaf (0.670 ns on the schematic, unchanged by the le inverter, whose edge comes before rwl in the bench).

The first drc of the new row C found two rules broken:

- NW.c: the output PMOS's diffusion started 0.30 um from the left edge, where the n-well ends. The output inverter moved 20 nm right.
- M3.c1: lx's Metal3 ended 5 nm past its lower Via2. It now runs 0.15 um past the via's centre.

The next run was clean, and lvs matched at its first run.

The seam check was repeated on the new leaf (columns 0, 1, 7, 8 and 15 over the drawn array, with and without the stand-in slot cell over the middle tap column, both decks on one thread). Both decks were clean, and a Metal2 line 0.25 to 0.45 um above the edge over column 0 gave 2 M2.b markers in the same run.
