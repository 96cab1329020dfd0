# Recorded runs and corner crossings

These runs are too long for CI, or lie outside its corners, so they are made by hand and their results kept here, failures too. The recorded runs of the design review and the corner crossings are `signoff sim` on the design of commit a113aff, with the array extracted from its drawn layout and the periphery, rf_ctrl as mapped by Yosys among it, as schematic with estimated wire loads. They were not run again on the routed rf_ctrl. The read-setup runs and the TTE sweep are on the design of commit 538b370, with rf_ctrl as routed by the flow. None of the runs below failed.

## Recorded runs of the design review

`make records` makes all three, each in its own folder under build/records/.

| Case | Command | Corner | Result |
|---|---|---|---|
| Write race: the pattern with back-to-back writes to consecutive rows, adjacent rows holding opposite words | `signoff sim signoff/rf16x16.toml pattern --corner ff --at temp=0 --samples 0` | ff, 1.32 V, 0 C | 0 wrong bits of 864 (checkerboard back to back, read during write, idle and sleep hold, read back after sleep) |
| Keeper: row 0 (all ones) read with the clock held high for 2 us, while rows 1 to 15 hold zeros, so 15 read stacks leak onto every rbl | `signoff sim benches/records.toml keeper_2us --corner ff --samples 0` | ff, 1.32 V, 70 C | 0 wrong bits of 16, dout read 2 us into the high phase |
| Reset in a write phase: rst_n falls 1 ns into the write phase of row 6 and stays low over the next rising edge; then all 16 rows are read | `signoff sim benches/records.toml reset_in_write --corner tt --samples 0` | tt, 1.2 V, 25 C | 0 wrong bits of 256: row 6 holds the word of the interrupted write and every other row is unchanged |

## Corner crossings

`make crossings` runs each block's shortest bench at slow and cold (the ss corner, 1.08 V and 0 C) and fast and hot at low supply (the ff corner at 70 C, with vdd lowered to 1.08 V). The hold SNM and the array's sleep current are taken at vret, which no vdd sets, so their hot crossing is the ff corner itself. No block stopped working or missed a row at either crossing.

| Block | Bench and figure | ss, 1.08 V, 0 C | ff, 1.08 V, 70 C | Row |
|---|---|---|---|---|
| rf_bitcell | snm: hold SNM at 0.6 V, nominal | 264.0 mV | 244.7 mV (ff at 1.32 V) | 50 mV or more |
| rf_bitcell, rf_wdrv | cell_write: wordline to the cell settled, slower of 0 and 1 | 0.294 ns | 0.213 ns | 1.0 ns or less |
| rf_rdcol | rdcol_keeper: rbl droop in a 200 ns high phase, 16 stacks leaking | 0.39 mV | 0.87 mV | 100 mV or less |
| rf_rdcol | rdcol_sense: rwl to dout, one stack against the keeper | 0.560 ns | 0.324 ns | 1.0 ns or less |
| rf_rowdec, rf_ctrl, whole macro | read_access: clock to dout, slowest bit, at 0 and 70 C | 1.566 ns | 0.971 ns | 3.5 ns or less (stretch 2.5) |
| rf_array (extracted) | array_sleep: vdda current at 0.6 V | 0.037 nA | 120.7 nA (ff at 1.32 V) | 500 nA or less |

The macro uses no resistor or capacitor of the kit, so there is no crossing of passives against transistors. Its only capacitors and resistors are the estimated wire loads of the schematic periphery and the source impedances of the benches.

## Read setup

`make read-setup` runs benches/read_setup.sp at ss (1.08 V, 0 C) at seven values of its parameter setup. Rows 5 (0x0000) and 10 (0xFFFF) are read in turn, and in the last two reads every raddr bit moves setup ns before the source clock edge that samples it, so that a late address would pulse a wordline of the old row while rd_en rises. The setup at the pins is measured from raddr0 at 50 % to clk at 50 %. ren was not moved.

| setup (parameter) | Setup at the pins | Wrong bits of 48 |
|---|---|---|
| 1.0 ns | 1.091 ns | 0 |
| 0.6 ns | 0.690 ns | 0 |
| 0.4 ns | 0.486 ns | 0 |
| 0.3 ns | 0.387 ns | 0 |
| 0.2 ns | 0.288 ns | 0 |
| 0.1 ns | 0.187 ns | 0 |
| 0.0 ns | 0.090 ns | 0 |

Every read was right, so the setup at which the read fails lies below 0.09 ns at this corner; the datasheet gives 0.3 ns. On the routed rf_ctrl with the flow's clock tree (commit b9308e5, before the tree was left out), the same runs gave 16 wrong bits at 0.09 ns and none from 0.19 ns up.

## TTE against the array supply

`make tte-sweep` runs the tte bench on 200 samples at tt and 70 C, takes the sample with the smallest hold SNM at 0.6 V (sample 77, 228.1 mV), and runs the retention model on it at nine array supplies and three temperatures. Here the walk goes on until the 256-bit figure passes 10^30 years, where the bench stops at 10^6. Every figure is a lower bound, since at least five stages were censored at each point. The model's DRV met the butterfly's within 0.9 mV at every point.

| vret | 0 C | 25 C | 70 C | Hold SNM at 70 C |
|---|---|---|---|---|
| 0.14 V | 1.4e-5 years | 2.4e-4 years | 9.6e-10 years | 8.3 mV |
| 0.16 V | 9.4 years | 0.12 years | 4.8e-4 years | 18.2 mV |
| 0.18 V | 214 years | 0.86 years | 0.13 years | 28.0 mV |
| 0.20 V | 7.8e3 years | 5.4e3 years | 122 years | 37.8 mV |
| 0.25 V | 5.5e10 years | 1.6e10 years | 5.7e7 years | 62.2 mV |
| 0.30 V | 9.2e14 years | 4.9e14 years | 9.4e12 years | 86.5 mV |
| 0.40 V | 7.5e20 years | 7.9e22 years | 1.0e25 years | 134.8 mV |
| 0.50 V | 3.2e29 years | 3.0e30 years | 4.2e30 years | 182.3 mV |
| 0.60 V | 4.8e30 years | 4.4e30 years | 3.9e30 years | 228.1 mV |

The butterfly's DRV of this sample is 110 mV at 0 C, 115 mV at 25 C and 124 mV at 70 C. A bound rests on one walk a point, so neighbouring points can cross (0.18 V at 0 and 25 C); above 0.4 V the walk reaches 10^30 years and stops, and the figures there show where it stopped, not a trend. The first sweep picked its sample among the runs at 0.5 V as well, and by chance picked the same one.
