# Active power over its row with scattered addresses

The power bench read 0.5955 mW at tt against the specification's 0.6 mW. It read rows 0 and 1 in turn and wrote rows 0 to 8 in order, so the read address moved one bit a cycle and the write address about two. The row names no address sequence. With addresses that move three or four bits every cycle on both ports, the same deck gave 0.648 mW (rows 0, 15, 2, 13, 4, 11, 6, 9, 14 written in turn) and 0.651 mW (rows 0, 15, 2, 13, 6, 9, 4, 11, 12), each cycle reading the row written in the cycle before. These are `signoff sim power` at tt on the design of 6ec7675, with only the raddr and waddr sources of the deck changed. The data, the flipped cells and the dout toggles were the same in all three.

## Cause

Split by block with benches/supply_split.py on the same runs, and on the design with the fix below (uA at 1.2 V):

| Block | Committed deck | Scattered rows (0.651 mW) | Scattered rows, with the write pulse |
|---|---|---|---|
| rf_ctrl | 325.6 | 346.2 | 267.7 |
| Read decoder | 14.9 | 29.4 | 29.1 |
| Write decoder | 17.1 | 27.9 | 27.5 |
| Write drivers | 65.2 | 65.6 | 62.7 |
| Read columns | 68.0 | 68.1 | 67.7 |
| rf_pwrsw and the array | 5.4 | 5.7 | 6.3 |

The address path adds 43 uA. In each decoder a one-hot predecoder line is mostly coupling to the next line of its group: 13.8 to 16.6 fF of the 21 to 38 fF that the drawn leaf extracts, with 2 to 3 fF to ground. rf_ctrl's share comes from its address latches and registers, which also charge the decoder's address lines.

rf_ctrl split by group of cells, each group on a vdd source of its own (runs of ours on the same decks):

| Group | Committed deck | Scattered rows | Scattered rows, with the write pulse |
|---|---|---|---|
| Write data flip-flops (16) | 77.6 | 77.5 | 99.9 |
| Write data latches (16) | 79.5 | 79.5 | |
| Clock gate, clk_core driver and write clock gate | 50.3 | 50.3 | 36.7 |
| Output buffers of rd_en, le, pre_b and slp | 34.1 | 34.1 | 33.7 |
| Read address and enable latches (5) | 11.5 | 20.3 | 20.2 |
| Write address latches (4) | 13.4 | 19.3 | |
| Write address flip-flops (4) | 13.2 | 17.9 | 23.8 |
| Replica and its nine loads | 14.5 | 14.5 | |
| Synchronous clear of the write registers | 16.1 | 17.5 | 17.0 |
| Sequencer, gates and enables, and in the last column the write pulse | 15.4 | 15.3 | 36.6 |

About 2 uA of every write flip-flop and of every latch is its clock alone, whatever the data do. The write address and data passed three clocked stages, the flip-flop's master and slave and a latch open while clk was low, so that they stood still while the write wordline fell a replica delay after the next rising edge.

## Fix

Narrower or wider-spaced predecoder lines would save an estimated 10 to 15 uA on the scattered rows (arithmetic on the extracted capacitances), short of the 43 uA. We removed the third stage instead. The write wordline is now a self-timed pulse that ends before the next rising edge, one delay cell after the falling edge for its start and three more for its width, so the write registers drive wa and wd directly. The 21 write latches, the replica and its loads are gone, and four sg13g2_dlygate4sd3_1 (4.8 uA each at tt) time the pulse. The flip-flops now drive the wa and wd lines themselves, and the clock gate's inv_8 drives 21 fewer clock pins.

The bench then read 0.553 mW on the scattered rows and 0.502 mW on the old sequence (signoff sim power at tt on the design with the pulse; CI's run of 0108a72 gives the same 0.553 mW). The power bench now runs the scattered rows, and the consecutive rows are a recorded run. A sequence that moves all four bits in every cycle must write rows 0 and 15 in turn, so after the first two writes no cell flips, and it read 0.535 mW.

The pulse brings limits of its own. It ends on its own time after the falling edge, while the next wa and wd leave the registers at the rising edge, so the clock must stay low for at least 3 ns, and the rows write_hold, write_hold_short_low and clock_short_low_errors hold that. The wordline is 0.7 to 1.4 ns wide, against about 4 ns before, so cell_write now drives 1.2 ns pulses and its row asks for half of that.
