# rf16x16

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, built as a hard macro for the always-on domain of a microcontroller on IHP SG13G2 from sg13_lv MOS. It runs at 125 MHz from 1.08 to 1.32 V and 0 to 70 C. In retention the array alone holds its data at 0.6 V, while the periphery stays on vdd. The macro takes vdd and a retention supply vret and switches the array's own supply vdda between them itself, through a PMOS header and an NMOS retention switch. A sequencer turns the sleep pin into a plain request, answers on a ready pin, and wakes the macro up in one cycle. The cell is an 8T cell whose read stack never loads the storage nodes, so the cross-coupled pair is sized for sleep leakage and hold stability alone. Its retention is judged by a thermal-noise time-to-error model in Python with numba, whose rates are the cell's own ngspice DC currents and whose noise is held to ngspice's .noise of the same cell.

Every analog block is hand-written SPICE of sg13_lv transistors. The control logic and the sequencer are SystemVerilog, taken through the kit's OpenROAD flow, and every macro bench simulates the routed netlist as the kit's transistors, with the wire capacitance of each routed net. The array is drawn by a short gdstk script (layout/draw_array.py), passes the kit's DRC, LVS and extraction on its own, and is simulated extracted. The other periphery is schematic, with wire loads estimated at the drawn array's 0.25 fF/um.

## Block diagram

```
      clk rst_n sleep   raddr[3:0] ren     waddr[3:0] wdata[15:0] wen
            |                |                      |
   +--------v----------------v----------------------v----------------+
   | rf_ctrl (kit standard cells)                                    | ready
   |   rf_pwrseq: states, slp, clock gate of clk_core, ready --------+------>
   |   read latches, read clock gate: ra, rd_en, le, pre_b           |
   |   write registers and latches, replica-clocked gate: wa, wr_en  |
   +----+-------------------+---------------------+-----------+------+
        | ra, rd_en         | wa, wr_en           | wd[15:0]  | le, pre_b, slp, hdr_en, ret_en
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

Every transistor figure comes from ngspice with the kit's corner models. "Extracted" is the array extracted from its drawn layout with rf_ctrl (rf_pwrseq inside it) as routed by the flow and the other periphery as schematic; signoff prints such rows as "met on the schematic", since part of each bench has no layout. The hold SNM, the retention model and the mismatch rows run on the schematic cell and blocks. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 3622dbb, on 8 cores, which ended in SIGNOFF PASS for both configurations. The run of a49c61c before it, whose design and benches are the same, gave the same figures.

| Row of the specification | Limit | Figure | Source | Corner | Run |
|---|---|---|---|---|---|
| Pattern at 125 MHz, wrong bits, typical corner | 0 | 0 of 832 | extracted | tt | CI, pattern |
| Pattern at 125 MHz, wrong bits, every corner | 0 | 0 of 832 at each | extracted | tt, ss, ff, sf, fs | CI, pattern |
| Read access, clock rise to dout at 50 % | 3.5 ns | 1.836 ns | extracted | ss, 1.08 V, 0 C (1.824 ns at 70 C) | CI, read_access |
| Read access, stretch | 2.5 ns | 1.836 ns, met | extracted | as above | CI, read_access |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | 205.5 mV (233.9 - 4 x 7.10) | schematic cell | worst mean (fs) and worst sigma (sf) | CI, snm |
| Array sleep current at 0.6 V | 500 nA | 120.5 nA | extracted | ff, 1.32 V, 70 C | CI, sleep |
| Active power at 125 MHz and 1.2 V | 0.6 mW | 0.566 mW | extracted | tt | CI, power |
| 10th-percentile TTE of 256 bits at 0.6 V, worst of 200 samples | 10 years | at least 1.02e6 years (a bound) | model | tt, 70 C | CI, tte |
| Model DRV against the DC butterfly, worst of 200 samples | 20 mV | 0.57 mV (equal by construction, see Retention in the datasheet) | model and schematic cell | tt, 70 C | CI, tte |
| 10th-percentile TTE of 256 bits at 0.5 V, stretch | 10 years | at least 1.00e6 years (a bound) | model | tt, 70 C | CI, tte |
| Logic bench failures | 0 | 0 of 19,371 checks on the RTL and on the mapped netlist | Icarus | | CI, logic_bench |
| Unknown outputs after reset | 0 | 0 | Icarus | | CI, logic_bench |
| Setup slack of the routed rf_ctrl, 5 % derate | 0 ns | 0.105 ns | routed | slow 1.08 V 125 C and fast 1.32 V -40 C | CI, logic_flow |
| Hold slack, as above | 0 ns | 0.078 ns | routed | as above | CI, logic_flow |
| Router violations of the routed rf_ctrl | 0 | 0 | routed | | CI, logic_flow |

The TTE figures are lower bounds on all 200 samples. With fF nodes nearly every stage of the walk is censored at 0.6 V (19 to 21 of the 20 to 22 stages walked). Each censored stage is bounded so that all of them hold together at 95 %, and the walk stops once the 256-bit figure passes 10^6 years, as the plan asks. The bench prints for every sample whether its figure is an estimate or a bound, how many stages were censored and where the walk stopped. A figure is a bound only where a stage of its own chain was censored or the walk stopped short of the flip.

The 256-bit figure takes the exponential law of a rare escape, 4.1e-4 times the model's mean time to error, and the cell's 10th percentile is 0.105 times it. An escape over a barrier many kT high does not depend on how long the cell has waited, so its time to error is exponential. "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Section III, Fig. 3) reports a log-normal. That spread also arises from the Eq. 4 product of one-draw loop-exit counts alone, so it depends on the walk's decrement and budget as well as on the cell. We take the log-normal only where several walks of a sample each reach the flip with no censored stage, and then only when it gives the smaller figure. The tte bench walks once a sample, so its figures take the exponential law alone. The model's scale is pinned to ngspice: its rms node noise and noise corner at the hold state lie within 8.1 % (4.9 to 8.1) of .noise of the same sample on all 200 samples (the project's row tte_noise_scale, 20 %). The model's mean current equals the swept current at every point of its rate table, so its data-retention voltage meets the butterfly's by construction; the drv_agreement row checks the rate table and the list of devices that carry current in sleep.

The project's own rows hold the blocks where matching matters, each over 200 fixed-seed mismatch samples, every sample within its limit, and the budgets of the power modes. The limits are the design's budgets, with the reason for each in signoff/rf16x16.toml.

| Row | Limit | Figure | Source | Corner | Run |
|---|---|---|---|---|---|
| Cell write through rf_wdrv, wordline to the cell settled (cell_write_flip) | 1.0 ns | 0.358 ns (400 samples, 0.255 to 0.358) (worst of 400 samples) | schematic, line loads of the drawn array | sf, 70 C and ss, 0 C, 1.08 V | CI, cell_write |
| rbl droop under the half-keeper, 16 stacks leaking, 200 ns (rdcol_keeper_droop) | 100 mV | 1.13 mV (0.71 to 1.13) (worst of 200) | schematic, as above | ff, 1.32 V, 70 C | CI, rdcol_keeper |
| One read stack against the keeper, rwl to dout (rdcol_sense_time) | 1.0 ns | 0.728 ns (0.615 to 0.728) (worst of 200) | schematic, as above | ss, 1.08 V, 0 C | CI, rdcol_sense |
| Model noise against ngspice .noise (tte_noise_scale) | 20 % | 8.1 % (4.9 to 8.1) | model and schematic cell | tt, 70 C | CI, tte |
| Wake-up, W0 to the first edge whose requests are executed (wake_up_cycles) | 1 cycle | 1 at each corner | extracted | tt, ss, ff, sf, fs | CI, pattern |
| vdda below vdd when slp falls after W0 (wake_shortfall) | 24 mV | 4.9 mV | extracted | ss, 1.08 V, 0 C | CI, pattern |
| Header inrush between W0 and W1 (wake_peak_current) | 5 mA | 3.30 mA (the vdd pin peaks at 8.26 mA in the wake-up and 9.54 mA in active cycles) | extracted | ff, 1.32 V, 0 C | CI, wake |
| vdda below vdd with both ports every cycle (header_droop, header_droop_cold) | 20 mV | 12.2 mV at ss, 15.9 mV at ff, 70 C, 14.8 mV at ff, 0 C | extracted | ss, 0 C; ff, 70 C; ff, 0 C | CI, pattern and wake |
| vdda below vret from E2 to W0 (retention_vdda_low) | 10 mV | 0.05 mV | extracted | ff, 1.32 V, 70 C | CI, pattern |
| Word written with the sleep request, read at W1, then both ports every cycle (wake_errors) | 0 | 0 of 80 | extracted | ff, 1.32 V, 0 C | CI, wake |
| Whole retention current with the clock running at 125 MHz (retention_current_clocked) | 20 uA | 8.96 uA (1.64 uA with the clock stopped) | extracted | ff, 1.32 V, 70 C | CI, sleep |
| rf_pwrsw alone: header leakage into vdda at 0.6 V (pwrsw_header_leakage) | 50 nA | 16.6 nA | schematic switch, extracted array | ff, 1.32 V, 70 C | CI, pwrsw |
| rf_pwrsw alone: largest vret current while vdd ramps from 0 in 10 us (pwrsw_vret_powerup) | 1 uA | 0.0098 uA | as above | ff, 70 C | CI, pwrsw |
| rf_pwrsw alone: vdda below the lower supply at either switchover (pwrsw_switch_shortfall) | 10 mV | 3.5 mV at ff (2.1 to 3.5 mV over the five corners) (worst corner) | as above | every corner | CI, pwrsw |
| rf_array alone: drc, lvs, and vdda current at 0.6 V (array_sleep_current) | 0 markers, a match, 500 nA | no marker, match, 120.7 nA | extracted array | ff, 70 C | CI, signoff/rf_array.toml |

The five planted faults were caught in the same run: the read latch's enables swapped (read_access), the read select device wired to qb (drv_agreement), an asynchronous clear of the write registers and the sequencer's slp raised at the rising edge of E1 (both logic_failures), and the array's middle tap column left out (drc, in signoff/rf_array.toml).

The pattern writes the checkerboard to consecutive rows in consecutive cycles, each cycle reading back the row written in the cycle before, and three of the writes follow a cycle with wen low, another waddr and inverted wdata. It then reads every row while writing the inverse to the same row in the same cycle, and requests sleep together with the last of those reads and writes, which must both be executed. The read and write sampled at E1 must both be ignored, dout must hold through the entry and through retention, the clock stops for 400 ns in retention while vdda settles on vret, and after the one-cycle wake-up every row is read back. The wake bench adds the cold fast corner. The recorded runs and the corner crossings are in doc/records.md. The datasheet (doc/datasheet.md) has the pins, the timing, the power modes, the plots and the layout.

### Margins that shrank

- Read access at ss, 0 C grew from 1.674 to 1.836 ns. The sequencer's clock gate (a NAND2 and an inv_8 in place of a buf_8) adds about 0.09 ns from clk to rd_en, and the predecoder lines' and read lines' wire, now taken from the drawn array's 0.25 fF/um, adds the rest (the datasheet gives the split). It stays inside the 2.5 ns stretch row, and is 0.34 ns the plan's 1.5 ns target.
- Active power at tt grew from 0.517 to 0.566 mW, 6 % under its 0.6 mW row. The sequencer's clock pins and the clock gate take most of the rise, the wire loads at 0.25 fF/um and the predecoder line wire the rest. By block (recorded run, make power-split): rf_ctrl with rf_pwrseq 0.385 mW, the write drivers 0.073 mW, the read columns 0.072 mW, the two decoders 0.033 mW and rf_pwrsw with the array 0.004 mW.
- The block benches now load their lines with the drawn array's extracted wire: cell_write at ss, nominal, went from 0.294 to 0.319 ns and rdcol_sense from 0.560 to 0.671 ns (crossings in doc/records.md), against rows of 1 ns.
- The routed rf_ctrl's hold slack fell from 0.155 to 0.078 ns, because clk_core now arrives later through the clock gate. The input hold at the pins grew to 0.25 ns for raddr, wen, waddr and wdata (datasheet, input timing), and the benches launch their inputs 0.5 ns after the source clock edge, a flip-flop's clock to Q and its wire.

signoff/pending holds three open items of the project's own, none a row of the specification: the script of our own for two of the kit's rules (not built, since signoff's drc holds them), an independent review of the layout plan (not held), and the CPU budget of CI, which this version exceeds (see CPU time).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and the drawn array's DRC, LVS and extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

There are two configurations. signoff/rf16x16.toml holds every locked row of the specification and the project's own rows, and simulates the whole macro with the extracted array, rf_pwrsw and the routed rf_ctrl. Its benches are plain ngspice decks, and three commands: tte (the retention model on one mismatch sample of rf_bitcell), logic_bench (the self-checking bench and reset test of rf_ctrl and rf_pwrseq in Icarus) and logic_flow (the timing and router violations of the routed rf_ctrl). It plants four faults: the read latch's enables swapped, the read select device wired to qb, an asynchronous clear of the write registers, and the sequencer's slp raised at the rising edge of E1. signoff/rf_array.toml judges the drawn array alone: drc, lvs, pex, its vdda current in sleep, and the planted missing-tap fault.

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
| `layout` | build/layout/rf_array.gds from layout/draw_array.py (never committed) |
| `netlists` | ip/rf_array.spice and ip/rf16x16.spice from ip/make_netlists.py |
| `benches` | the whole-macro decks (pattern, read_access, sleep, power, wake, and the recorded keeper_2us, reset_in_write, read_setup, output_hold and stretched_retention) and the block decks (array_sleep, cell_write, rdcol_keeper, rdcol_sense, pwrsw) from benches/make_benches.py; benches/snm.sp is hand-written, and so are the switch's parts of pwrsw, kept in the generator |
| `line-loads` | sizing/tables/line_loads.csv, the wire capacitance of every line of the drawn array from the extracted netlist that signoff simulates, which the block decks load their lines with |
| `tables` | sizing/tables/gmid.csv and fo4.csv from sizing/tables.py |
| `check-generated` | fails when a committed generated file differs from its generator |
| `unit` | pytest on tests/ |
| `test` | unit, then signoff run |
| `records` | the recorded runs of the design review, outside CI (doc/records.md) |
| `crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/records.md) |
| `read-setup` | reads with ren and raddr moving late before the edge, at seven setups at ss, outside CI (doc/records.md) |
| `tte-sweep` | TTE against vret and temperature for the worst of 200 samples, outside CI (doc/records.md) |
| `power-split` | the vdd current of the power bench at tt and of the sleep bench at ff and tt, split by block (benches/supply_split.py), outside CI (doc/records.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file: rf_bitcell, rf_rowdec, rf_wdrv, rf_rdcol and rf_pwrsw are hand-written; rf_array and the top rf16x16 are generated by make_netlists.py |
| rtl/, logic/ | rf_ctrl and the sequencer rf_pwrseq in SystemVerilog, their Yosys script, the script that writes SPICE from a netlist, the logic bench, and in flow/ the flow's configuration, constraints and timing scripts |
| rf16x16/ | The hold-SNM measurement, and in retention/ the retention model: rate tables, numba kernels, the walk, the ngspice runs of the cell and the tte bench |
| layout/ | The gdstk script that draws rf_bitcell and its tap column and tiles them into rf_array |
| benches/ | The signoff benches (snm.sp is hand-written, the others are generated), the configuration of the recorded runs, the script that splits a run's supply current by block, and, in blocks/, the design decks of each block |
| sizing/ | The scripts and tables of gm/ID, leakage, gate capacitance, FO4 delay and the drawn array's line loads that every device size cites |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, and the planted faults in faults/ |
| doc/ | The datasheet, the design review table, the recorded runs and crossings, the plots and the design notes |

## CPU time

Measured on the run of .ci/run on a clean clone of commit 3622dbb (8 cores, one ngspice thread a run, nothing else running on the machine). The total is the user and system time of the whole run, from /usr/bin/time. signoff's logs carry no CPU time, so each bench's figure is the wall time of its runs, from the time a deck was written to the time its log was last written, to the second. signoff ran at most one run a core, so that wall time is close to the CPU time. Each whole-macro run holds about 4,700 sg13_lv devices (1,776 of them in the routed rf_ctrl with rf_pwrseq), and the extracted array and the routed wires add about 8,200 capacitors.

| Bench | Runs | Wall time each | Total |
|---|---|---|---|
| pattern | 5 | 15.1 to 16.6 min | 79.0 min |
| read_access | 2 | 2.4 min each | 4.7 min |
| power, sleep, wake | 1 each | 2.9, 2.9 and 4.1 min | 9.9 min |
| pwrsw | 5 | 35 to 45 s | 3.5 min |
| snm | 1000 | under 1 s | 5.1 min (to the second, so a floor) |
| tte | 400 | 1 to 5 s | 15.0 min |
| cell_write | 400 | 1 to 3 s | 10.6 min |
| rdcol_keeper, rdcol_sense | 200 each | under 2 s | 6.4 min |
| logic_bench, logic_flow | 1 each | about 1 s | under 0.1 min |
| the four faults of signoff/rf16x16.toml | | | 4.5 min of wall time on 8 cores |
| signoff/rf_array.toml: drc, lvs, pex, array_sleep, the missing-tap fault | | about 40 s in all | 0.7 min |

The whole of .ci/run took 27.0 minutes and 154.6 CPU minutes (9,055 s of user and 219 s of system time), with 201 pytest tests passed and SIGNOFF PASS for rf16x16 and rf_array. This is over the budget of 130 CPU minutes, and it stays open in signoff/pending as ci_cpu_budget. The run of a49c61c before it took 28.5 minutes and 164.9 CPU minutes with the same benches, and the run of e88d2aa after it, which changes only the generated-file line of the pwrsw deck, gave the same figures in 27.8 minutes and 162.6 CPU minutes. On a machine 1.75 times slower the run would take about 47 minutes on 8 cores, and on 2 cores about 77 minutes, but about 135 minutes on 2 cores of the slower machine, over CI's 120.

The pattern sets both the wall time and most of the CPU time. With the sequencer it has 56 cycles and a 400 ns retention with the clock stopped, against 58 cycles before, and a whole-macro Newton iteration costs about 20 % more than before the power modes (31 against 26 ms on one core). We cut what we could without easing a row: the quiet stretches take a 2 ns largest step (doc/notes/ngspice-quiet-step.md), the array's state is led by .nodeset, which made each iteration 36 % cheaper than .ic (doc/notes/bench-array-metastable-start.md), pins are driven without kit buffers, reset ends in the first cycle, the pattern requests sleep with its last access and drops a redundant read, and the wake bench runs at the one corner that the pattern does not cover. Running the eight simulations of CI side by side costs about 10 % against one at a time (82 against 74 s of device evaluation on a 40 ns cut of the pattern), so fewer cores would not cut the total. The first run of this version, with other runs of ours on the machine, took 34 minutes and 170 CPU minutes.
