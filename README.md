# rf16x16

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, built as a hard macro for the always-on domain of a microcontroller on IHP SG13G2 from sg13_lv MOS. It runs at 125 MHz from 1.08 to 1.32 V and 0 to 70 C. In sleep the array alone holds its data at 0.6 V on its own supply (vdda), while the periphery stays on vdd. The cell is an 8T cell whose read stack never loads the storage nodes, so the cross-coupled pair is sized for sleep leakage and hold stability alone. Its retention is judged by a thermal-noise time-to-error model in Python with numba, tied to the transistors through the data-retention voltage.

Every analog block is hand-written SPICE of sg13_lv transistors. The control logic is SystemVerilog, taken through the kit's OpenROAD flow, and every macro bench simulates the routed netlist as the kit's transistors, with the wire capacitance of each routed net. The array is drawn by a short gdstk script (layout/draw_array.py), passes the kit's DRC, LVS and extraction on its own, and is simulated extracted. The other periphery is schematic with estimated wire loads.

## Block diagram

```
      clk rst_n sleep   raddr[3:0] ren     waddr[3:0] wdata[15:0] wen
            |                |                      |
   +--------v----------------v----------------------v----------------+
   | rf_ctrl (kit standard cells)                                    |
   |   read latches, read clock gate: ra, rd_en, le, pre_b           |
   |   write registers and latches, replica-clocked gate: wa, wr_en  |
   +----+-------------------+---------------------+-----------+------+
        | ra, rd_en         | wa, wr_en           | wd[15:0]  | le, pre_b, slp
   +----v------+       +----v------+       +------v------+    |
   | rf_rowdec |       | rf_rowdec |       | rf_wdrv x16 |    |
   +----+------+       +----+------+       +--+-------+--+    |
        | rwl[15:0]         | wwl[15:0]       | wbl   | wblb  |
   +----v-------------------v-----------------v-------v--+    |
   | rf_array: 16 x 16 rf_bitcell on vdda                |    |
   +-------------------------+---------------------------+    |
                             | rbl[15:0]                      |
                      +------v------+ <-----------------------+
                      | rf_rdcol x16|  precharge, half-keeper, sleep clamp,
                      +------+------+  skewed sense, latch, output inverter
                             v dout[15:0]
```

## Results

Every transistor figure comes from ngspice with the kit's corner models. "Extracted" is the array extracted from its drawn layout with rf_ctrl as routed by the flow and the other periphery as schematic; signoff prints such rows as "met on the schematic", since part of each bench has no layout. The hold SNM, the retention model and the mismatch rows run on the schematic cell and blocks. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 538b370, on 8 cores, which ended in SIGNOFF PASS for both configurations.

| Row of the specification | Limit | Figure | Source | Corner | Run |
|---|---|---|---|---|---|
| Pattern at 125 MHz, wrong bits, typical corner | 0 | 0 of 848 | extracted | tt | CI, pattern |
| Pattern at 125 MHz, wrong bits, every corner | 0 | 0 of 848 at each | extracted | tt, ss, ff, sf, fs | CI, pattern |
| Read access, clock rise to dout at 50 % | 3.5 ns | 1.674 ns | extracted | ss, 1.08 V, 0 C (1.655 ns at 70 C) | CI, read_access |
| Read access, stretch | 2.5 ns | 1.674 ns, met | extracted | as above | CI, read_access |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | 205.5 mV (233.9 - 4 x 7.10) | schematic cell | worst mean (fs) and worst sigma (sf) | CI, snm |
| Array sleep current at 0.6 V | 500 nA | 120.7 nA | extracted | ff, 1.32 V, 70 C | CI, sleep |
| Active power at 125 MHz and 1.2 V | 0.6 mW | 0.517 mW (vdd 0.512, vdda 0.005) | extracted | tt | CI, power |
| 10th-percentile TTE of 256 bits at 0.6 V, worst of 200 samples | 10 years | at least 1.02e6 years (a bound) | model | tt, 70 C | CI, tte |
| Model DRV against the DC butterfly, worst of 200 samples | 20 mV | 0.57 mV | model and schematic cell | tt, 70 C | CI, tte |
| 10th-percentile TTE of 256 bits at 0.5 V, stretch | 10 years | at least 1.00e6 years (a bound) | model | tt, 70 C | CI, tte |
| Logic bench failures | 0 | 0 of 118 checks on the RTL and on the mapped netlist | Icarus | | CI, logic_bench |
| Unknown outputs after reset | 0 | 0 | Icarus | | CI, logic_bench |
| Setup slack of the routed rf_ctrl, 5 % derate | 0 ns | 0.107 ns | routed | slow 1.08 V 125 C and fast 1.32 V -40 C | CI, logic_flow |
| Hold slack, as above | 0 ns | 0.155 ns | routed | as above | CI, logic_flow |
| Router violations of the routed rf_ctrl | 0 | 0 | routed | | CI, logic_flow |

The TTE figures are lower bounds. With fF nodes every stage of the walk past the first is censored at 0.6 V, each censored stage is bounded so that all of them hold together at 95 %, and the walk stops once the 256-bit figure passes 10^6 years, as the plan asks. The model's scale is pinned to ngspice: its rms node noise and noise corner at the hold state lie within 8.1 % of .noise of the same sample on all 200 samples (the project's row tte_noise_scale, 20 %).

The project's own rows hold the blocks where matching matters, each over 200 fixed-seed mismatch samples, every sample within its limit. The limits are the design's budgets, with the reason for each in signoff/rf16x16.toml.

| Row | Limit | Figure, worst sample | Source | Corner | Run |
|---|---|---|---|---|---|
| Cell write through rf_wdrv, wordline to the cell settled (cell_write_flip) | 1.0 ns | 0.328 ns (400 samples, 0.238 to 0.328) | schematic | sf, 70 C and ss, 0 C, 1.08 V | CI, cell_write |
| rbl droop under the half-keeper, 16 stacks leaking, 200 ns (rdcol_keeper_droop) | 100 mV | 1.48 mV (1.03 to 1.48) | schematic | ff, 1.32 V, 70 C | CI, rdcol_keeper |
| One read stack against the keeper, rwl to dout (rdcol_sense_time) | 1.0 ns | 0.603 ns (0.514 to 0.603) | schematic | ss, 1.08 V, 0 C | CI, rdcol_sense |
| Model noise against ngspice .noise (tte_noise_scale) | 20 % | 8.1 % (4.9 to 8.1) | model and schematic cell | tt, 70 C | CI, tte |
| rf_array alone: drc, lvs, and vdda current at 0.6 V (array_sleep_current) | 0 markers, a match, 500 nA | no marker, match, 120.7 nA | extracted array | ff, 70 C | CI, signoff/rf_array.toml |

The four planted faults were caught in the same run: the read latch's enables swapped (read_access 13.6 ns), the read select device wired to qb (drv_agreement 36.8 mV on 28 of 200 samples), an asynchronous clear of the write registers (6 logic bench failures), and the array's middle tap column left out (drc, in signoff/rf_array.toml).

The pattern writes the checkerboard to consecutive rows in consecutive cycles, each cycle reading back the row written in the cycle before, and three of the writes follow a cycle with wen low, another waddr and inverted wdata. It then reads every row while writing the inverse to the same row in the same cycle, holds dout through idle cycles, enters sleep with vdda at 0.6 V, wakes up and reads the inverse back. The recorded runs (the write race at ff, 0 C, 1.32 V, a read held for 2 us, rst_n in a write phase, the read setup and TTE against the array supply) and the corner crossings are in doc/records.md. The datasheet (doc/datasheet.md) has the pins, the timing and sleep rules, the plots and the layout. signoff/pending holds two open items of the project's own, neither a row of the specification: the script of our own for two of the kit's rules (not built, since signoff's drc holds them) and an independent review of the layout plan (not held).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and the drawn array's DRC, LVS and extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

There are two configurations. signoff/rf16x16.toml holds every locked row of the specification and the project's own rows, and simulates the whole macro with the extracted array and the routed rf_ctrl. Its benches are plain ngspice decks, and three commands: tte (the retention model on one mismatch sample of rf_bitcell), logic_bench (the self-checking bench and reset test of rf_ctrl in Icarus) and logic_flow (the timing and router violations of the routed rf_ctrl). It plants three faults: the read latch's enables swapped, the read select device wired to qb, and an asynchronous clear of the write registers. signoff/rf_array.toml judges the drawn array alone: drc, lvs, pex, its vdda current in sleep, and the planted missing-tap fault.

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
| `rf_ctrl` | build/rf_ctrl/rf_ctrl.spice, the kit-cell netlist that Yosys maps from rtl/rf_ctrl.sv |
| `flow` | rf_ctrl placed, clocked and routed by the kit's stock OpenROAD flow (logic/flow/run_flow.sh), in build/flow |
| `rf_ctrl_routed` | build/rf_ctrl/rf_ctrl_routed.spice, the routed netlist with each net's wire capacitance, which the macro benches simulate |
| `pin-timing` | setup and hold of every input at its pins, from the routed rf_ctrl at slow and fast with a 5 % derate (the datasheet's input timing) |
| `model` | the retention model's numba kernels, compiled ahead of time for a generic CPU |
| `layout` | build/layout/rf_array.gds from layout/draw_array.py (never committed) |
| `netlists` | ip/rf_array.spice and ip/rf16x16.spice from ip/make_netlists.py |
| `benches` | the whole-macro decks (pattern, read_access, sleep, power, and the recorded keeper_2us, reset_in_write and read_setup) and the block decks (array_sleep, cell_write, rdcol_keeper, rdcol_sense) from benches/make_benches.py |
| `tables` | sizing/tables/gmid.csv and fo4.csv from sizing/tables.py |
| `check-generated` | fails when a committed generated file differs from its generator |
| `unit` | pytest on tests/ |
| `test` | unit, then signoff run |
| `records` | the recorded runs of the design review, outside CI (doc/records.md) |
| `crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/records.md) |
| `read-setup` | reads with raddr moving late before the edge, at seven setups at ss, outside CI (doc/records.md) |
| `tte-sweep` | TTE against vret and temperature for the worst of 200 samples, outside CI (doc/records.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file: rf_bitcell, rf_rowdec, rf_wdrv and rf_rdcol are hand-written; rf_array and the top rf16x16 are generated by make_netlists.py |
| rtl/, logic/ | rf_ctrl in SystemVerilog, its Yosys script, the script that writes SPICE from a netlist, the logic bench, and in flow/ the flow's configuration, constraints and timing scripts |
| rf16x16/ | The hold-SNM measurement, and in retention/ the retention model: rate tables, numba kernels, the walk, the ngspice runs of the cell and the tte bench |
| layout/ | The gdstk script that draws rf_bitcell and its tap column and tiles them into rf_array |
| benches/ | The signoff benches (snm.sp is hand-written, the others are generated), the configuration of the recorded runs, and, in blocks/, the design decks of each block |
| sizing/ | The scripts and tables of gm/ID, leakage, gate capacitance and FO4 delay that every device size cites |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, and the planted faults in faults/ |
| doc/ | The datasheet, the design review table, the recorded runs and crossings, the plots and the design notes |

## CPU time

Measured on the run of .ci/run on a clean clone of commit 538b370 (8 cores, one ngspice thread a run). The total is the user and system time of the whole run, from /usr/bin/time. signoff's logs carry no CPU time, so each bench's figure is the wall time of its runs, from the time a deck was written to the time its last file was written. signoff ran at most one run a core, so that wall time is close to the CPU time; the tte bench also prints its own CPU time, 1.7 s a sample on average and 2.9 s at most. Each whole-macro run holds about 4,600 sg13_lv devices with the bench's kit cells (1,490 of them in the routed rf_ctrl), and the extracted array and the routed wires add about 8,100 capacitors.

| Bench | Runs | Wall time each | Total |
|---|---|---|---|
| pattern | 5 | 13.6 to 14.1 min | 69.1 min |
| read_access | 2 | 2.1 min each | 4.2 min |
| power, sleep | 1 each | 2.7 and 2.8 min | 5.5 min |
| snm | 1000 | 0.4 to 0.7 s | 8.0 min |
| tte | 400 | 1.3 to 3.1 s | 12.8 min |
| cell_write | 400 | 1.4 to 2.4 s | 10.2 min |
| rdcol_keeper, rdcol_sense | 200 each | 0.8 to 1.5 s | 6.2 min |
| logic_bench, logic_flow | 1 each | 0.2 and 0.6 s | under 0.1 min |
| fault: drv_agreement with the read select on qb | 200 | 1.3 to 3 s | 6.7 min |
| fault: read_access at ss with the read latch's enables swapped | 2 | 2.0 min each | 4.1 min |
| fault: logic_bench with the write registers cleared at once | 1 | 0.2 s | under 0.1 min |
| signoff/rf_array.toml: drc, lvs, pex, array_sleep, the missing-tap fault | | about 35 s in all | 0.6 min |

The whole of .ci/run took 19.6 minutes and 128.6 CPU minutes (7,536 s of user and 180 s of system time), with 122 pytest tests passed and SIGNOFF PASS for rf16x16 and rf_array. The build (the flow's run of rf_ctrl, Yosys, the model's kernels and the array) and the tests take about a minute of it. The pattern sets the wall time: its five corners run side by side for 14 minutes, and the faults add 3.5 minutes after them. On 2 cores the same 129 CPU minutes would take about 65 minutes, inside the 120-minute limit of CI. Before the clock tree was left out of the flow, the routed rf_ctrl with its tree and hold buffers took the pattern to 19 minutes a corner (doc/notes/flow-dont-touch.md), and the run of 530b2cf took 139 CPU minutes with one corner of the pattern stopped early. The run of .ci/run on a clean clone of the last code commit, 528c177 (which after 538b370 changes only documents, comments and the TTE sweep's choice of sample), gave the same figures and both SIGNOFF PASS in 19.6 minutes and 127.4 CPU minutes (7,461 s of user and 181 s of system time).
