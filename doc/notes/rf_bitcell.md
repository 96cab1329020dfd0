# rf_bitcell

The bit cell is an 8T cell: a cross-coupled pair on vdda, an NMOS write access device from each storage node to its write bitline, and a read stack of two NMOS from rbl to vss. The lower read device is gated by qb and the upper by rwl, so a cell holding q = 0 discharges rbl. The read stack never loads q or qb, so the pull-down to access ratio is set only by write margin and hold stability.

## Devices

| Device | W/L (um) | Set by |
|---|---|---|
| Pull-up PMOS | 0.2/0.3 | Sleep leakage, which falls with length for the PMOS |
| Pull-down NMOS | 0.3/0.13 | Leakage near its narrow-width minimum, mismatch |
| Write access NMOS | 0.2/0.13 | Leakage, and about 3.6 times the pull-up current at sf |
| Read stack NMOS, two | 0.5/0.13 | About 50 uA at ss, 0 C, 1.08 V |

sg13_lv NMOS leak more with a longer channel and at 0.15 um width than at 0.2 to 0.3 um, so every leaking NMOS is at minimum length and 0.2 um or more wide. The off currents against width come from sizing/leakage.py.

## Hold SNM bench

benches/snm.sp holds one cell with the sleep biases (wordlines and bitlines at ground, vdda at vret). It forces q through a resistor that is switched between 1 mOhm and 1 POhm, sweeps it from 0 to vdda, and then does the same on qb, which gives both halves of the butterfly of one mismatch sample. The step is a whole number of microvolts that divides vdda, about vdda/300 (2 mV at 0.6 V), so that the sweep ends on the supply. The curves go to transfer_q.txt and transfer_qb.txt in the run folder, the supply to supply.txt, and a run takes about 0.2 s of CPU.

`python3 -m rf16x16.snm FOLDER` reads them and prints the side of the largest square in each eye. A square fits in the eye of q = 0 when its lower left corner is on the qb-to-q curve and its upper right corner on the q-to-qb curve, so the side is taken along each 45 degree line between the two curves. The printed figures are:

| Figure | Meaning |
|---|---|
| hold_snm_mv | The smaller of the two lobes |
| lobe_q0_mv | Largest square in the eye of the state q = 0 |
| lobe_q1_mv | Largest square in the eye of the state q = 1 |

An eye must be closed by a crossing of the curves on both sides. A cell with one stable state, or with loop gain below one, gives 0 for the missing eye. Sign changes of under 0.5 mV where the curves meet the rails are not eyes. A missing, empty or unreadable file, a sweep that does not rise from 0 V, a sweep whose last point lies more than 1 uV from the supply in supply.txt, an output that rises by more than 2 mV or leaves the rails, and crossings that no latch gives all stop the script with an error.

## Results

All figures are from the schematic (transistors), with the kit's corner models.

| Figure | Corner | Value | Run |
|---|---|---|---|
| Hold SNM, nominal | tt / ss / ff / sf / fs at 0.6 V | 259.6 / 264.0 / 244.7 / 242.1 / 241.3 mV | snm bench, no mismatch |
| Hold SNM, 200 samples | fs, 70 C, 0.6 V | mean 233.9 mV, sigma 6.84 mV, mean minus 4 sigma 206.5 mV | snm bench, mismatch |
| Hold SNM, 200 samples | sf, 70 C, 0.6 V | mean 235.0 mV, sigma 7.10 mV, mean minus 4 sigma 206.6 mV | snm bench, mismatch |
| Sleep leakage | ff, 70 C, 0.6 V | 0.47 nA a cell, 121 nA for 256 cells | benches/blocks/bitcell_leak.sp |
| Write time, wwl at 50 % to both nodes past 10 and 90 % | sf, 70 C, 1.08 V | 245 ps writing 0, 210 ps writing 1 | benches/blocks/bitcell_write.sp |
| Write time | ss, 0 C, 1.08 V | 278 ps writing 0, 239 ps writing 1 | benches/blocks/bitcell_write.sp |
| Read stack current, rbl at vdd | ss, 0 C, 1.08 V | 56 uA | benches/blocks/bitcell_read.sp |
| 10 fF of rbl discharged by 0.4 V | ss, 0 C, 1.08 V | 114 ps after rwl at 50 % | benches/blocks/bitcell_read.sp |

The write bench pulls a bitline of 16 cells and 3.5 fF of wire with a 1 um NMOS and drives the wordline from an inverter into 11 fF. The three decks in benches/blocks/ are not in the sign-off configuration. They were run in plain ngspice with the models, temperature and supply of the corner placed ahead of the deck.

At 0.6 V the nominal SNM was also taken at the other ends of the temperature range (ss 70 C 257.0 mV, ff 0 C 258.8 mV, sf 0 C 246.0 mV, fs 0 C 250.6 mV), so fs at 70 C is the worst corner.
