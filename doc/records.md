# Recorded runs and corner crossings

These runs are too long for CI, or lie outside its corners, so they are made by hand and their results kept here, failures too. Each section names the design it ran on. None of the runs below failed unless the table says so.

## Runs of the release with scattered addresses

These are `signoff sim` on the design of 662c5fd: rf_ctrl's write path of the latches and the replica, le and pre_b on buf_2, and rf_rowdec's predecoder lines ending past their last rows at a wider pitch, with the same extracted and routed netlists as CI.

| Case | Bench and corner | Result |
|---|---|---|
| Active power with both ports every cycle on alternating data and consecutive rows, each cycle reading the row written in the cycle before | power_consecutive, tt, 1.2 V | 0.588 mW, against 0.629 mW on the scattered rows of the power bench (CI) |

## Runs of the drawn periphery

The runs of this section are `signoff sim` with the array, rf_rdcol, rf_wdrv and rf_rowdec extracted from their drawn layouts, rf_ctrl with rf_pwrseq routed by the flow, and rf_pwrsw schematic. "Final" is the design of commit 8635947, on which the later commits change only faults, tests and documents. "Earlier" is the design of 1899bf2, the first with all three blocks drawn; after it, rf_ctrl gated its sequencer's clock in ACTIVE with sleep low and gave the replica dummy loads that never switch, rf_rdcol was rerouted with its le inverter halved, and the top level lost its dout wire estimate. "Schematic periphery" is the design of d38b7d8, with only the array drawn.

| Case | Bench and corner | Design | Result |
|---|---|---|---|
| Write race with the drawn predecoder lines (21 to 38 fF each) and wd lines, writes back to back on consecutive rows | pattern, ff, 1.32 V, 0 C | final | 0 wrong bits of 832. Row 5 written after row 4: wwl5 rises 0.514 ns after the last wd line and 0.510 ns after wa0, and wwl4 falls 3.42 ns before the first wd line moves (schematic periphery: 0.481, 0.504 and 3.43 ns) |
| The same | pattern, ss, 1.08 V, 0 C | final | 0 wrong bits of 832. wwl5 rises 1.244 ns after the last wd line and 1.238 ns after wa0, and wwl4 falls 2.57 ns before the first wd line moves (schematic periphery: 1.118, 1.173 and 2.64 ns) |
| Active power at the other corners, both ports every cycle on alternating data, on the power bench's earlier addresses (rows 0 and 1 read in turn, rows 0 to 8 written in order) | power, deck of 8635947 | final | 0.469 mW at ss (1.08 V, 0 C), 0.483 mW at sf and 0.481 mW at fs (1.08 V, 70 C), 0.754 mW at ff, 1.32 V, 0 C and 0.767 mW at ff, 1.32 V, 70 C. The bench now runs scattered addresses, and its row, at tt, is in CI |
| rst_n low for 2 ns in retention with the clock stopped, then both words read back | reset_in_retention, ss, 1.08 V, 0 C | final | 0 wrong bits of 32; slp fell 1.24 ns after rst_n rose, with vdda 106 mV below vdd |
| rst_n low for 8 ns, as above | reset_in_retention, ss, 1.08 V, 0 C | final | 0 wrong bits of 32; slp fell 1.24 ns after rst_n rose, with vdda 0.04 mV below vdd |
| Clock high for 3.3 ns at W0, a word written with the sleep request and read back at W1 | wake_short_high, ss, 1.08 V, 0 C | earlier | 0 wrong bits of 80, wake-up in 1 cycle, vdda 16.6 mV below vdd when slp fell (row 24 mV) |
| Retention at the typical corner with the clock stopped for 20 us before a 1 us window | sleep_settled, tt, 1.2 V, 25 C | earlier | vdd pin 41.5 nA, vret pin 1.64 nA, into the array 1.88 nA (0.043 uA in all), 6.58 uA with the clock running at 125 MHz; every cell 600 mV from its metastable point |
| vdda settling on vret after the entry, vret at 0.5, 0.6 and 0.65 V | pwrsw, ss, 1.08 V, 0 C | schematic rf_pwrsw, extracted array (deck of d38b7d8) | within 5 mV of vret 38.5 ns after the entry at 0.5 V and 199.7 ns at 0.6 V; at 0.65 V still 124.6 mV above vret 400 ns after the entry, when the bench wakes up |

The schematic periphery's figures of the write race come from the same decks run on the design of d38b7d8 (pattern at ff, 1.32 V, 0 C and at ss). The drawn predecoder lines slow the wordline more than they slow wa and wd, so the margin of wwl after wa and wd grew at both corners, and the replica in rf_ctrl gets no dummy line. The hold side, from the fall of the last row's wordline to the first wd line moving, shrank by 0.01 ns at ff and 0.11 ns at ss and stays above 2.5 ns.

### Integration of the power-mode rows

The pattern runs in CI with trapezoidal integration, and the wake and pwrsw benches with gear and trtol=1. Each power-mode row was run once with the other integration. At ss, 1.08 V, 0 C both runs of the pattern are on the earlier design; at ff the gear run is on the final design, and CI's trapezoidal run of commit 0f71cbf gives the other side. The wake bench at ff, 1.32 V, 0 C was run with trap on the final design, and CI runs it with gear (the same figures as the gear run of the final design recorded here).

| Row | Bench and corner | Trapezoidal | Gear, trtol=1 |
|---|---|---|---|
| wake_up_cycles | pattern, ss, 1.08 V, 0 C, earlier design | 1 | 1 |
| wake_shortfall | pattern, ss, 1.08 V, 0 C, earlier design | 4.89 mV | 4.99 mV |
| header_droop | pattern, ss, 1.08 V, 0 C, earlier design | 11.99 mV | 11.23 mV |
| vdda below vret in retention, through the wake-up's dip | pattern, ss, 1.08 V, 0 C, earlier design | 1.75 mV | 2.08 mV |
| wake_up_cycles | pattern, ff, 1.32 V, 70 C, final design | 1 | 1 |
| header_droop | pattern, ff, 1.32 V, 70 C, final design | 14.61 mV | 14.78 mV |
| retention_vdda_low | pattern, ff, 1.32 V, 70 C, final design | 2.99 mV | 3.41 mV |
| Header inrush between W0 and W1, for wake_peak_current | pattern, ff, 1.32 V, 70 C, final design | 3.36 mA | 3.11 mA |
| header_droop_cold | wake, ff, 1.32 V, 0 C, final design | 5.79 mV | 6.42 mV |
| wake_peak_current | wake, ff, 1.32 V, 0 C, final design | 3.43 mA | 3.29 mA |
| vdd pin's peak between W0 and W1, beside wake_peak_current | wake, ff, 1.32 V, 0 C, final design | 9.48 mA | 9.40 mA |
| wake_errors | wake, ff, 1.32 V, 0 C, final design | 0 of 80 | 0 of 80 |
| vdda below vret in retention, through the wake-up's dip | wake, ff, 1.32 V, 0 C, final design | 2.77 mV | 3.58 mV |

Gear is the integration we take for the switch: the trapezoidal runs ring on the switch currents around W0 (doc/notes/pwrsw-bench-integration.md). Every row holds with both integrations, with the larger figure inside its limit.

## Recorded runs of the design review

`make records` makes them, each in its own folder under build/records/. The runs of this section and of the ones after it, up to the TTE sweeps, are on the design of commit 128893a, whose blocks, rf_ctrl and rf_pwrseq are unchanged through a49c61c (the later commits change benches, tests and documents only). The array is extracted from its drawn layout, rf_ctrl with rf_pwrseq is the netlist routed by the flow with its wire capacitance, and the other periphery is schematic with wire loads at 0.25 fF/um. The decks are those of the commit named beside each run.

| Case | Bench and corner | Deck of | Result |
|---|---|---|---|
| Write race: the pattern with back-to-back writes to consecutive rows, adjacent rows holding opposite words | pattern, ff, 1.32 V, 0 C | 128893a | 0 wrong bits of 864, wake-up in 1 cycle, vdda 16.2 mV below vdd at most with both ports every cycle, 0.02 mV below vdd when slp falls |
| Keeper: row 0 (all ones) read with the clock held high for 2 us, while rows 1 to 15 hold zeros, so 15 read stacks leak onto every rbl | keeper_2us, ff, 1.32 V, 70 C | 128893a | 0 wrong bits of 16, dout read 2 us into the high phase |
| Reset in a write phase: rst_n falls 1 ns into the write phase of row 6 and stays low over the next rising edge; slp rises only once wr_en has fallen; then all 16 rows are read | reset_in_write, tt, 1.2 V, 25 C | ff109c3 | 0 wrong bits of 256: row 6 holds the word of the interrupted write and every other row is unchanged |
| Entry and wake-up with 30 us clock periods at every step from E0 to W1, a word written with the sleep request and another before it | stretched_retention, ff, 1.32 V, 70 C | ff109c3 | 0 wrong bits of 32 (both words read back from W1), wake-up in 1 cycle, vdda at most 2.3 mV below vret from E0 to W0, header inrush 3.2 mA. The bench's vdda_retention_v printed 0 because its 9 ns window before W0 held no time point at the 20 ns largest step; vdda's lowest point over the whole retention was 0.598 V. |
| Retention current at the typical corner, clock stopped and running | sleep, tt, 1.2 V, 25 C | a49c61c | Into the array 1.89 nA; vret pin 1.64 nA and vdd pin 57.3 nA with the clock stopped (59.0 nA in all); 6.60 uA in all with the clock running at 125 MHz; every cell at least 600 mV from its metastable point |
| Output hold: a read of 0 after 0 and of 1 after 1 | output_hold, ff, 1.32 V, 0 C | a49c61c | 0 wrong bits of 64; in the read of 0 after 0 the first dout bit leaves 10 % 0.401 ns after clk at 50 %, and the pulse reaches 1.33 V before the read pulls it back |

## Corner crossings

`make crossings` runs each block's shortest bench at slow and cold (the ss corner, 1.08 V and 0 C) and fast and hot at low supply (the ff corner at 70 C, with vdd lowered to 1.08 V), on the decks of 128893a. The hold SNM and the array's sleep current are taken at vret, which no vdd sets, so their hot crossing is the ff corner itself. No block stopped working or missed a row at either crossing.

| Block | Bench and figure | ss, 1.08 V, 0 C | ff, 1.08 V, 70 C | Row |
|---|---|---|---|---|
| rf_bitcell | snm: hold SNM at 0.6 V, nominal | 264.0 mV | 244.7 mV (ff at 1.32 V) | 50 mV or more |
| rf_bitcell, rf_wdrv | cell_write: wordline to the cell settled, slower of 0 and 1 | 0.319 ns | 0.228 ns | 1.0 ns or less |
| rf_rdcol | rdcol_keeper: rbl droop in a 200 ns high phase, 16 stacks leaking | 0.23 mV | 0.58 mV | 100 mV or less |
| rf_rdcol | rdcol_sense: rwl to dout, one stack against the keeper | 0.671 ns | 0.384 ns | 1.0 ns or less |
| rf_rowdec, rf_ctrl, whole macro | read_access: clock to dout, slowest bit, at 0 and 70 C | 1.836 ns | 1.132 ns | 3.5 ns or less (stretch 2.5) |
| rf_array (extracted) | array_sleep: vdda current at 0.6 V | 0.037 nA | 120.7 nA (ff at 1.32 V) | 500 nA or less |
| rf_pwrsw | pwrsw: vdda below the lower supply at either switchover; break-before-make gaps at entry and wake-up | 2.11 mV; 176 and 302 ps | 2.56 mV; 102 and 147 ps | 10 mV or less; both gaps positive |
| rf_pwrsw | pwrsw: header leakage; largest vret current while vdd ramps | 0.004 nA; 0.0001 uA | 13.5 nA; 0.010 uA | 50 nA and 1 uA or less |
| rf_pwrseq, rf_pwrsw, whole macro | wake: wake-up cycles; vdda below vdd when slp falls; header inrush; droop with both ports; wrong bits | 1; 5.8 mV; 1.18 mA; 9.5 mV; 0 | 1; 0.08 mV; 1.77 mA; 10.1 mV; 0 | 1 cycle; 24 mV; 5 mA; 20 mV; 0 |

The wake bench's ff crossing first ran at 0 C, because its rows at ff are taken at 0 C and signoff applied that temperature to the crossing too (1 cycle, 0.01 mV, 1.87 mA, 10.0 mV, 0 wrong bits at ff, 1.08 V, 0 C). `make crossings` now names 70 C for it, and the table gives that run, `signoff sim signoff/rf16x16.toml wake --corner ff --at temp=70 --at vdd=1.08 --samples 0`, on the decks of a49c61c.

The macro's only component of the kit other than transistors is the MIM reservoir on vdda (cap_cmim), which runs with the capacitor corner of each corner (cap_wcs at ss, cap_bcs at ff, so its low corner with fast transistors). The crossing of that capacitor against the transistors the other way round (its high corner with fast transistors, its low corner with slow ones) was not run. Its share is small: the switchover dip and the droop are set by the header's gate coupling and the array's own 0.84 pF as much as by the reservoir's 1.9 pF. The other resistors and capacitors are the estimated wire loads of the schematic periphery and the source impedances of the benches.

## Read setup

`make read-setup` runs benches/read_setup.sp at ss (1.08 V, 0 C) at seven values of its parameter setup. Rows 5 (0x0000) and 10 (0xFFFF) are read, row 10 after an idle cycle. In the last two reads ren and every raddr bit move setup ns before the source clock edge that samples them, so a late address would pulse a wordline of the old row while rd_en rises, and a late ren would start no read or a late one. The setups at the pins are measured from raddr0 and ren at 50 % to clk at 50 %.

| setup (parameter) | raddr0 setup at the pins | ren setup at the pins | Wrong bits of 48 |
|---|---|---|---|
| 1.0 ns | 1.207 ns | 1.208 ns | 0 |
| 0.6 ns | 0.808 ns | 0.809 ns | 0 |
| 0.4 ns | 0.608 ns | 0.609 ns | 0 |
| 0.3 ns | 0.511 ns | 0.512 ns | 0 |
| 0.2 ns | 0.409 ns | 0.410 ns | 0 |
| 0.1 ns | 0.307 ns | 0.308 ns | 0 |
| 0.0 ns | 0.208 ns | 0.209 ns | 0 |

Every read was right, so at this corner the setup at which a read fails lies below 0.21 ns for ren and raddr alike; the datasheet gives 0.3 ns. These runs are on the decks of a49c61c, whose pins are driven through 1 kOhm from 100 ps edges with no kit buffer, so the pin edges now lead the clock pin by 0.2 ns more at the same parameter than in the runs before the power modes (0.09 ns at a parameter of 0).

## Supply current by block

`make power-split` runs the power bench at tt and the sleep bench at ff and tt, then runs each deck again with every block of rf16x16 fed from a vdd source of its own at the same voltage (benches/supply_split.py), and averages each source over the bench's own window.

The power bench is the run at tt of a49c61c's deck, and the sleep bench the runs at ff and tt of the same deck. "rf_pwrsw and the array" is the vdd current of rf_pwrsw, which in the active mode carries the array's own current through the header and in retention only the header's leakage and its drivers'. Each split adds up to the vdd pin's current of the same run.

| Block | Active, tt, 1.2 V, both ports every cycle | Retention, ff, 70 C, clock stopped | Retention, ff, clock at 125 MHz | Retention, tt, clock stopped | Retention, tt, clock at 125 MHz |
|---|---|---|---|---|---|
| rf_ctrl with rf_pwrseq | 320.6 uA (0.385 mW) | 937 nA | 8.26 uA | 41.0 nA | 6.58 uA |
| Read decoder | 13.3 uA (0.016 mW) | 146 nA | 146 nA | 4.2 nA | 4.1 nA |
| Write decoder | 14.0 uA (0.017 mW) | 145 nA | 145 nA | 4.1 nA | 4.1 nA |
| Write drivers | 60.7 uA (0.073 mW) | 165 nA | 165 nA | 5.0 nA | 4.8 nA |
| Read columns | 59.9 uA (0.072 mW) | 104 nA | 104 nA | 2.4 nA | 2.4 nA |
| rf_pwrsw and the array | 3.0 uA (0.004 mW) | 37 nA | 37 nA | 0.7 nA | 0.7 nA |
| vdd pin | 471.4 uA (0.566 mW) | 1.534 uA | 8.86 uA | 57.3 nA | 6.60 uA |
| vret pin | under 1 pA | 104 nA | 104 nA | 1.6 nA | 1.6 nA |

rf_ctrl takes two thirds of the active power, its clock pins and registers most of it. In retention with the clock stopped the periphery's leakage on vdd is 15 times the array's own current at ff, 70 C (1.53 uA against 0.12 uA), and with the clock running the sequencer's clock adds 7.3 uA at ff, 70 C, inside the 20 uA of its row.

## TTE against the array supply

`make tte-sweep` runs the tte bench on 200 samples at tt and 70 C. It takes the sample with the smallest hold SNM at 0.6 V (sample 77, 228.1 mV) and runs the retention model on it at nine array supplies and three temperatures. Here the walk goes on until the 256-bit figure passes 10^30 years, where the bench stops at 10^6. It allows 20,000 steps for each loop exit of a stage's budget, where the bench allows 2,000, so that no censored stage near the saddle runs out of steps before its budget. Each cell gives the model's 10th-percentile TTE of 256 bits and, in parentheses, the censored stages of the stages walked. Every figure is a lower bound. The walk reaches the flip at every point up to 0.4 V. At 0.5 and 0.6 V it stopped at 10^30 years, after 41 of 75 and 42 of 90 levels. The model's DRV met the butterfly's within 0.9 mV at every point. The sweep was run on commit c7e8c8b, whose rf_bitcell is unchanged since 717c4dc.

| vret | 0 C | 25 C | 70 C | Hold SNM at 70 C |
|---|---|---|---|---|
| 0.14 V | 1.4e-5 years (7 of 21) | 2.4e-4 years (6 of 20) | 9.6e-10 years (5 of 20) | 8.3 mV |
| 0.16 V | 9.4 years (9 of 24) | 0.12 years (9 of 24) | 4.8e-4 years (9 of 23) | 18.1 mV |
| 0.18 V | 214 years (12 of 27) | 0.86 years (12 of 27) | 0.13 years (11 of 27) | 28.0 mV |
| 0.20 V | 7.8e3 years (14 of 30) | 5.4e3 years (14 of 30) | 122 years (13 of 30) | 37.8 mV |
| 0.25 V | 5.5e10 years (19 of 38) | 1.6e10 years (19 of 38) | 5.7e7 years (19 of 38) | 62.2 mV |
| 0.30 V | 2.4e15 years (24 of 45) | 7.1e14 years (24 of 45) | 9.4e12 years (24 of 45) | 86.5 mV |
| 0.40 V | 3.9e24 years (34 of 60) | 8.0e24 years (34 of 60) | 2.7e25 years (34 of 60) | 134.8 mV |
| 0.50 V | 6.4e30 years (40 of 41) | 2.0e30 years (40 of 41) | 4.8e30 years (40 of 41) | 182.3 mV |
| 0.60 V | 4.8e30 years (42 of 42) | 4.4e30 years (42 of 42) | 3.9e30 years (42 of 42) | 228.1 mV |

The butterfly's DRV of this sample is 110 mV at 0 C, 115 mV at 25 C and 124 mV at 70 C. A censored stage enters Eq. 4 with at least 100 / ln(20 k) more loop exits, about 15 for k = 34, whatever the temperature. So where most stages are censored, the bound counts censored stages and says little about the cell. At 0.4 V the three temperatures have the same 34 censored stages. The 70 C figure lies above the 0 C one only because of one draw: stage 36 crossed after 27 loop exits at 70 C and at its first attempt at 0 C. Where both figures are bounds their order says nothing about temperature, and neighbouring points can cross for the same reason (0.18 V at 0 and 25 C). Above 0.4 V the figures show where the walk stopped, not a trend.

The first sweep allowed 2,000 steps for each exit. The deepest censored stages then ran out of steps before their budget, 11 at 0 C and 3 at 70 C at 0.4 V, and that sweep gave 7.5e20 years at 0 C against 1.0e25 at 70 C. The first sweep picked its sample among the runs at 0.5 V as well, and by chance picked the same one.

## TTE sweep over seeds

Stage 1 and every crossed stage of a walk enter Eq. 4 as one draw, and only the censored stages are bounded together at 95 %, so one walk a point spreads by decades from seed to seed. `make tte-sweep` now walks every point with 11 fixed seeds (the sample's own, 77, and the ten after it) from the same rate table and ngspice runs, and prints the median, the smallest and the largest figure, the decades between them, how many walks are bounds, and the range of censored stages and of levels walked. Each walk's figure goes to seeds.txt in the point's folder. The settings are those of the sweep above (walk to 10^30 years, 20,000 steps an exit).

The table gives the median 10th-percentile TTE of 256 bits, in years, with the smallest and largest of the 11 seeds in parentheses. All 297 walks are lower bounds. Seed 77 reproduces the sweep above (122 years at 0.20 V, 70 C, and 3.9e24 years at 0.40 V, 0 C). Up to 0.4 V the 11 seeds of a point span 1.2 to 3.5 decades (2.0 at 0.4 V, 0 C and 2.4 at 0.4 V, 70 C). The medians fall with temperature at every supply up to 0.4 V, as a thermally driven escape should, 1.9 decades from 0 to 70 C at 0.4 V. At 0.5 and 0.6 V every walk stopped at 10^30 years after 41 to 43 levels, so those figures show where the walk stopped, not a trend. The model's DRV met the butterfly's within 0.9 mV at every point.

| vret | 0 C | 25 C | 70 C | Hold SNM at 70 C |
|---|---|---|---|---|
| 0.14 V | 1.7e-4 (2.6e-6 to 3.6e-4) | 1.3e-5 (8.4e-8 to 2.4e-4) | 4.9e-9 (1.5e-10 to 2.1e-8) | 8.3 mV |
| 0.16 V | 0.81 (0.024 to 9.4) | 0.085 (4.5e-4 to 0.29) | 4.8e-4 (9.8e-5 to 3.5e-3) | 18.1 mV |
| 0.18 V | 87 (25 to 560) | 21 (0.86 to 160) | 0.22 (0.017 to 0.84) | 28.0 mV |
| 0.20 V | 3.0e4 (470 to 3.3e5) | 2.8e3 (440 to 7.0e3) | 200 (8.1 to 4.2e3) | 37.8 mV |
| 0.25 V | 1.1e10 (4.4e8 to 7.4e10) | 9.3e8 (1.0e8 to 1.6e10) | 6.0e7 (5.8e6 to 5.1e8) | 62.2 mV |
| 0.30 V | 9.2e14 (3.4e14 to 9.6e15) | 3.3e14 (8.5e13 to 4.1e15) | 3.2e13 (6.5e12 to 1.6e14) | 86.5 mV |
| 0.40 V | 1.2e26 (3.9e24 to 4.1e26) | 1.5e25 (2.3e24 to 1.0e26) | 1.6e24 (1.9e23 to 4.4e25) | 134.8 mV |
| 0.50 V | 1.2e30 (1.2e30 to 7.3e30) | 3.1e30 (1.1e30 to 8.8e30) | 3.0e30 (1.1e30 to 1.0e31) | 182.3 mV |
| 0.60 V | 4.8e30 (4.8e30 to 9.6e30) | 4.4e30 (1.0e30 to 1.2e31) | 3.9e30 (1.0e30 to 1.1e31) | 228.1 mV |

The samples were those of the tte runs of commit 317d6ce at tt, 70 C (sample 77 again the worst by hold SNM, 228.1 mV), and the sweep ran the retention model of commit e5d00cf on them, in two processes split by supply, each with one ngspice thread.
