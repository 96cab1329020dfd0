# rf_rowdec

The row decoder turns a3..a0 and en into one of 16 wordlines. It has two 2-to-4 predecoders, each a set of NAND gates with an inverter on every output line, and local inverters for the address complements. The low predecoder (a1, a0) uses NAND3 gates that also take en, so every predecoded line of that half, and therefore every wordline, is low while en is low. The high predecoder (a3, a2) uses NAND2 gates. Each row is a NAND2 of one line from each half, followed by an inverter that drives the wordline. The path from en to a wordline is four gates. One design serves both ports.

## Devices

All devices are at l = 0.13 um, with Wp/Wn = 2 from the FO4 table.

| Stage | Wn (um) | Wp (um) | Load |
|---|---|---|---|
| Address complement inverter | 0.4 | 0.8 | Two predecoder inputs and wire, about 5.5 fF |
| Low predecoder NAND3 (with en) | 1.0 | 0.8 | Predecoder inverter, 4.8 fF |
| High predecoder NAND2 | 0.8 | 0.8 | Predecoder inverter, 4.8 fF |
| Predecoder inverter | 1.0 | 2.0 | Four row NAND inputs and 3.5 fF of wire, about 16 fF |
| Row NAND2 | 1.0 | 1.0 | Wordline driver, 5.8 fF |
| Wordline driver | 1.2 | 2.4 | 16 cells and 5 fF of wire |

Gate loads are taken at 1.6 fF per um of width at l = 0.13 um. A read wordline sees 16 read-stack gates of 0.5 um, and a write wordline 32 access gates of 0.2 um. The write wordline is slightly slower in simulation (92 against 84 ps rising at ss), so it sets the driver size.

## Pin loads

| Pin | Gate width (um) | Estimate (fF) |
|---|---|---|
| a0, a1 | 4.8 | 7.7 |
| a2, a3 | 4.4 | 7.0 |
| en | 7.2 | 11.5 |

## Decks

The decks rowdec_tt, rowdec_ss and rowdec_ff in benches/blocks set the corner and include rowdec_body, which holds the circuit. They drive two decoders, one as the write port and one as the read port, from the same PWL sources through separate kit buffers (sg13g2_buf_2 on the addresses, sg13g2_buf_4 on en) with 100 ps edges. The decoders load the full rf_array with its wire estimates, with the write bitlines and rbl held high. The address steps through rows 0, 15, 5 and 10, and each address settles 1 ns before en rises.

The decks need a run folder whose .spiceinit sets num_threads=1 and ng_nomodcheck, loads every osdi file of the kit, and sets sourcepath to the folder itself, the kit's ngspice models folder and the sg13g2_stdcell spice folder. They are then run with `SPICE_USERINIT_DIR=<folder> ngspice -b <deck>`. A decoder deck takes about 5 minutes of one CPU, and the column decks under 20 s.

## Results

All figures are from the schematic (transistors) with the kit's corner models and the project's rf_bitcell.

| Figure | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C |
|---|---|---|---|
| wwl rise, 10 to 90 % | 64 ps | 92 ps | 48 ps |
| wwl fall, 90 to 10 % | 56 ps | 82 ps | 45 ps |
| rwl rise, 10 to 90 % | 61 ps | 84 ps | 43 ps |
| rwl fall, 90 to 10 % | 54 ps | 80 ps | 43 ps |
| en to wwl rise, 50 to 50 % | 192 ps | 304 ps | 139 ps |
| en to wwl fall, 50 to 50 % | 203 ps | 321 ps | 142 ps |
| en to rwl rise, 50 to 50 % | 194 ps | 306 ps | 138 ps |
| Highest deselected wordline | 1.1 mV | 2.3 mV | 4.9 mV |

en is taken at the decoder pin, after its buffer. The delay from en is the same within 3 ps for rows 0, 5, 10 and 15.
