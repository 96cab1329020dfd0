# rf_wdrv

The write driver latches d and puts it on wbl and its complement on wblb, and drives both bitlines low in sleep. A transmission gate passes d to lx while wle is high. While wle is low, a clocked inverter from dn holds lx, so d may move while the wordline of the cycle before falls. A local inverter makes wleb from wle for the gate's PMOS and the keeper's NMOS, and another makes slpb from slp. The first NAND2 of lx and slpb gives dn, and the second NAND2 of dn and slpb gives dt. Both are forced high while slp is high. An inverter on dn drives wbl and an inverter on dt drives wblb, so wbl = lx and wblb = not lx while slp is low, and both are low while slp is high. wblb follows lx one gate later than wbl.

The keeper takes dn as the inverse of lx, which it is only while slp is low. In sleep dn is held high, so a closed latch pulls lx low and does not keep its data.

## Devices

All devices are at l = 0.13 um.

| Stage | Wn (um) | Wp (um) | Load |
|---|---|---|---|
| Latch enable inverter (wle to wleb) | 0.15 | 0.3 | Gates of tp and kn2, 0.45 um |
| Transmission gate (tn on wle, tp on wleb) | 0.3 | 0.3 | lx: the first NAND's 1.2 um of gate (about 2 fF) |
| Keeper, clocked inverter from dn to lx (stacks kn1, kn2 and kp1, kp2) | 0.15 | 0.3 | lx, against leakage alone |
| Sleep inverter | 0.3 | 0.6 | Two NAND inputs, 3.8 fF |
| Input NAND2 (lx, slpb) | 0.6 | 0.6 | wbl driver, the second NAND and the keeper's gates |
| Second NAND2 (dn, slpb) | 0.6 | 0.6 | wblb driver |
| Bitline driver, two | 0.8 | 1.6 | 16 access drains and 3.5 fF of wire, about 8 fF |

The driver NMOS is four times the 0.2 um access device, so the low bitline stays within 80 mV of ground while a cell is written. d drives no gate. Its pin load is the two 0.3 um junctions of the transmission gate, and while wle is high also lx behind the gate, with the first NAND's gate and the keeper's drains. wle drives 1.05 um of gate (nle 0.15, ple 0.3, tn 0.3 and kp2 0.3 um, about 1.7 fF), and slp 0.9 um (about 1.4 fF). The drawn leaf adds 1.09 fF of wire to d and 1.62 fF to wle, extracted with coupling (see the rf_wdrv leaf note, section Extracted figure).

## Decks

The decks wdrv_tt, wdrv_ss, wdrv_ff and wdrv_sf include wdrv_body and are run as the decoder decks are (see the rf_rowdec note, section Decks). d and slp come from PWL sources through sg13g2_buf_2 with 100 ps edges, and wle is held high through another, so the latch is open throughout. The driver loads one column of 16 rf_bitcell and 3.5 fF on each bitline. An sg13g2_buf_4 with 14 fF for the rest of the row drives wwl0 in place of the decoder, and the other rows keep their wordlines at ground. Row 0 is written 1, 0 and 1, each data change leading the wordline by 2 ns. Sleep is then asserted with d high, and d falls while sleep holds.

## Results

All figures are from the schematic (transistors) with the kit's corner models and the project's rf_bitcell. Bitline delays run from d at 50 % to the bitline at 10 or 90 %, through the open latch.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | sf, 1.08 V, 70 C |
|---|---|---|---|---|
| d to wbl, slower edge | 179 ps | 292 ps | 126 ps | 226 ps |
| d to wblb, slower edge | 244 ps | 397 ps | 173 ps | 314 ps |
| wwl at 50 % to 0 written (q under 10 %, qb over 90 %) | 187 ps | 265 ps | 151 ps | 239 ps |
| wwl at 50 % to 1 written (q over 90 %, qb under 10 %) | 158 ps | 232 ps | 124 ps | 208 ps |
| Low bitline during the write, peak | 57 mV | 41 mV | 78 mV | 49 mV |
| slp to wbl under 10 % | 200 ps | 317 ps | 143 ps | 253 ps |
| Bitlines in sleep, peak | 1.4 mV | 1.2 mV | 1.6 mV | 1.1 mV |

Rows 1 and 2, which hold opposite data, keep it through every write and through sleep at each corner.
