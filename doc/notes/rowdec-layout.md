# Drawing rf_rowdec

The leaf is drawn by layout/draw_rowdec.py with its origin on the array's lower left corner, so the read decoder is placed as drawn and the write decoder is the same leaf mirrored in x about the array's right edge. Its transistors lie on their side: the gates run along x across one NMOS strip and one PMOS strip, and each stage stacks its gates along y. One n-well on vdd runs the whole height, 4.25 um from the array's edge, and every row and predecoder stage has a substrate tie under the vss rail and an n-well tie under the vdd rail.

| Part | Place |
|---|---|
| Leaf | x = -9.00 to 0, y = -30.20 to 54.56 um (9.00 x 84.76 um) |
| Rows | row r from 3.41 r um, at the array's rows |
| Predecoders | y = -30.20 to 0: the four complement inverters, then the high NAND2 stages, then the low NAND3 stages |
| wl0 to wl15 | Metal3 bars, x = -0.44 to -0.04 um, 0.87 to 2.54 um above each row's lower edge |
| a0, a1, a2, a3, en | Metal3, bottom edge, x = -6.18, -6.59, -2.90, -3.31 and -7.82 um |
| vdd, vss | Metal3 lines over the whole height, x = -8.43 to -8.13 and -8.94 to -8.64 um, labelled at the bottom edge |
| vss rail | Metal1, x = -2.10 to -1.80 um, whole height; a Metal2 strap joins it to the vss line at each row's lower edge |
| vdd rail | Metal1, x = -6.76 to -6.46 um, whole height; a Metal2 strap joins it to the vdd line 2.90 um above each row's lower edge |
| pl0 to pl3, ph0 to ph3 | Metal3 along y, x = -2.90 - 0.41 k um (k = 0 to 7), from their predecoder stage to the top edge |

Each row's driver output leaves the NMOS strip on Metal2 at 1.955 um above the row's lower edge and climbs to Metal3 at x = -1.95 um, just outside the band, and a Metal3 run joins it to the bar. The band of 1.8 um holds only those runs and the bars.

The eight predecoder lines all run to the top row, whatever row they last serve, so that every line carries the same wire. The schematic's estimated capacitors on them are gone, since the extraction now gives that wire.

## First DRC

The first run of `signoff run signoff/rf_rowdec.toml --only drc` failed five rules.

- Act.c, 44: where a stage's driver is wider than its NAND, the strip widened at the centre of the shared source contact, so the wider part stood only 0.19 um past the driver's first gate against 0.23 um. The jog now lies 0.1 um below that contact.
- M2.d, 11: the Metal2 from a gate pad to the nearest track (0.142 um2) and from a predecoder output to it (0.118 um2) were under the least area of 0.144 um2. Every Metal2 run to a track is now at least 0.76 um long.
- Cnt.c, 192, and Cnt.g2, 48: the ties were 0.22 um wide under 0.16 um contacts, and the substrate tie's pSD met the band. Both ties are now 0.3 um wide, and the substrate tie moved 0.03 um off the band, so its pSD encloses its contacts by 0.1 um without entering the band.
- M1.b, 56: the Metal1 on a NAND's NMOS output ended 0.093 um from the corner of the first gate pad. That output now has one contact, at the end away from the pads.

## Second DRC

M1.b, 8, in the complement inverters, for the same reason: the output's Metal1 met the gate pad's corner. The output contact moved 0.1 um further from the gate. drc then passed on both decks, and lvs matched on the first run.

## The row load in the bench

The bench first loaded two rows with 16 rf_bitcell each and the drawn wire as a capacitor. signoff fails a row whose bench uses a cell with no layout ("rf_bitcell has no layout yet; met on the schematic"), since rf_bitcell is drawn only inside rf_array. The bench now drives the extracted rf_array, which gives every wordline its 16 cells and its drawn wire, so the configuration lists rf_array with its layout.

## Results at ss, 1.08 V, 0 C

| Bench and netlists | wl5 rise, 10 to 90 % | wl5 fall | en to wl5, 50 to 50 % |
|---|---|---|---|
| Schematic decoder, 16 rf_bitcell and 16.4 fF on rows 5 and 10 (first bench) | 0.128 ns | 0.121 ns | 0.328 ns |
| Schematic decoder and array | 0.064 ns | 0.062 ns | 0.291 ns |
| Extracted decoder and array (the signoff row) | 0.118 ns | 0.113 ns | 0.422 ns |

The schematic array carries no wire of its own, so its row is the lightest. The delay from en grows by 0.13 ns once extracted, because the predecoder lines carry 21 to 38 fF each in the extraction (sum of each net's capacitors, coupling included) against the 13.6 fF that the schematic once estimated.
