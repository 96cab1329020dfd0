# rf_wdrv

The write driver puts d on wbl and its complement on wblb, and drives both bitlines low in sleep. A local inverter makes slpb. The first NAND2 of d and slpb gives dn, and the second NAND2 of dn and slpb gives dt. Both are forced high while slp is high. An inverter on dn drives wbl and an inverter on dt drives wblb, so wbl = d and wblb = not d while slp is low, and both are low while slp is high. wblb follows d one gate later than wbl.

## Devices

All devices are at l = 0.13 um.

| Stage | Wn (um) | Wp (um) | Load |
|---|---|---|---|
| Sleep inverter | 0.3 | 0.6 | Two NAND inputs, 3.8 fF |
| Input NAND2 (d, slpb) | 0.6 | 0.6 | wbl driver and the second NAND |
| Second NAND2 (dn, slpb) | 0.6 | 0.6 | wblb driver |
| Bitline driver, two | 0.8 | 1.6 | 16 access drains and 3.5 fF of wire, about 8 fF |

The driver NMOS is four times the 0.2 um access device, so the low bitline stays within 80 mV of ground while a cell is written. The pin load of d is 1.2 um of gate (about 2 fF) and that of slp 0.9 um (about 1.4 fF).

## Decks

The decks wdrv_tt, wdrv_ss, wdrv_ff and wdrv_sf include wdrv_body and are run as the decoder decks are (see the rf_rowdec note, section Decks). d and slp come from PWL sources through sg13g2_buf_2 with 100 ps edges. The driver loads one column of 16 rf_bitcell and 3.5 fF on each bitline. An sg13g2_buf_4 with 14 fF for the rest of the row drives wwl0 in place of the decoder, and the other rows keep their wordlines at ground. Row 0 is written 1, 0 and 1, each data change leading the wordline by 2 ns. Sleep is then asserted with d high, and d falls while sleep holds.

## Results

All figures are from the schematic (transistors) with the kit's corner models and the project's rf_bitcell. Bitline delays run from d at 50 % to the bitline at 10 or 90 %.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | sf, 1.08 V, 70 C |
|---|---|---|---|---|
| d to wbl, slower edge | 135 ps | 215 ps | 95 ps | 167 ps |
| d to wblb, slower edge | 195 ps | 311 ps | 142 ps | 255 ps |
| wwl at 50 % to 0 written (q under 10 %, qb over 90 %) | 187 ps | 265 ps | 151 ps | 239 ps |
| wwl at 50 % to 1 written (q over 90 %, qb under 10 %) | 158 ps | 232 ps | 124 ps | 208 ps |
| Low bitline during the write, peak | 57 mV | 41 mV | 78 mV | 49 mV |
| slp to wbl under 10 % | 194 ps | 308 ps | 139 ps | 246 ps |
| Bitlines in sleep, peak | 2.3 mV | 1.9 mV | 2.6 mV | 2.0 mV |

Rows 1 and 2, which hold opposite data, keep it through every write and through sleep at each corner.
