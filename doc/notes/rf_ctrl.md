# rf_ctrl

rf_ctrl holds the clocking of the macro. It is written in SystemVerilog, mapped by Yosys onto the kit's standard cells, and simulated as the kit's transistors from a SPICE netlist written out of the mapped JSON.

## Design

The read phase is the high phase of clk and the write phase is the low phase.

- raddr and ren pass latches (sg13g2_dllrq_1) that are open while clk is low. rd_en and le both come from one AND3 of the internal clock, the latched ren and the inverted sleep, so they are high only in the high phase of a read cycle. rd_en and le have buffers of their own.
- pre_b is the OR of the internal clock, le (taken after its buffer) and sleep. Precharge is therefore on only while clk and le are both low. It starts once the column latches have closed, and it runs in idle cycles too.
- waddr and wdata are registered at the rising edge with a synchronous clear, and wen with an asynchronous clear. Latches open while clk is low then hold wa and the write enable through the high phase, while the write wordline falls. The data registers drive wd straight to the write drivers, each of which latches its bit while wle is high (doc/notes/rf_wdrv.md). wle comes from a copy of the core clock gate's NAND2 in rf_pwrseq, so it closes those latches a gate after the rising edge of clk, ahead of clk_core and the registers' clock to Q.
- wr_en is driven by the kit clock gate sg13g2_lgcp_1 and by nothing else. Its clock is the inverted clock delayed by a replica of the write path: one sg13g2_dllrq_1 held transparent, then an inverter, a NAND3 and an inverter for the predecoder, and a NOR2 and an inverter for the bitline driver input. Dummy inverter inputs give each replica stage the load of the stage it copies (12 fF on the latch output, about 6 fF on the complement and the NAND3, 16 fF on the predecoder line). wr_en is high from about the clk fall plus the replica delay to the clk rise plus the replica delay.
- rst_n clears ren_l, wen_r and wen_l at once. The address and data registers clear only at a rising edge. A write pulse in flight when rst_n falls is held by the clock gate's own latch, so it finishes on its own row with its own data.
- The power-mode sequencer rf_pwrseq sits inside rf_ctrl (doc/notes/rf_pwrseq.md). Its slp register holds rd_en and le low through the AND3, holds the clock gate's clock low through the replica NAND3 and turns precharge off, and ready gates ren and wen at their latch and register. slp goes out to the write drivers and read columns, and reset raises it too once wr_en is low.

The replica cells and their loads, the clock gate and every output buffer are instantiated in the RTL with keep and dont_touch attributes. The synthesis script fails when any of them is missing from the mapped netlist, when wr_en has a driver other than the GCLK pin of the one clock gate, or when any unmapped cell is left.

## Outputs

| Output | Driver | Load used in the testbench |
|---|---|---|
| ra[3:0], wa[3:0] | sg13g2_dllrq_1 | 12 fF (one predecoder, inverter and two NAND3 inputs, wire) |
| wd[15:0] | sg13g2_dfrbpq_1 | 6 fF (one write driver input and wire) |
| wle | sg13g2_nand2_2 (in rf_pwrseq) | 45 fF (16 latch inputs and local inverters, wire) |
| rd_en | sg13g2_buf_2 | 18 fF (four NAND3 enable inputs, wire) |
| wr_en | sg13g2_lgcp_1 | 18 fF |
| le | sg13g2_buf_2 | 40 fF (16 column latches, wire) |
| pre_b | sg13g2_buf_2 | 40 fF (16 precharge devices, wire) |
| slp | sg13g2_buf_4 | 60 fF (16 write drivers, 16 clamps, two wire runs) |

le and pre_b move in every read cycle and take buf_2, the smallest buffer that keeps the read access at ss well inside its stretch row. rd_en keeps buf_2, since buf_1 there deepened vdda's droop at ss. The runs that chose these sizes are in doc/notes/active-power-scattered-addresses.md (second attempt).

clk enters through the sequencer's clock gate, a NAND2 and an inv_8 that drive 34 latch, flop and gate inputs (90 fF of pins), and a buf_2 for the sequencer's own registers.

## Build

`make rf_ctrl` with logic/logic.mk included writes build/rf_ctrl/rf_ctrl.spice. It needs Yosys (read_verilog -sv), Python 3 and PDK_ROOT pointing at the kit. The SPICE script takes every cell's pin order from the kit's own .subckt line and ties VDD and VSS to vdd and vss. The latch inference warnings of Yosys are expected, because every latch is intended.

## Timing on transistors

Figures from the rf_ctrl timing deck of the first rf_ctrl, before rf_pwrseq, which drove sleep as a level. The deck was retired with the sequencer, and the whole-macro benches and the logic bench now cover its checks. It ran with the schematic of the kit's standard-cell transistors, inputs driven through kit buffers from 100 ps edges and the loads above. The write order margin is the time from the last wa or wd bit reaching 90 % of its swing to wr_en at 50 %, taken at two clk falls where every wa and wd bit turns over.

| Figure (ps) | tt, 1.2 V, 25 C | ss, 1.08 V, 0 C | ff, 1.32 V, 70 C | sf, 1.08 V, 70 C | fs, 1.08 V, 70 C | ff, 1.32 V, 0 C |
|---|---|---|---|---|---|---|
| Replica delay, clk fall to replica clock rise | 664 | 1050 | 476 | 843 | 847 | 455 |
| clk fall to wr_en rise | 798 | 1264 | 571 | 1009 | 1023 | 546 |
| wr_en width | 3983 | 3976 | 3982 | 3965 | 3978 | 3984 |
| Write order margin, last wa/wd bit at 90 % to wr_en | 382 | 607 | 276 | 504 | 480 | 264 |
| Write order margin, last wa/wd bit at 50 % to wr_en | 435 | 683 | 315 | 562 | 551 | 300 |
| Clock gate setup, wen_l to replica clock | 333 | 519 | 244 | 435 | 420 | 232 |
| wr_en fall to next wa change | 3580 | 3339 | 3702 | 3470 | 3469 | 3715 |
| clk rise to rd_en rise | 347 | 551 | 246 | 430 | 448 | 236 |
| clk rise to le rise | 368 | 584 | 263 | 457 | 474 | 252 |
| clk fall to le fall | 297 | 469 | 211 | 373 | 377 | 202 |
| pre_b rise ahead of rd_en rise | 24 | 42 | 19 | 31 | 35 | 18 |
| le fall to pre_b fall | 224 | 367 | 152 | 273 | 291 | 148 |
| rst_n fall to rd_en fall | 323 | 534 | 221 | 398 | 419 | 215 |
| clk rise to wr_en fall, write under reset | 775 | 1229 | 545 | 958 | 997 | 523 |
| Failed checks of the deck | 0 | 0 | 0 | 0 | 0 | 0 |

The deck also checks, at each corner, that rd_en and le stay below 10 % of vdd outside read cycles, that pre_b is never low while le is high and follows clk in idle cycles, that sleep holds rd_en, le and wr_en low with pre_b and slp high, and that a reset inside a write pulse lets the pulse finish with wa and wd held and then clears them at the next write phase. The ff, 0 C column is the fast and cold crossing, where the replica is shortest. The write pulse keeps the full low phase (about 4 ns) and is shifted by the replica delay rather than shortened.

## Limits of the first cut

- The replica latch works from D to Q, because a latch held closed cannot toggle. Its delay stands in for the GATE_N to Q delay of the write address latches, and the write order margin above covers the difference.
- pre_b leads rd_en only by tens of picoseconds at the rf_ctrl pins. The row decoder adds four gates between rd_en and rwl, so precharge is off before any read wordline rises.
- The clock gate's latch has no reset. At ff and sf the operating point left it set, and wr_en was high from time zero to the first rising edge of clk. The macro must power up with sleep high, which holds the gate's clock low so that its latch takes the cleared enable. A reset alone clears it only from the first high phase of clk on.
- An asynchronous reset that lands on the clock gate's closing edge can leave a short wr_en pulse. It writes its own row with its own data.
