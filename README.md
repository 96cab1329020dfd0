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

@@RESULTS@@

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machine (`signoff help`). It judges every row of the specification from the project's own benches, and the drawn array's DRC, LVS and extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints before the run.

There are two configurations. signoff/rf16x16.toml holds every locked row of the specification, the project's mismatch rows and the planted read-latch fault, and simulates the whole macro with the extracted array. signoff/rf_array.toml judges the drawn array alone: drc, lvs, pex, its vdda current in sleep, and the planted missing-tap fault.

The specification asks for a script of our own that measures the latch-up rule LU.b and the wide-metal spacing rules. signoff's drc runs the kit's main deck, which holds LU.b and the wide-metal rules (M1.e, Mn.e and the TopMetal2 spacing), and the project writes no check that signoff makes, so that script is not built. It stays in signoff/pending as rf_array_rules. The planted fault that leaves out the middle tap column shows LU.b caught by signoff's drc.

## Set-up and commands

Two commands do all the set-up on a fresh chip machine (they install the Debian and Python packages that the project uses, and check that ngspice, Yosys, signoff and the kit are there):

| Command | What it does |
|---|---|
| `bash scripts/main_job.sh` | Builds rf_ctrl and the array, then writes two rows of the whole macro and reads them back at the typical corner (read_access), in about @@MAINJOB@@ |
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

@@CPU@@
