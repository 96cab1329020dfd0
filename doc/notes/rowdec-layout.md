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
| pl0 to pl3, ph0 to ph3 | Metal3 along y, from their predecoder stage to just past the last row each serves, at x = -2.90 - 0.41 k um (k = 0 to 7) in the predecoders and -2.43 - 0.725 k um in the rows, where pl0 and pl1 lie throughout |

Each row's driver output leaves the NMOS strip on Metal2 at 1.955 um above the row's lower edge and climbs to Metal3 at x = -1.95 um, just outside the band, and a Metal3 run joins it to the bar. The band of 1.8 um holds only those runs and the bars.

Each predecoder line ends just past the last row it serves, and in the rows the eight lines lie at a pitch of 0.725 um (section Predecoder lines at a wider pitch). The schematic's estimated capacitors on them are gone, since the extraction gives that wire.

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

## Predecoder lines at a wider pitch

The read and write addresses move three or four bits every cycle, so the coupling between neighbouring predecoder lines costs active power. With all eight lines at 0.41 um pitch up to the top row, each line had 12.4 to 16.6 fF to its neighbour and only 2 to 5 fF to the supplies. The lines are now drawn as follows:

- Each line ends 0.145 um past the via of the last row it serves. ph_k serves rows 4k to 4k + 3, so ph0, ph1 and ph2 end at rows 3, 7 and 11. pl_k serves rows k, k + 4, k + 8 and k + 12, so the pl lines lose only 3 to 13 um.
- In the rows the lines lie at a pitch of 0.725 um (0.525 um apart), from x = -2.43 to -7.505 um. The tracks of a0, a1, a0b, a1b and en end inside the low predecoder, so above it the whole width from the drivers' Metal3 runs (x = -2.095 um) to the vdd line is free. At this pitch ph3 is as far from the vdd line as from ph2.
- pl0 and pl1 lie on their row tracks from their outputs. The other six lines move over on a staircase of Metal3 jogs 0.41 um apart, from y = -1.31 um (ph3) to 0.74 um (pl2), so that no jog crosses a line. The lowest jog clears the end of a0 by 0.21 um.

The predecoders, the outline, the band, the bars and the pins are unchanged, and Metal4 stays free.

| Line | Rows | Row track, x (um) | Jog, y (um) | End, y (um) |
|---|---|---|---|---|
| pl0 | 0, 4, 8, 12 | -2.430 | none | 41.58 |
| pl1 | 1, 5, 9, 13 | -3.155 | none | 44.99 |
| pl2 | 2, 6, 10, 14 | -3.880 | 0.74 | 48.40 |
| pl3 | 3, 7, 11, 15 | -4.605 | 0.33 | 51.81 |
| ph0 | 0 to 3 | -5.330 | -0.08 | 11.40 |
| ph1 | 4 to 7 | -6.055 | -0.49 | 25.04 |
| ph2 | 8 to 11 | -6.780 | -0.90 | 38.68 |
| ph3 | 12 to 15 | -7.505 | -1.31 | 52.32 |

drc and lvs passed on the first run.

### Coupling

The figures are from the extracted leaf that `signoff run signoff/rf_rowdec.toml` simulates in its rowdec_rise bench (the sum of the Cw capacitors between each pair), before and after the change.

| Pair | All lines at 0.41 um to the top row (fF) | As drawn now (fF) |
|---|---|---|
| pl0, pl1 | 13.84 | 3.89 |
| pl1, pl2 | 13.11 | 4.10 |
| pl2, pl3 | 12.38 | 4.11 |
| pl3, ph0 | 12.79 | 1.72 |
| ph0, ph1 | 16.58 | 5.37 |
| ph1, ph2 | 15.97 | 5.83 |
| ph2, ph3 | 15.36 | 6.29 |
| Sum of the seven | 100.0 | 31.3 |
| The other 21 pairs, mostly where a line's Metal2 crosses another line | 6.4 | 7.3 |

The seven neighbour pairs now have 31 % of their former coupling, and each line carries 10.3 to 20.7 fF in all (20.6 to 38.3 fF before). The ph lines still run side by side at 0.41 um from their outputs to the jogs (13 to 19 um). At the kit's Metal3 sidewall rule in Magic (0.23 fF/um at 0.21 um) that run gives 2.9 to 4.4 fF of each ph pair's 5.4 to 6.3 fF, so a further cut would have to come from the predecoders. ph3 gains 3.8 fF to the supplies beside the vdd line.

### Results

Before is the design of 6ec7675 with the power bench of scattered addresses, all lines at 0.41 um to the top row, and after is the design of this section. Each run was made once on each design.

| Figure | Run | Before | After |
|---|---|---|---|
| wl5 rise, 10 to 90 %, ss, 1.08 V, 0 C | `signoff run signoff/rf_rowdec.toml`, rowdec_rise | 0.118 ns | 0.117 ns |
| wl5 fall | the same | 0.113 ns | 0.111 ns |
| en to wl5, 50 to 50 % | the same | 0.422 ns | 0.349 ns |
| p_active_mw, tt, 1.2 V, 25 C | `signoff sim signoff/rf16x16.toml power --corner tt --samples 0` | 0.6514 mW | 0.6363 mW |
| t_access_ns, ss, 1.08 V, 0 C | `signoff sim signoff/rf16x16.toml read_access --corner ss --samples 0` | 2.027 ns | 2.010 ns |
| Wrong bits in all six error counts, ff, 1.32 V, 70 C | `signoff sim signoff/rf16x16.toml pattern --corner ff --samples 0` | 0 | 0 |
| write_wd_margin_ns, wwl rise after the last wd line | the same | 0.535 ns | 0.500 ns |
| write_wa_margin_ns, wwl rise after wa | the same | 0.531 ns | 0.495 ns |
| write_after_read_ns, wwl rise after rwl fall | the same | 0.408 ns | 0.383 ns |
| write_hold_ns | the same | 3.398 ns | 3.412 ns |

All figures are from extracted layouts of the array, rf_rdcol, rf_wdrv and rf_rowdec, with rf_ctrl and rf_pwrsw schematic in the macro runs. The active power falls by 15.1 uW (12.6 uA at 1.2 V), and the row's bar of 0.6 mW is still missed. The lighter predecoder lines bring the write wordline earlier, so its margins after wa and wd shrink by 0.036 ns at ff and stay near 0.5 ns, and the hold side gains 0.014 ns. The pattern was not run at ss on the new drawing.
