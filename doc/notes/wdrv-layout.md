# The rf_wdrv leaf

The leaf is 3.69 x 7.24 um, its top edge on the array's bottom edge. It holds two rows mirrored about the vdd rail. The upper row has the two bitline drivers, drawn as mirror images about the column's centre with each drain under its own bitline, and the sleep inverter between them. The lower row has the two NAND2, also placed as mirror images: the first takes d and gives dn on the left, the second takes dn and gives dt on the right. The P diffusion keeps 0.31 um from the side edges, inside the n-well that runs the whole width, so two leaves abut with wells, pSD and rails merged.

| Line | Layer | Height below the array's edge (um) |
|---|---|---|
| vss rail, on the array's | Metal1 | -0.15 to 0.15 |
| slp, pins at both side edges | Metal2 | 0.40 to 0.60 |
| vdd rail, n-well ties under it | Metal1 | 3.78 to 4.08 |
| vss rail, substrate ties under it | Metal1 | 6.90 to 7.20 |
| n-well | | 1.525 to 5.40 |

Two Metal3 straps join the two vss rails, at 0.97 um from each side edge, since the vdd rail blocks Metal1 between them and the slp line blocks Metal2. dn and dt rise to the drivers' gates on Metal2, slpb falls to the NAND row on Metal3, and d enters at the bottom edge on Metal3 at the rbl track.

## First drc

`signoff run signoff/rf_wdrv.toml --only drc` gave two rules broken:

- M1.d, twice: the Metal1 under the Via1 on each NAND's outer PMOS drain was 0.21 x 0.29 um (0.061 um2 against 0.09 um2). It now runs 0.14 um further towards the vdd rail, away from the slpb gate pad below it.
- M1.b: the d gate pad's Metal1 stood 0.155 um below the dn pad's end cap. The d pad now grows only downwards, to 0.43 um, for its area.

The second run was clean, and lvs matched 14 devices and 6 ports on its first run.

## The bitcells of the bench

With rf_bitcell listed in the configuration as a cell with no layout, spec failed the row with "rf_bitcell has no layout yet; met on the schematic". signoff holds every listed cell that a bench instantiates to a layout of its own, and the cell has one only inside rf_array. The configuration lists rf_wdrv alone, and the bench brings its column of 16 rf_bitcell from their schematic through its own include, which signoff notes as kit devices in no layout.

## Extracted figure

| Netlist of rf_wdrv and of the bench's kit buffers | write_flip_ns at sf |
|---|---|
| Both schematic (`--schematic`) | 0.2730 |
| rf_wdrv extracted, buffers schematic | 0.2730 |
| Both extracted (the signed-off row) | 0.2742 |

The middle line is the extracted run's own deck with the buffers' schematic put back, run by ngspice alone. The leaf adds 0.848 fF of wire to wbl and 0.847 fF to wblb, 2.0 fF to dn and 1.6 fF to dt. d settles 1 ns or more before the wordline rises, so the flip barely sees this wire, and it moved by 0.02 ps. The 1.3 ps between the second and the last line come from the kit buffers, extracted from their layouts, which put the wordline's 50 % point 3.9 ps later.

## Seams

Four leaves were placed under the drawn array at columns 0, 1, 7 and 15, so that column 0 abuts column 1 and stands beside the first tap column, and 7 and 15 stand left of the other two. The main deck (both halves, as signoff runs them) and the maximal deck, each on one thread, found nothing. The same placement with column 1 moved 0.1 um left gave M1.b between the two leaves and M3.a where column 1's bitlines meet the array's, so the check sees both seams.
