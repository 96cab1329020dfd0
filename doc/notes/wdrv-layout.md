# The rf_wdrv leaf

The leaf is 3.69 x 9.84 um, its top edge on the array's bottom edge. It holds three device rows. The upper row has the two bitline drivers, drawn as mirror images about the column's centre with each drain under its own bitline, and the sleep inverter between them. The middle row, mirrored on the upper one about the vdd rail, has the two NAND2, also placed as mirror images: the first takes lx and gives dn on the left, the second takes dn and gives dt on the right. The lower row, mirrored on the middle one about the lower vss rail, holds the input latch: the transmission gate, the clocked keeper and the latch enable inverter. The P diffusion keeps 0.31 um from the side edges, inside n-wells that run the whole width, so two leaves abut with wells, pSD, rails and the slp and wle lines merged.

| Line | Layer | Height below the array's edge (um) |
|---|---|---|
| vss rail, on the array's | Metal1 | -0.15 to 0.15 |
| slp, pins at both side edges | Metal2 | 0.40 to 0.60 |
| vdd rail, n-well ties under it | Metal1 | 3.78 to 4.08 |
| vss rail, substrate ties under it | Metal1 | 6.90 to 7.20 |
| wle, pins at both side edges | Metal2 | 8.25 to 8.45 |
| vdd rail, n-well ties under it (bottom edge) | Metal1 | 9.54 to 9.84 |
| n-wells | | 1.525 to 5.40 and 8.55 to 10.14 |

| Row | Devices, left to right |
|---|---|
| 1, NMOS 0.40 to 1.20 um and PMOS 1.85 to 3.45 um down | wbl driver, sleep inverter, wblb driver |
| 2, PMOS 4.41 to 5.01 um and NMOS 5.95 to 6.55 um down | first NAND2 (slpb, lx), second NAND2 (dn, slpb) |
| 3, NMOS 7.55 to 7.85 um and PMOS 8.91 to 9.21 um down | d, tn or tp, lx, kn2 or kp2, kn1 or kp1, vss or vdd, nle or ple, wleb |

Two Metal3 straps join the top vss rail to the lower one, at 0.97 um from each side edge, since the vdd rail blocks Metal1 between them and the slp line blocks Metal2. A third Metal3 strap at 0.40 um joins the two vdd rails, which nothing else in the leaf joins. dn and dt rise to the drivers' gates on Metal2, and slpb falls to the NAND row on Metal3. d enters at the bottom edge on Metal3 at the rbl track (1.845 um), steps over to x = 1.27 um near the bottom edge and rises to the latch's d contacts. lx rises from the latch to the first NAND's gate pad on Metal3 at the rbl track.

## The latch row

Both strips of row 3 follow one order, with contacts and gates on the same x. dn is the second NAND's input gate run on down past the substrate tie, which is cut in two around it, and it steps 90 nm left above the NMOS to serve kn1 and kp1. nle and ple share one gate on wle.

In the two columns of the transmission gate and the keeper's clocked devices the clocks cross: tn (wle) stands over tp (wleb), and kn2 (wleb) over kp2 (wle). wleb is one poly that leaves kn2 downwards, steps left under tn's gate and becomes tp's gate. Its pad sits above the step, and a Metal1 track under the NMOS takes it to the wleb drains at the right end of the row. tn's gate leaves on a bar to a pad left of the NMOS. kp2 and ple have pads above the PMOS, and one Metal1 track joins the three wle pads, with a Via1 to the wle line. d and lx join their two strips on Metal3, through a Via1 and a Via2 on each contact, which leaves the Metal1 between the strips to wle and wleb.

The 0.15 um channels (kn1, kn2, nle) take the upper half of the NMOS strip, which widens to 0.3 um at each contact and steps 70 nm clear of the gates. The height between the strips is set by poly: tn's bar, the wleb step and the pads above the PMOS, 0.18 um apart and 0.07 um clear of the diffusion, take 1.06 um. The NMOS keeps 0.315 um from the substrate tie's pSD (pSD.j).

The n-well of row 3 runs 0.30 um past the bottom edge, as rf_rdcol's top well does past its top edge, because the n-well ties under the bottom rail need 0.24 um of well around them (NW.e). The substrate tie under the lower vss rail is the leaf's only one and lies at most 6.2 um from any of its NMOS gates. Each n-well has its own ties.

wleb and lx carry text labels with no pin, on wleb's Metal1 column and on lx's Metal3, so that the macro benches can probe xdut.xwdrv15.wleb and xdut.xwdrv15.lx. signoff names every inner net of its extracted netlist from the schematic once lvs has matched, so the names would appear without the labels too. A run without them gave the same netlist names, dn, dt, kn, kp, ng0 and nh0 among them, which have no label.

## First drc

`signoff run signoff/rf_wdrv.toml --only drc` on the two upper rows gave two rules broken:

- M1.d, twice: the Metal1 under the Via1 on each NAND's outer PMOS drain was 0.21 x 0.29 um (0.061 um2 against 0.09 um2). It now runs 0.14 um further towards the vdd rail, away from the slpb gate pad below it.
- M1.b: the input gate pad's Metal1 stood 0.155 um below the dn pad's end cap. The input pad now grows only downwards, to 0.43 um, for its area.

The second run was clean, and lvs matched 14 devices and 6 ports on its first run.

## First drc of the latch row

With row 3 drawn, drc gave three rules broken:

- M1.c1, twice: the Metal1 pad of lx's contact and Via1 in each strip enclosed the contact by 0.04 um on its left and 0.025 um below, so neither pair of sides had the 0.05 um end cap. The pad now starts 0.05 um left of the contact.
- M1.b: the 0.21 um Metal1 pad of the wle Via1 stood 25 nm out of the 0.16 um strip from tn's pad, leaving a notch of 0.115 um above the wle track. The wide strip now runs down to the track.
- M2.b: the Metal2 pad of the vdd strap's upper via, drawn 0.72 um wide along x, came 0.11 um from dn's Metal2 column. That pad now stands along y, 0.29 x 0.5 um.

The second run was clean. lvs matched 22 devices and 7 ports at its first run.

## The bitcells of the bench

With rf_bitcell listed in the configuration as a cell with no layout, spec failed the row with "rf_bitcell has no layout yet; met on the schematic". signoff holds every listed cell that a bench instantiates to a layout of its own, and the cell has one only inside rf_array. The configuration lists rf_wdrv alone, and the bench brings its column of 16 rf_bitcell from their schematic through its own include, which signoff notes as kit devices in no layout.

## Extracted figure

The `signoff run signoff/rf_wdrv.toml` that signed this drawing off (SIGNOFF PASS, with the missing substrate tie caught by LU.b) gave cell_write_extracted = 0.2742 ns at sf, against 0.6 ns. `signoff sim signoff/rf_wdrv.toml cell_write --corner sf --samples 0 --schematic`, with rf_wdrv and the kit buffers from their schematics, gave 0.2730 ns. The bench closes the latch halfway through the first wordline pulse and raises d just after, so the 0 is held by the keeper to the end of that pulse, and the 1 is written through the open latch in the second.

The wire that the leaf adds to each net, from its pex netlist (the sum of its coupling capacitors), is in the table. The whole leaf holds 12.28 fF.

| Net | Wire (fF) | Net | Wire (fF) |
|---|---|---|---|
| wbl | 0.85 | d | 1.09 |
| wblb | 0.85 | lx | 1.92 |
| dn | 2.47 | wle | 1.62 |
| dt | 1.61 | wleb | 0.85 |

## Seams

Four leaves were placed under the drawn array at columns 0, 1, 7 and 15, so that column 0 abuts column 1 and stands beside the first tap column, and 7 and 15 stand left of the other two. The main deck (both halves, as signoff runs them) and the maximal deck, each on one thread, found nothing. The same placement with column 1 moved 0.1 um left gave M1.b between the two leaves and M3.a where column 1's bitlines meet the array's, so the check sees both seams.
