# rf_ctrl

rf_ctrl holds the clocking of the macro. It is written in SystemVerilog, mapped by Yosys onto the kit's standard cells, and simulated as the kit's transistors from a SPICE netlist written out of the mapped JSON.

## Design

The read phase is the high phase of clk and the write phase is the low phase.

- raddr and ren pass latches (sg13g2_dllrq_1) that are open while clk is low. rd_en and le both come from one AND3 of the internal clock, the latched ren and the inverted sleep, so they are high only in the high phase of a read cycle. rd_en and le have buffers of their own.
- pre_b is the OR of the internal clock, le (taken after its buffer) and sleep. Precharge is therefore on only while clk and le are both low. It starts once the column latches have closed, and it runs in idle cycles too.
- waddr and wdata are registered at the rising edge with a synchronous clear, and wen with an asynchronous clear. The registers drive wa and wd themselves, so both move just after the rising edge and stand still through the low phase that writes them.
- wr_en is driven by the kit clock gate sg13g2_lgcp_1 and by nothing else, with wen_r on its enable. Its clock is a self-timed pulse: a NOR2 of clk_core and slp_state gives the low phase outside sleep, one sg13g2_dlygate4sd3_1 delays it, three more delay that again, and a NOR2B passes the first delayed copy until the last one rises. wr_en therefore rises about a delay cell after the falling edge, once the read latches have closed and rwl has fallen, and falls three delay cells later, before the next rising edge at 125 MHz and whatever the clock does after the falling edge. The pulse ends on its own time, so the clock must stay low for at least 3 ns (the datasheet's clock limits), and the next wa and wd leave the registers only after the wordline has fallen.
- rst_n clears ren_l and wen_r at once. The address and data registers clear only at a rising edge, after the pulse has ended. A write pulse in flight when rst_n falls is held by the clock gate's own latch, so it finishes on its own row with its own data.
- The power-mode sequencer rf_pwrseq sits inside rf_ctrl (doc/notes/rf_pwrseq.md). Its slp register holds rd_en and le low through the AND3, holds the write pulse off through its NOR2 and turns precharge off, and ready gates ren and wen at their latch and register. slp goes out to the write drivers and read columns, and reset raises it too once wr_en is low.

The cells of the write pulse, the clock gates and every output buffer are instantiated in the RTL with keep attributes and kept by the flow. The synthesis script fails when any of them is missing from the mapped netlist, when wr_en has a driver other than the GCLK pin of the one clock gate, or when any unmapped cell is left. The flow's constraints stop the clock at the pulse gate's delayed input, which only ends the pulse, and the sign-off timing checks wa and wd against the pulse's start. STA does not time the pulse's end against the next rising edge; the transistor benches do (write_hold, write_hold_short_low).

## Outputs

| Output | Driver | Load used in the testbench |
|---|---|---|
| ra[3:0] | sg13g2_dllrq_1 | 12 fF (one predecoder, inverter and two NAND3 inputs, wire) |
| wa[3:0] | sg13g2_dfrbpq_1 | 12 fF, as ra |
| wd[15:0] | sg13g2_dfrbpq_1 | 5 fF (one write driver input and wire) |
| rd_en | sg13g2_buf_2 | 18 fF (four NAND3 enable inputs, wire) |
| wr_en | sg13g2_lgcp_1 | 18 fF |
| le | sg13g2_buf_4 | 40 fF (16 column latches, wire) |
| pre_b | sg13g2_buf_4 | 40 fF (16 precharge devices, wire) |
| slp | sg13g2_buf_4 | 60 fF (16 write drivers, 16 clamps, two wire runs) |

clk enters through the sequencer's clock gate, a NAND2 and an inv_8 that drive about 30 latch, flip-flop and gate inputs, and a buf_2 for the sequencer's own registers.

## Build

`make rf_ctrl` with logic/logic.mk included writes build/rf_ctrl/rf_ctrl.spice. It needs Yosys (read_verilog -sv), Python 3 and PDK_ROOT pointing at the kit. The SPICE script takes every cell's pin order from the kit's own .subckt line and ties VDD and VSS to vdd and vss. The latch inference warnings of Yosys are expected, because every latch is intended.

## Timing on transistors

The write timing on transistors at the five corners (wordline width, the read wordline's fall to the write wordline's rise, the write wordline's fall to the next wd line) is in the datasheet's write timing table, from the pattern in CI, and the clock's shortest phases are the datasheet's clock limits. The read path from clk to rd_en is split in the datasheet's read access table. The first rf_ctrl had a timing deck of its own, which was retired with the sequencer; the whole-macro benches and the logic bench cover its checks.

## Limits of the first cut

- pre_b leads rd_en only by tens of picoseconds at the rf_ctrl pins. The row decoder adds four gates between rd_en and rwl, so precharge is off before any read wordline rises.
- The clock gate's latch has no reset. In the first cut its clock, the delayed inverted clock, sat high from power-up to the first rising edge, and at ff and sf the operating point left the latch set, so wr_en was high from time zero. Its clock is now the write pulse, which is low at every DC point, so the latch is open from power-up and takes the cleared enable (read from the netlist, not simulated).
- An asynchronous reset that lands on the clock gate's closing edge can leave a short wr_en pulse. It writes its own row with its own data.
