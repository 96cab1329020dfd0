# rf16x16

rf16x16 is a 16-word by 16-bit register file with one write port and one read port, built as a hard macro for the always-on domain of a microcontroller on IHP SG13G2 from sg13_lv MOS. It runs at 125 MHz from 1.08 to 1.32 V and 0 to 70 C. In sleep the array alone holds its data at 0.6 V on its own supply (vdda), while the periphery stays on vdd. The cell is an 8T cell whose read stack never loads the storage nodes, so the cross-coupled pair is sized for sleep leakage and hold stability alone.

This is the first cut of the whole circuit. Every analog block is hand-written SPICE of sg13_lv transistors, and the control logic is SystemVerilog mapped by Yosys onto the kit's standard cells and simulated as their transistors. The array is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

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

Each figure comes from the schematic (transistors with the kit's corner models and estimated wire loads). "CI" is `signoff run signoff/rf16x16.toml` in the run of .ci/run on a clean clone of commit 1e12768, on 8 cores (2026-12-25, 70 minutes in all).

| Row of the specification | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Pattern at 125 MHz, wrong bits, typical corner | 0 | 0 of 1056 | tt | CI, pattern |
| Pattern at 125 MHz, wrong bits, every corner | 0 | 0 of 1056 at each | tt, ss, ff, sf, fs | CI, pattern |
| Read access, clock rise to dout at 50 % (stretch 2.5 ns) | 3.5 ns | 1.49 ns | ss, 1.08 V, 0 C (1.47 ns at 70 C) | CI, read_access |
| Hold SNM at 0.6 V, mean minus 4 sigma of 200 samples | 50 mV | 205.5 mV (233.9 - 4 x 7.10) | worst mean (fs) and worst sigma (sf) | CI, snm |
| Array sleep current at 0.6 V | 500 nA | 121 nA | ff, 1.32 V, 70 C | CI, sleep |
| Active power at 125 MHz and 1.2 V | 0.6 mW | 0.464 mW (vdd 0.460, vdda 0.004) | tt | CI, power |
| 10th-percentile TTE of 256 bits at 0.6 V | 10 years | not built | tt, 70 C | |
| Model DRV against the DC butterfly | 20 mV | not built | tt, 70 C | |

The pattern writes the checkerboard, reads it back while writing the inverse to the same row in the same cycle, holds dout through idle cycles, enters sleep with vdda at 0.6 V, wakes up and reads every row back. Each write follows a cycle with wen low, another waddr and inverted wdata. The read access and sleep rows name the extracted array, which is not drawn yet, so their figures stand on the schematic until it is. Rows not yet met or not yet built are listed in signoff/pending, with their reasons. The retention model, the drawn array, and the logic bench and flow are the next parts. The datasheet (doc/datasheet.md) has the pins, the timing rules and the plots.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

## Set-up and commands

Two commands do all the set-up on a fresh chip machine (they install the Debian and Python packages that the project uses, and check that ngspice, Yosys, signoff and the kit are there):

| Command | What it does |
|---|---|
| `bash scripts/main_job.sh` | Builds rf_ctrl and writes and reads the pattern on the whole macro at the typical corner |
| `bash .ci/run` | Builds everything from source and runs the test command, `make test` (pytest, then `signoff run` on each configuration in signoff/) |

While designing, one bench runs at one corner with `make sim BENCH=read_access CORNER=ss`, which calls `signoff sim signoff/rf16x16.toml BENCH --corner CORNER --samples 0`.

| Make target | View |
|---|---|
| `rf_ctrl` | build/rf_ctrl/rf_ctrl.spice, the kit-cell netlist of rtl/rf_ctrl.sv |
| `netlists` | ip/rf_array.spice and ip/rf16x16.spice from ip/make_netlists.py |
| `benches` | benches/pattern.sp, read_access.sp, sleep.sp and power.sp from benches/make_benches.py |
| `tables` | sizing/tables/gmid.csv and fo4.csv from sizing/tables.py |
| `check-generated` | fails when a committed generated file differs from its generator |
| `unit` | pytest on tests/ |
| `test` | unit, then signoff run |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | One subcircuit a file: rf_bitcell, rf_rowdec, rf_wdrv and rf_rdcol are hand-written; rf_array and the top rf16x16 are generated by make_netlists.py |
| rtl/, logic/ | rf_ctrl in SystemVerilog, its Yosys script and the script that writes its SPICE from the mapped netlist |
| benches/ | The signoff benches (snm.sp is hand-written, the whole-macro decks are generated) and, in blocks/, the design decks of each block |
| rf16x16/ | The hold-SNM measurement |
| sizing/ | The scripts and tables of gm/ID, leakage, gate capacitance and FO4 delay that every device size cites |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in cases/, and the planted faults in faults/ |
| doc/ | The datasheet, the design review table and the design notes |

## CPU time

Measured on the run of .ci/run on a clean clone of commit 1e12768 (8 cores, one ngspice thread a run). The logs of signoff carry no CPU time, so each figure is the wall time of the run, from the time its deck was written to the time its log was last written. No run had to wait for a core: at most 9 ran at once in the first minutes, and the load stayed at about 5 after that, so the wall time of each run is close to its CPU time. Each whole-macro run holds about 5,300 sg13_lv devices with the bench's kit cells.

| Bench | Runs | Wall time each | Total |
|---|---|---|---|
| pattern | 5 | 33 to 35 min | 169 min |
| read_access | 2 | 4.0 and 4.4 min | 8.4 min |
| power, sleep | 1 each | 4.2 min each | 8.4 min |
| snm | 1000 | under 6 min for all 1000, several at once | |
| faults | 1, the pattern at tt | 35 min, alone on the machine | 35 min |

The whole run of .ci/run took 70 minutes: 35 for the sign-off runs and 35 for the fault, which signoff runs after them. This is well over the 30-minute aim and inside the 120-minute limit of CI. The pattern bench sets it: its 88 cycles are fixed by the cases that it must show (every write after a cycle with wen low, the read back after sleep), and the whole macro costs about 2.9 s of CPU for each simulated ns (2,027 s for the 704 ns of the pattern at tt). On a machine with 2 cores the sign-off runs alone would take about 95 minutes and the whole run about 130, over the limit of CI, so the run time of the pattern bench is the next thing to cut.
