# Recorded runs and corner crossings

These runs are too long for CI, or lie outside its corners, so they are made by hand and their results kept here, failures too. Every run is `signoff sim` on the design of commit a113aff, with the array extracted from its drawn layout and the periphery as schematic with estimated wire loads. None of the runs below failed.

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
