# rf16x16

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, built as a hard macro for the always-on domain of a microcontroller on IHP SG13G2 from sg13_lv MOS. It runs at 125 MHz from 1.08 to 1.32 V and 0 to 70 C. In sleep the array alone holds its data at 0.6 V on its own supply (vdda), while the periphery stays on vdd. The cell is an 8T cell whose read stack never loads the storage nodes, so the cross-coupled pair is sized for sleep leakage and hold stability alone.

Every analog block is hand-written SPICE of sg13_lv transistors, and the control logic is SystemVerilog mapped by Yosys onto the kit's standard cells and simulated as their transistors. The array is drawn by a short gdstk script (layout/draw_array.py) and passes the kit's DRC, LVS and extraction on its own. Every macro bench simulates the extracted array with the periphery as schematic with estimated wire loads.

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

Every figure of a transistor row comes from ngspice with the kit's corner models. The array is the netlist that signoff extracts from the drawn layout (capacitance included), and the periphery (rf_ctrl, rf_rowdec, rf_wdrv, rf_rdcol) is schematic with estimated wire loads, as the specification asks. signoff prints such rows as "met on the schematic", since part of each bench has no layout. The hold SNM and the mismatch rows run on the schematic cell and blocks alone. "CI" is `signoff run` in the run of .ci/run on a clean clone of commit 7c73801, on 8 cores.

| Row of the specification | Limit | Figure | Netlist | Corner | Run |
|---|---|---|---|---|---|
| Pattern at 125 MHz, wrong bits, typical corner | 0 | 0 of 864 | extracted array, schematic periphery | tt | CI, pattern |
| Pattern at 125 MHz, wrong bits, every corner | 0 | 0 of 864 at each | extracted array, schematic periphery | tt, ss, ff, sf, fs | CI, pattern |
| Read access, clock rise to dout at 50 % | 3.5 ns | 1.566 ns | extracted array, schematic periphery | ss, 1.08 V, 0 C (1.561 ns at 70 C) | CI, read_access |
| Read access, stretch | 2.5 ns | 1.566 ns, met | as above | as above | CI, read_access |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | 205.5 mV (233.9 - 4 x 7.10) | schematic cell | worst mean (fs) and worst sigma (sf) | CI, snm |
| Array sleep current at 0.6 V | 500 nA | 120.7 nA | extracted array, schematic periphery | ff, 1.32 V, 70 C | CI, sleep |
| Active power at 125 MHz and 1.2 V | 0.6 mW | 0.499 mW (vdd 0.495, vdda 0.005) | extracted array, schematic periphery | tt | CI, power |
| 10th-percentile TTE of 256 bits at 0.6 V | 10 years | not built | model | tt, 70 C | |
| Model DRV against the DC butterfly | 20 mV | not built | model | tt, 70 C | |
| 10th-percentile TTE of 256 bits at 0.5 V, stretch | 10 years | not built | model | tt, 70 C | |
| Logic bench, reset test, setup and hold slack, route violations | | not built | | | |

The project's own rows hold the blocks where matching matters, each over 200 fixed-seed mismatch samples, every sample within its limit. The limits are the design's budgets, with the reason for each in signoff/rf16x16.toml.

| Row | Limit | Figure, worst sample | Netlist | Corner | Run |
|---|---|---|---|---|---|
| Cell write through rf_wdrv, wordline to the cell settled (cell_write_flip) | 1.0 ns | 0.328 ns (400 samples, 0.238 to 0.328) | schematic | sf, 70 C and ss, 0 C, 1.08 V | CI, cell_write |
| rbl droop under the half-keeper, 16 stacks leaking, 200 ns (rdcol_keeper_droop) | 100 mV | 1.48 mV (1.03 to 1.48) | schematic | ff, 1.32 V, 70 C | CI, rdcol_keeper |
| One read stack against the keeper, rwl to dout (rdcol_sense_time) | 1.0 ns | 0.603 ns (0.514 to 0.603) | schematic | ss, 1.08 V, 0 C | CI, rdcol_sense |
| rf_array alone: drc, lvs, and vdda current at 0.6 V (array_sleep_current) | 0 markers, a match, 500 nA | no marker, match, 120.7 nA | extracted array | ff, 70 C | CI, signoff/rf_array.toml |

The pattern writes the checkerboard to consecutive rows in consecutive cycles, each cycle reading back the row written in the cycle before, and three of the writes follow a cycle with wen low, another waddr and inverted wdata. It then reads every row while writing the inverse to the same row in the same cycle, holds dout through idle cycles, enters sleep with vdda at 0.6 V, wakes up and reads the inverse back. The recorded runs of the design review (the write race at ff, 0 C, 1.32 V, a read held for 2 us at ff, 70 C, and rst_n asserted in a write phase) and the corner crossings are in doc/records.md, with no failure. Rows not yet met or not yet built are listed in signoff/pending, with their reasons. The retention model, and the logic bench and flow, are the next parts. The datasheet (doc/datasheet.md) has the pins, the timing rules, the plots and the layout.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and the drawn array's DRC, LVS and extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

There are two configurations. signoff/rf16x16.toml holds every locked row of the specification, the project's mismatch rows and the planted read-latch fault, and simulates the whole macro with the extracted array. signoff/rf_array.toml judges the drawn array alone: drc, lvs, pex, its vdda current in sleep, and the planted missing-tap fault.

The specification asks for a script of our own that measures the latch-up rule LU.b and the wide-metal spacing rules. signoff's drc runs the kit's main deck, which holds LU.b and the wide-metal rules (M1.e, Mn.e and the TopMetal2 spacing), and the project writes no check that signoff makes, so that script is not built. It stays in signoff/pending as rf_array_rules. The planted fault that leaves out the middle tap column shows LU.b caught by signoff's drc.

## Set-up and commands

Two commands do all the set-up on a fresh chip machine (they install the Debian and Python packages that the project uses, and check that ngspice, Yosys, signoff and the kit are there):

| Command | What it does |
|---|---|
| `bash scripts/main_job.sh` | Builds rf_ctrl and the array, then writes two rows of the whole macro and reads them back at the typical corner (read_access), in about 3 minutes after the installs |
| `bash .ci/run` | Builds everything from source and runs the test command, `make test` (pytest, then `signoff run` on each configuration in signoff/) |

While designing, one bench runs at one corner with `make sim BENCH=read_access CORNER=ss`, which calls `signoff sim signoff/rf16x16.toml BENCH --corner CORNER --samples 0`.

| Make target | View |
|---|---|
| `rf_ctrl` | build/rf_ctrl/rf_ctrl.spice, the kit-cell netlist of rtl/rf_ctrl.sv |
| `layout` | build/layout/rf_array.gds from layout/draw_array.py (never committed) |
| `netlists` | ip/rf_array.spice and ip/rf16x16.spice from ip/make_netlists.py |
| `benches` | the whole-macro decks (pattern, read_access, sleep, power, and the recorded keeper_2us and reset_in_write) and the block decks (array_sleep, cell_write, rdcol_keeper, rdcol_sense) from benches/make_benches.py |
| `tables` | sizing/tables/gmid.csv and fo4.csv from sizing/tables.py |
| `check-generated` | fails when a committed generated file differs from its generator |
| `unit` | pytest on tests/ |
| `test` | unit, then signoff run |
| `records` | the recorded runs of the design review, outside CI (doc/records.md) |
| `crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/records.md) |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file: rf_bitcell, rf_rowdec, rf_wdrv and rf_rdcol are hand-written; rf_array and the top rf16x16 are generated by make_netlists.py |
| rtl/, logic/ | rf_ctrl in SystemVerilog, its Yosys script and the script that writes its SPICE from the mapped netlist |
| layout/ | The gdstk script that draws rf_bitcell and its tap column and tiles them into rf_array |
| benches/ | The signoff benches (snm.sp is hand-written, the others are generated), the configuration of the recorded runs, and, in blocks/, the design decks of each block |
| rf16x16/ | The hold-SNM measurement |
| sizing/ | The scripts and tables of gm/ID, leakage, gate capacitance and FO4 delay that every device size cites |
| signoff/ | The two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, and the planted faults in faults/ |
| doc/ | The datasheet, the design review table, the recorded runs and crossings, the plots and the design notes |

## CPU time

Measured on the run of .ci/run on a clean clone of commit 7c73801 (8 cores, one ngspice thread a run). The total is the user and system time of the whole run, from /usr/bin/time. signoff's logs carry no CPU time, so each bench's figure is the wall time of its runs, from the time a deck was written to the time its log (and the SNM measurement's log) was last written. signoff ran at most one run a core, so that wall time is close to the CPU time. Each whole-macro run holds about 4,500 sg13_lv devices with the bench's kit cells (4,300 in the macro, 1,400 of them in rf_ctrl), and the extracted array adds about 7,900 capacitors.

| Bench | Runs | Wall time each | Total |
|---|---|---|---|
| pattern | 5 | 13.7 to 14.3 min | 70.3 min |
| read_access | 2 | 2.1 and 2.2 min | 4.3 min |
| power, sleep | 1 each | 2.7 min each | 5.4 min |
| snm | 1000 | 0.4 to 0.8 s | 8.5 min |
| cell_write | 400 | 1.5 to 3.3 s | 11.6 min |
| rdcol_keeper, rdcol_sense | 200 each | 0.8 to 1.6 s | 6.2 min |
| fault: read_access at ss with the read latch's enables swapped | 2 | 1.9 min each | 3.8 min |
| signoff/rf_array.toml: drc, lvs, pex, array_sleep, the missing-tap fault | | 10 s for array_sleep, about 35 s in all | 0.6 min |

The whole of .ci/run took 16.8 minutes and 110.8 CPU minutes (6,536 s of user and 115 s of system time), with 60 pytest tests passed, SIGNOFF OPEN for rf16x16 (every failing row on the pending list) and SIGNOFF PASS for rf_array. An earlier run of the same circuits and benches (commit c42b406) took 19.1 minutes and 127.4 CPU minutes, with the same figures, so the run time varies by about 15 % from run to run on this machine. The pattern sets the wall time: its five corners run side by side for 14 to 16 minutes, and the read-latch fault adds 2 minutes after them. On 2 cores the same 111 to 127 CPU minutes would take 56 to 64 minutes, inside the 120-minute limit of CI. The retention model's runs are still to come, so the pattern, at about 63 % of the CPU, is where the next cut would come from.
