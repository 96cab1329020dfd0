# rf16x16

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, built as a hard macro for the always-on domain of a microcontroller on IHP SG13G2 from sg13_lv MOS. It runs at 125 MHz from 1.08 to 1.32 V and 0 to 70 C. In retention the array alone holds its data at 0.6 V, while the periphery stays on vdd. The macro takes vdd and a retention supply vret and switches the array's own supply vdda between them itself, through a PMOS header and an NMOS retention switch. A sequencer turns the sleep pin into a plain request, answers on a ready pin, and wakes the macro up in one cycle. The cell is an 8T cell whose read stack never loads the storage nodes, so the cross-coupled pair is sized for sleep leakage and hold stability alone. Its retention is judged by a thermal-noise time-to-error model in Python with numba, whose rates are the cell's own ngspice DC currents and whose noise is held to ngspice's .noise of the same cell.

Every analog block is hand-written SPICE of sg13_lv transistors. The control logic and the sequencer are SystemVerilog, taken through the kit's OpenROAD flow, and every macro bench simulates the routed netlist as the kit's transistors, with the wire capacitance of each routed net. The array and the three blocks of the periphery that meet it at its pitch (the read columns, the write drivers and the row decoders) are drawn by short gdstk scripts on one pitch module (layout/pitch.py), each passes the kit's DRC, LVS and extraction in a configuration of its own, and each is simulated extracted in every macro bench. The floorplan, its seams and its review are in doc/floorplan.md and doc/design_review.rst. rf_pwrsw is schematic, and the wire between blocks is estimated at the drawn array's 0.25 fF/um on the floorplan's runs.

## Block diagram

```
      clk rst_n sleep   raddr[3:0] ren     waddr[3:0] wdata[15:0] wen
            |                |                      |
   +--------v----------------v----------------------v----------------+
   | rf_ctrl (kit standard cells)                                    | ready
   |   rf_pwrseq: states, slp, clock gates of clk_core, wle, ready --+------>
   |   read latches, read clock gate: ra, rd_en, le, pre_b           |
   |   write registers, address latches, replica-clocked gate        |
   +----+-------------------+---------------------+-----------+------+
        | ra, rd_en         | wa, wr_en           | wd, wle   | le, pre_b, slp, hdr_en, ret_en
   +----v------+       +----v------+       +------v------+    |
   | rf_rowdec |       | rf_rowdec |       | rf_wdrv x16 |    |     vdd  vret
   +----+------+       +----+------+       +--+-------+--+    |      |    |
        | rwl[15:0]         | wwl[15:0]       | wbl   | wblb  |  +---v----v---+
   +----v-------------------v-----------------v-------v--+    |  | rf_pwrsw   |
   | rf_array: 16 x 16 rf_bitcell on vdda                |<---+--| header,    |
   +-------------------------+---------------------------+ vdda  | retention  |
                             | rbl[15:0]                      |  | switch,    |
                      +------v------+ <-----------------------+  | reservoir  |
                      | rf_rdcol x16|  precharge, half-keeper,    +------------+
                      +------+------+  sleep clamp, skewed sense, latch
                             v dout[15:0]
```

## Results

Every transistor figure comes from ngspice with the kit's corner models. "Extracted" is the array, the read columns, the write drivers and the row decoders extracted from their drawn layouts, with rf_ctrl (rf_pwrseq inside it) as routed by the flow and rf_pwrsw as schematic; signoff prints such rows as "met on the schematic", since part of each bench has no layout. The hold SNM, the retention model and the rows on rf_bitcell run on the schematic cell. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 59ae727, on 8 cores, with 258 pytest tests passed. It ended in SIGNOFF PASS for all five configurations. The later commits change documents, plots and the reasons written in signoff/pending.

| Row of the specification | Limit | Figure | Source | Corner | Run |
|---|---|---|---|---|---|
| Pattern at 125 MHz, wrong bits, typical corner | 0 | 0 of 832 | extracted | tt | CI, pattern |
| Pattern at 125 MHz, wrong bits, every corner | 0 | 0 of 832 at each | extracted | tt, ss, ff, sf, fs | CI, pattern |
| Read access, clock rise to dout at 50 % | 3.5 ns | 1.914 ns | extracted | ss, 1.08 V, 0 C (1.884 ns at 70 C) | CI, read_access |
| Read access, stretch | 2.5 ns | 1.914 ns, met | extracted | as above | CI, read_access |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | 205.5 mV (233.9 - 4 x 7.10) | schematic cell | worst mean (fs) and worst sigma (sf) | CI, snm |
| Array sleep current at 0.6 V | 500 nA | 120.4 nA | extracted | ff, 1.32 V, 70 C | CI, sleep |
| Active power at 125 MHz and 1.2 V | 0.6 mW | 0.570 mW with read and write addresses that move three or four bits every cycle (rows 0, 15, 2, 13, 6, 9, 4, 11, 12 in turn, each read in the cycle after its write) | extracted | tt | CI, power |
| 10th-percentile TTE of 256 bits at 0.6 V, worst of 200 samples | 10 years | at least 1.02e6 years (a bound) | model | tt, 70 C | CI, tte |
| Model DRV against the DC butterfly, worst of 200 samples | 20 mV | 0.57 mV (equal by construction, see Retention in the datasheet) | model and schematic cell | tt, 70 C | CI, tte |
| 10th-percentile TTE of 256 bits at 0.5 V, stretch | 10 years | at least 1.00e6 years (a bound) | model | tt, 70 C | CI, tte |
| Logic bench failures | 0 | 0 of 20,415 checks on the RTL and on the mapped netlist | Icarus | | CI, logic_bench |
| Unknown outputs after reset | 0 | 0 | Icarus | | CI, logic_bench |
| Setup slack of the routed rf_ctrl, 5 % derate | 0 ns | 0.117 ns | routed | slow 1.08 V 125 C and fast 1.32 V -40 C | CI, logic_flow |
| Hold slack, as above | 0 ns | 0.085 ns | routed | as above | CI, logic_flow |
| Router violations of the routed rf_ctrl | 0 | 0 | routed | | CI, logic_flow |

The TTE figures are lower bounds on all 200 samples. With fF nodes nearly every stage of the walk is censored at 0.6 V (19 to 21 of the 20 to 22 stages walked). Only the censored stages are bounded, so that all of them hold together at 95 %. Stage 1 and every crossed stage are a single walk's draw, so a figure moves by decades from seed to seed: over 11 seeds of the worst sample the 0.4 V figure spans 2.0 decades at 0 C and 2.4 at 70 C (the TTE sweep over seeds in doc/records.md). The walk stops once the 256-bit figure passes 10^6 years, as the plan asks. On 71 of the 200 samples at 0.6 V every stage walked is censored (the bench prints tte_crossed_stages = 0), and their figure is a closed form of the walk's settings: the first stage's 10^6 steps times the time step over -ln(0.05/k), times B / -ln(0.05/k) for each later stage (B = 100 loop exits, k censored stages), times 4.1e-4; it depends on the cell only through the time step. The worst of the 200 samples (1.02e6 years) is sample 86, whose hold SNM of 251.3 mV is near the mean of 245.4 mV, with 19 of its 20 stages censored (tte runs of 317d6ce, doc/notes/retention-untested-paths.md). The bench prints for every sample whether its figure is an estimate or a bound, how many stages were censored and where the walk stopped. A figure is a bound only where a stage of its own chain was censored or the walk stopped short of the flip.

The 256-bit figure takes the exponential law of a rare escape, 4.1e-4 times the model's mean time to error, and the cell's 10th percentile is 0.105 times it. An escape over a barrier many kT high does not depend on how long the cell has waited, so its time to error is exponential. "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Section III, Fig. 3) reports a log-normal. That spread also arises from the Eq. 4 product of one-draw loop-exit counts alone, so it depends on the walk's decrement and budget as well as on the cell. We take the log-normal only where several walks of a sample each reach the flip with no censored stage, and then only when it gives the smaller figure. The tte bench walks once a sample, so its figures take the exponential law alone. The model's scale is pinned to ngspice: its rms node noise and noise corner at the hold state lie within 8.1 % (4.9 to 8.1) of .noise of the same sample on all 200 samples (the project's row tte_noise_scale, 20 %). The model's mean current equals the swept current at every point of its rate table, so its data-retention voltage meets the butterfly's by construction; the drv_agreement row checks the rate table and the list of devices that carry current in sleep.

The project's own rows hold the blocks where matching matters, each over 200 fixed-seed mismatch samples, every sample within its limit, and the budgets of the power modes. The limits are the design's budgets, with the reason for each in signoff/rf16x16.toml.

| Row | Limit | Figure | Source | Corner | Run |
|---|---|---|---|---|---|
| Cell write through rf_wdrv, wordline to the cell settled, 1.2 ns wordline pulses (cell_write_flip) | 0.6 ns | 0.343 ns (worst of 400 samples, 0.252 to 0.343) | schematic cell, extracted rf_wdrv, line loads of the drawn array | sf, 70 C and ss, 0 C, 1.08 V | CI, cell_write |
| rbl droop under the half-keeper, 16 stacks leaking, 200 ns (rdcol_keeper_droop) | 100 mV | 0.90 mV (0.57 to 0.90) (worst of 200) | schematic cells, extracted rf_rdcol, as above | ff, 1.32 V, 70 C | CI, rdcol_keeper |
| One read stack against the keeper, rwl to dout (rdcol_sense_time) | 1.0 ns | 0.814 ns (0.710 to 0.814) (worst of 200) | as above | ss, 1.08 V, 0 C | CI, rdcol_sense |
| Model noise against ngspice .noise (tte_noise_scale) | 20 % | 8.1 % (4.9 to 8.1) | model and schematic cell | tt, 70 C | CI, tte |
| Wake-up, W0 to the first edge whose requests are executed (wake_up_cycles) | 1 cycle | 1 at each corner | extracted | tt, ss, ff, sf, fs | CI, pattern |
| vdda below vdd when slp falls after W0 (wake_shortfall) | 24 mV | 4.84 mV | extracted | ss, 1.08 V, 0 C | CI, pattern |
| Header inrush between W0 and W1 (wake_peak_current) | 5 mA | 3.29 mA (the vdd pin peaks at 8.70 mA in the wake-up and 9.59 mA in active cycles) | extracted, gear | ff, 1.32 V, 0 C | CI, wake |
| vdda below vdd with both ports every cycle (header_droop, header_droop_cold) | 20 mV | 9.67 mV at ss, 14.44 mV at ff, 70 C, 6.26 mV at ff, 0 C | extracted | ss, 0 C; ff, 70 C; ff, 0 C | CI, pattern and wake |
| vdda below vret from E2 until it is back on the header, through the wake-up's dip (retention_vdda_low) | 10 mV | 3.17 mV (3.41 mV with gear, recorded on the design of 8635947) | extracted | ff, 1.32 V, 70 C | CI, pattern |
| Word written with the sleep request, read at W1, then both ports every cycle (wake_errors) | 0 | 0 of 80 | extracted, gear | ff, 1.32 V, 0 C | CI, wake |
| Whole retention current with the clock running at 125 MHz (retention_current_clocked) | 20 uA | 8.73 uA | extracted | ff, 1.32 V, 70 C | CI, sleep |
| rf_pwrsw alone: header leakage into vdda at 0.6 V (pwrsw_header_leakage) | 50 nA | 16.6 nA | schematic switch, extracted array | ff, 1.32 V, 70 C | CI, pwrsw |
| rf_pwrsw alone: largest vret current while vdd ramps from 0 in 10 us (pwrsw_vret_powerup) | 1 uA | 0.0098 uA | as above | ff, 70 C | CI, pwrsw |
| Write hold, from the fall of the wordline of the row written before to the first write bitline moving, both at 50 %, writes back to back at an even duty cycle (write_hold) | 1.2 ns | 2.64 ns at ss (2.64 to 3.39 over the five corners) | extracted | tt, ss, ff, sf, fs | CI, pattern |
| Write data latch hold, each driver's wleb at 90 % to its own wd line at 50 %, after the rising edge of such a write (write_latch_hold) | 0.035 ns | 0.092 ns at ff, 70 C (0.092 to 0.179) | extracted | tt, ss, ff, sf, fs | CI, pattern |
| Largest move of a write driver's latch node between the rising and the falling edge of such a write (write_latch_keep) | 300 mV | 66.2 mV at tt (52.7 to 66.2) | extracted | tt, ss, ff, sf, fs | CI, pattern |
| rf_pwrsw alone: vdda below the lower supply at either switchover (pwrsw_switch_shortfall) | 10 mV | 3.5 mV at ff (2.1 to 3.5 mV over the five corners) | as above | every corner | CI, pwrsw |
| Array in its intended state at the first output point of every macro deck (pattern_start_off and start_split, and the same for read_access, sleep, power and wake) | 0 cells off, 500 mV | 0 cells off at every run, smallest q - qb equal to vdd (1080 to 1320 mV) | extracted | the corners of each bench's rows | CI |
| rf_array alone: drc, lvs, and vdda current at 0.6 V (array_sleep_current) | 0 markers, a match, 500 nA | no marker, match, 120.7 nA | extracted array | ff, 70 C | CI, signoff/rf_array.toml |
| rf_rdcol alone: drc, lvs, one read stack against the keeper, rwl to dout (rdcol_sense_extracted) | 0 markers, a match, 1.0 ns | no marker, match (17 devices), 0.760 ns (0.670 ns on the schematic) | extracted rf_rdcol, schematic cells | ss, 1.08 V, 0 C | CI, signoff/rf_rdcol.toml |
| rf_wdrv alone: drc, lvs, cell write through the driver (cell_write_extracted) | 0 markers, a match, 0.6 ns | no marker, match (22 devices), 0.274 ns (0.273 ns on the schematic) | extracted rf_wdrv, schematic cells | sf, 1.08 V, 70 C | CI, signoff/rf_wdrv.toml |
| rf_rowdec alone: drc, lvs, write wordline rise 10 to 90 % (rowdec_wordline_rise) | 0 markers, a match, 0.25 ns | no marker, match (160 devices), 0.117 ns (0.064 ns on the schematic) | extracted rf_rowdec and array | ss, 1.08 V, 0 C | CI, signoff/rf_rowdec.toml |

The six planted faults were caught in the same run: rf_pwrsw's header gate driver pulled up from vret (pwrsw_header_leakage, 659,882 nA), the read select device wired to qb (drv_agreement), an asynchronous clear of the write registers and the sequencer's slp raised at the rising edge of E1 (both logic_failures), the array's middle tap column left out (drc, in signoff/rf_array.toml), and rf_wdrv's substrate tie left out (LU.b, in signoff/rf_wdrv.toml).

The pattern writes the checkerboard to consecutive rows in consecutive cycles, each cycle reading back the row written in the cycle before, and three of the writes follow a cycle with wen low, another waddr and inverted wdata. It then reads every row while writing the inverse to the same row in the same cycle, and requests sleep together with the last of those reads and writes, which must both be executed. The read and write sampled at E1 must both be ignored, dout must hold through the entry and through retention, the clock stops for 400 ns in retention while vdda settles on vret, and after the one-cycle wake-up every row is read back. The wake bench adds the cold fast corner. The recorded runs and the corner crossings are in doc/records.md. The datasheet (doc/datasheet.md) has the pins, the timing, the power modes, the plots and the layout.

### Changes against the last release

The figures of this release are against those of the last one (its README's table, CI of 662c5fd).

- The 16 write data latches left rf_ctrl. The write data registers drive wd straight to the write drivers, and each driver latches its bit in a transmission-gate latch of its own, open while wle is high (doc/notes/rf_wdrv.md). wle comes from a copy of the core clock gate's NAND2 in rf_pwrseq, so it closes the latches a gate after clk rises, ahead of the registers' clock to Q. The power bench on its scattered rows reads 0.570 mW against 0.629 mW, so the active-power row is met and leaves signoff/pending (doc/notes/active-power-scattered-addresses.md, third attempt).
- rf_wdrv's leaf grew from 3.69 x 7.24 to 3.69 x 9.84 um for its latch row, and lvs matches 22 devices instead of 14. cell_write now moves d while the driver's latch is closed and the wordline is still high, so a latch that lets the data through leaves the second write nothing to flip.
- The write hold is measured on the write bitlines (2.64 ns at ss against 2.61 ns on the wd lines before), and two rows hold the latches at every pattern corner: each driver's wleb at 90 % at least 0.035 ns ahead of its own wd (0.092 ns at ff, 70 C) and each latch node within 300 mV of its level until the falling edge (66.2 mV at tt). The sign-off timing holds every wd pin to move after the falling wle and the drivers' local inverters. The last bitline settles 0.570 ns before wwl rises at ff, 70 C, where the last wd line led it by 0.494 ns.
- clk_core drives 34 clock pins instead of 50. clk to rd_en at ss, 0 C fell from 0.764 to 0.729 ns and the read access from 1.954 to 1.914 ns. The runs do not separate how much of that comes from the lighter clk_core. The setup and hold slacks of the routed rf_ctrl are 0.117 and 0.085 ns (0.094 and 0.072 before), and vdda's droop with both ports every cycle is 9.67 mV at ss and 14.44 mV at ff, 70 C (10.47 and 15.86 before).
- The flow's own synthesis now maps the sequencer's state enable through a NOR4, so sleep's setup at the pins grew from 0.29 to 0.40 ns at the slow corner, and the datasheet gives 0.45 ns.
- An independent review of the change found seven cases (doc/design_review.rst, W1 to W7), each mended or answered before it landed.

signoff/pending holds three open items of the project's own: the script of our own for two of the kit's rules (not built, since signoff's drc holds them), the seams of the drawn periphery against the array, which are drawn and checked only with the assembled macro, and the CPU budget of CI, which this version exceeds (see CPU time). Every row of the specification is met.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and the drawn array's DRC, LVS and extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

There are five configurations. signoff/rf16x16.toml holds every locked row of the specification and the project's own rows, and simulates the whole macro with the extracted array, read columns, write drivers and row decoders, the schematic rf_pwrsw and the routed rf_ctrl. Its benches are plain ngspice decks, and three commands: tte (the retention model on one mismatch sample of rf_bitcell), logic_bench (the self-checking bench and reset test of rf_ctrl and rf_pwrseq in Icarus) and logic_flow (the timing and router violations of the routed rf_ctrl). It plants four faults: rf_pwrsw's header gate driver pulled up from vret instead of vdd, the read select device wired to qb, an asynchronous clear of the write registers, and the sequencer's slp raised at the rising edge of E1. The read latch's enables swapped in rf_rdcol's schematic, the circuit fault of the last release, no longer reaches the macro, which now simulates the drawn read column, so a slip in rf_pwrsw, still a schematic, took its place. signoff/rf_array.toml judges the drawn array alone: drc, lvs, pex, its vdda current in sleep, and the planted missing-tap fault. signoff/rf_rdcol.toml, rf_wdrv.toml and rf_rowdec.toml judge each drawn block of the periphery alone, with drc, lvs, pex and one row on the extracted block: the sense time of one read column against the keeper at ss, the cell write through one write driver at sf, and the write wordline's rise through the decoder at ss. rf_wdrv.toml plants a write driver whose substrate tie is left out, caught by LU.b.

The specification asks for a script of our own that measures the latch-up rule LU.b and the wide-metal spacing rules. signoff's drc runs the kit's main deck, which holds LU.b and the wide-metal rules (M1.e, Mn.e and the TopMetal2 spacing), and the project writes no check that signoff makes, so that script is not built. It stays in signoff/pending as rf_array_rules. The planted fault that leaves out the middle tap column shows LU.b caught by signoff's drc.

## Set-up and commands

Two commands do all the set-up on a fresh chip machine (they install the Debian and Python packages that the project uses, numba among them, and check that ngspice and its shared library, Yosys, Icarus, OpenROAD and its flow, signoff and the kit are there):

| Command | What it does |
|---|---|
| `bash scripts/main_job.sh` | Builds rf_ctrl and the array, then writes two rows of the whole macro and reads them back at the typical corner (read_access) |
| `bash .ci/run` | Builds everything from source and runs the test command, `make test` (pytest, then `signoff run` on each configuration in signoff/) |

While designing, one bench runs at one corner with `make sim BENCH=read_access CORNER=ss`, which calls `signoff sim signoff/rf16x16.toml BENCH --corner CORNER --samples 0`.

| Make target | View |
|---|---|
| `rf_ctrl` | build/rf_ctrl/rf_ctrl.spice, the kit-cell netlist that Yosys maps from rtl/rf_ctrl.sv and rtl/rf_pwrseq.sv |
| `flow` | rf_ctrl placed, clocked and routed by the kit's stock OpenROAD flow (logic/flow/run_flow.sh), in build/flow |
| `rf_ctrl_routed` | build/rf_ctrl/rf_ctrl_routed.spice, the routed netlist with each net's wire capacitance, which the macro benches simulate |
| `pin-timing` | setup and hold of every input at its pins, from the routed rf_ctrl at slow and fast with a 5 % derate (the datasheet's input timing) |
| `model` | the retention model's numba kernels, compiled ahead of time for a generic CPU |
| `layout` | build/layout/rf_array.gds, rf_rdcol.gds, rf_wdrv.gds and rf_rowdec.gds from layout/draw_array.py, draw_rdcol.py, draw_wdrv.py and draw_rowdec.py (never committed) |
| `netlists` | ip/rf_array.spice and ip/rf16x16.spice from ip/make_netlists.py |
| `benches` | the whole-macro decks (pattern, read_access, sleep, power, wake, and the recorded keeper_2us, reset_in_write, read_setup, output_hold, stretched_retention, power_consecutive and the others of benches/records.toml) and the block decks (array_sleep, cell_write, rdcol_keeper, rdcol_sense, pwrsw) from benches/make_benches.py; benches/snm.sp is hand-written, and so are the switch's parts of pwrsw, kept in the generator |
| `line-loads` | sizing/tables/line_loads.csv, the wire capacitance of every line of the drawn array from the extracted netlist that signoff simulates, which the block decks load their lines with |
| `tables` | sizing/tables/gmid.csv and fo4.csv from sizing/tables.py |
| `check-generated` | fails when a committed generated file differs from its generator |
| `unit` | pytest on tests/ |
| `test` | unit, then signoff run |
| `records` | the recorded runs of the design review, outside CI (doc/records.md) |
| `crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/records.md) |
| `read-setup` | reads with ren and raddr moving late before the edge, at seven setups at ss, outside CI (doc/records.md) |
| `tte-sweep` | TTE against vret and temperature for the worst of 200 samples, each point walked with 11 fixed seeds (median and spread), outside CI (doc/records.md) |
| `write-race` | the pattern at ff, 1.32 V, 0 C and at ss, 1.08 V, 0 C, with the write race's margins, outside CI (doc/records.md) |
| `wake-limits` | rst_n pulses of 2 and 8 ns in retention and a 3.3 ns clock high phase at W0, at ss, and retention with the clock stopped for 20 us at tt, outside CI (doc/records.md) |
| `vret-settle` | rf_pwrsw at ss with vret at 0.5, 0.6 and 0.65 V, outside CI (doc/records.md) |
| `power-corners` | active power at ss, ff (0 and 70 C), sf and fs, and on consecutive rows at tt, outside CI (doc/records.md) |
| `gear-check` | the pattern at ss and ff with gear and the wake bench with trapezoidal integration, against CI's runs, outside CI (doc/records.md) |
| `power-split` | the vdd current of the power bench at tt and of the sleep bench at ff and tt, split by block (benches/supply_split.py), outside CI (doc/records.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file: rf_bitcell, rf_rowdec, rf_wdrv, rf_rdcol and rf_pwrsw are hand-written; rf_array and the top rf16x16 are generated by make_netlists.py |
| rtl/, logic/ | rf_ctrl and the sequencer rf_pwrseq in SystemVerilog, their Yosys script, the script that writes SPICE from a netlist, the logic bench, and in flow/ the flow's configuration, constraints and timing scripts |
| rf16x16/ | The hold-SNM measurement, and in retention/ the retention model: rate tables, numba kernels, the walk, the ngspice runs of the cell and the tte bench |
| layout/ | The pitch module, and one gdstk script a drawn block: rf_bitcell, its tap column and rf_array; rf_rdcol; rf_wdrv; rf_rowdec |
| benches/ | The signoff benches (snm.sp is hand-written, the others are generated), the configuration of the recorded runs, the script that splits a run's supply current by block, and, in blocks/, the design decks of each block |
| sizing/ | The scripts and tables of gm/ID, leakage, gate capacitance, FO4 delay and the drawn array's line loads that every device size cites |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, and the planted faults in faults/ |
| doc/ | The datasheet, the floorplan of the drawn periphery, the design review table, the recorded runs and crossings, the plots and the design notes |

## CPU time

Measured on the run of .ci/run on a clean clone of commit 59ae727 (8 cores, one ngspice thread a run), with nothing else of ours on the machine. The total is the user and system time of the whole run, from /usr/bin/time. signoff's logs carry no CPU time, so each bench's figure is the wall time of its runs, from the time a deck was written to the time its log was last written, to the second. signoff ran at most one run a core, so that wall time is close to the CPU time. Each whole-macro run holds about 5,000 sg13_lv devices, and the extracted array, read columns, write drivers and decoders and the routed wires add about 10,000 capacitors.

| Bench | Runs | Wall time each | Total |
|---|---|---|---|
| pattern | 5 | 24.4 to 27.4 min | 128.2 min |
| read_access | 2 | 4.8 and 5.2 min | 9.9 min |
| power, sleep | 1 each | 6.3 and 5.7 min | 12.0 min |
| wake (gear) | 1 | 15.2 min | 15.2 min |
| pwrsw | 5 | 69 to 105 s | 7.4 min |
| snm | 1000 | under 1.2 s | 7.7 min (to the second, so rough) |
| tte | 400 | 2 to 6 s | 20.2 min |
| cell_write | 400 | 3 to 6 s | 31.7 min |
| rdcol_keeper, rdcol_sense | 200 each | under 3.2 s | 15.9 min |
| logic_bench, logic_flow | 1 each | about 1 s | under 0.1 min |
| the four faults of signoff/rf16x16.toml | | | 9.4 min of wall time on 8 cores |
| signoff/rf_array.toml, rf_rdcol.toml, rf_wdrv.toml, rf_rowdec.toml: drc, lvs, pex, their rows and faults | | | 5.2 min of wall time |

The whole of .ci/run took 52.6 minutes and 293.5 CPU minutes (17,274 s of user and 335 s of system time). This is over the budget of 130 CPU minutes and over the 30-minute aim, and it stays open in signoff/pending as ci_cpu_budget. On a 2-core machine 1.75 times slower the run would take about 257 minutes, over CI's 120.

signoff starts the benches in the order of their first rows. With the wake bench's rows after the mismatch rows and a fifth planted fault, CI of 7704714 (the same design) ran the wake bench last and each fault on one job: 63.3 minutes of wall time and 264.8 CPU minutes. The power-mode rows now come first among the project's rows, and the fifth fault is left out (doc/design_review.rst, W5), so the wake bench runs beside the pattern. The wall time fell by 10.7 minutes and the CPU time rose by 28.7 minutes, because the benches that now run beside the five pattern runs each took longer (cell_write 31.7 against 21.1 minutes, the two read-column benches 15.9 against 9.9, wake 15.2 against 12.5), while the pattern took 128.2 against 125.8. The machine's eight cores slow one another down when all are busy, and the CPU time follows how many heavy runs overlap.

The last release (662c5fd) took 51.4 minutes and 252.3 CPU minutes when it landed. Run again on a clean clone on the same machine right after this release's run, with nothing else of ours running, it took 63.2 minutes and 308.4 CPU minutes (18,145 s of user and 359 s of system time), and ended in SIGNOFF OPEN for rf16x16 with its active-power row failing at 0.629 mW, and in SIGNOFF PASS for the other four. The machine ran the same work a fifth slower than on the day that release landed. Against that run, this release's run of 59ae727 takes 16.7 % less wall time and 4.8 % less CPU time. Its pattern took 147.0 minutes over its five corners, against 125.8 for this design in the run of 7704714, which had the same order of benches, so the drivers' latches take 14 % off the pattern on the same day.

The pattern sets both the wall time and most of the CPU time. Every macro deck holds the array's start state with .ic (doc/notes/bench-array-start-state.md), the drawn periphery adds its extracted wire, and the decks save the 512 storage nodes for the start-state check. The wake bench runs with gear for the switch's rows. The pattern, 56 cycles with a 400 ns retention, was already cut to what its rows need (doc/notes/pattern-bench-cpu.md); a shorter pattern, or a wake bench whose rows move into the pattern, is the next step.
