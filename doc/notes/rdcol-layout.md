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

Metal3 runs along y in fixed columns: rbl at x = 1.845 um from the bottom edge to the sense gate, dout at 3.22 um from row A to the top edge, a vss strap at 0.30 um (bottom rail to the middle vss rail), a vdd strap at 1.80 um (middle vdd rail to the top one), and sn, lx and leb between rows. The vdd strap's top pads lie along x and stop 50 nm short of the top edge, so Metal3 at the top edge is dout only.

## Why three rows and 12.3 um

We first tried two mirrored rows in about 9 um, worked out on paper. The 0.15 um devices (sense NMOS, keeper, keeping-loop NMOS and the feedback gate) need a dogbone, and the step in diffusion must stand 70 nm from the gate (Gat.d), so their contacts sit 0.14 um from the gate edge instead of 0.11 um. The latch's NMOS chain then takes 2.52 um, and the le inverter's NMOS another 0.81 um plus 0.21 um of spacing. That is 3.54 um against 3.48 um, which is the column less 0.105 um at each side for Act.b to the next leaf. The sense row is full too: the sense NMOS with its dummy poly takes 1.4 um in the middle, and the clamp and the output NMOS fill the two sides. The le inverter therefore gets a third row.

| Row | Devices |
|---|---|
| A, NMOS at 1.0 um | clamp, sense NMOS between two dummy polys, output NMOS |
| A, PMOS below 3.9 um | one chain: sn, sense PMOS, vdd, keeper (l = 0.5), rbl, precharge, vdd, output PMOS, dout |
| B, PMOS above 5.38 um and NMOS below 7.7 um | sn, input gate, lx, feedback gate, lz, loop inverter (ly), vdd or vss, loop inverter (lx), ly |
| C, NMOS at 9.3 um and PMOS at 10.92 um | le inverter |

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

At ss, 1.08 V, 0 C the bench's read (rwl at 50 % to dout at 50 %) takes 0.785 ns on the extracted leaf against 0.670 ns on the schematic. We split the read at rbl, sn and lx at 50 % in a copy of the bench's deck, run outside the decks and not kept, three ways:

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
