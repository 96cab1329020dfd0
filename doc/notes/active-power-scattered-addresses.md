# Active power over its row with scattered addresses

The power bench read 0.5955 mW at tt against the specification's 0.6 mW. It read rows 0 and 1 in turn and wrote rows 0 to 8 in order, so the read address moved one bit a cycle and the write address about two. The row names no address sequence. With addresses that move three or four bits every cycle on both ports, the same deck gave 0.648 mW (rows 0, 15, 2, 13, 4, 11, 6, 9, 14 written in turn) and 0.651 mW (rows 0, 15, 2, 13, 6, 9, 4, 11, 12), each cycle reading the row written in the cycle before. These are `signoff sim power` at tt on the design of 6ec7675, with only the raddr and waddr sources of the deck changed. The data, the flipped cells and the dout toggles were the same in all three.

The power bench now runs the second sequence, which moves both predecoder groups of both ports in every cycle, the most that alternating data allow while every write flips its cells. A sequence that moves all four bits in every cycle must write rows 0 and 15 in turn, so after the first two writes no cell flips. The consecutive rows are a recorded run (power_consecutive).

## Cause

Split by block with benches/supply_split.py on the same runs (uA at 1.2 V):

| Block | Committed deck | Scattered rows (0.651 mW) |
|---|---|---|
| rf_ctrl | 325.6 | 346.2 |
| Read decoder | 14.9 | 29.4 |
| Write decoder | 17.1 | 27.9 |
| Write drivers | 65.2 | 65.6 |
| Read columns | 68.0 | 68.1 |
| rf_pwrsw and the array | 5.4 | 5.7 |

The address path adds 43 uA. In each decoder a one-hot predecoder line was mostly coupling to the next line of its group: 12.4 to 16.6 fF of the 21 to 38 fF that the drawn leaf extracts, with 2 to 3 fF to ground. rf_ctrl's share comes from its address latches and registers, which also charge the decoder's address lines.

rf_ctrl split by group of cells on the scattered rows, each group on a vdd source of its own (a rerun of the same deck by a script of ours, not committed):

| Group | uA |
|---|---|
| Write data flip-flops (16) | 77.5 |
| Write data latches (16) | 79.5 |
| clk_core's inv_8 | 37.1 |
| Read address and enable latches (5) | 20.3 |
| Write address latches (4) | 19.3 |
| Write address flip-flops (4) | 17.9 |
| Synchronous clear of the write registers (20 AND2) and the rst_n fanout | 17.5 |
| Buffers of le, pre_b and rd_en | 16.7, 10.6 and 6.9 |
| Replica and its nine loads | 14.5 |
| Write clock gate | 8.5 |
| clk_core's NAND2, the sequencer's clock buffer and clock gate | 9.5 |
| Sequencer, write enable and gates | 10.4 |

About 2 uA of every write flip-flop and of every latch is its clock alone, whatever the data do. The write address and data pass three clocked stages, the flip-flop's master and slave and a latch open while clk is low, so that they stand still while the write wordline falls a replica delay after the next rising edge.

## Attempts

### 1. A self-timed write pulse

The write wordline became a pulse that ended before the next rising edge, one sg13g2_dlygate4sd3_1 after the falling edge for its start and three more for its width, so the write registers drove wa and wd directly. The 21 write latches, the replica and its loads went (458 devices). The bench read 0.553 mW on the scattered rows (CI's run of 0108a72), with rf_ctrl at 267.7 uA.

The pulse brought limits and checks of its own: a shortest low phase of 3 ns, a bench with that low phase at ss, 70 C (clock_short_low, 7.9 minutes), a planted fault that ran the flow and that bench again, and a wake bench of 14.0 minutes against 10.4. CI of 0108a72 took 258.9 CPU minutes and 55.8 minutes of wall time on 8 cores, against 226.8 and 46.6 minutes for the last release (0f71cbf), 14 % and 20 % more. ci_cpu_budget is a listed miss, and a change that worsens it by over a tenth is left out, so the write path went back to the latches and the replica.

### 2. Smaller control buffers and spaced predecoder lines

Two changes, each measured with `signoff sim power` at tt on the scattered rows:

- The predecoder lines of rf_rowdec end just past the last row that each serves and lie 0.525 um apart in the rows instead of 0.21 um, which leaves the seven neighbour pairs 31 % of their coupling (doc/notes/rowdec-layout.md, section Predecoder lines at a wider pitch). 0.6363 mW, 12.6 uA less.
- le and pre_b take buf_2 instead of buf_4 (doc/notes/rf_ctrl.md). 0.6294 mW with both, 5.7 uA less. buf_1 on rd_en saved another 1 uA but deepened vdda's droop at ss from 10.5 to 13.1 mV, and it was left out.

The bench reads 0.629 mW in CI's run of 662c5fd, 4.9 % over the row, which stays in signoff/pending. The write race at ff, 70 C keeps 0.494 ns from the last wd line to the wordline (0.535 ns before), and vdda's droop at ss grew from 8.47 to 10.47 mV against its 20 mV row. The attempt adds no bench, row or fault. CI of 662c5fd took 252.3 CPU minutes and 51.4 minutes of wall time. The last release (0f71cbf), run again on the same machine right after it, took 238.3 and 49.3 minutes against its 226.8 and 46.6 when it landed, so this attempt adds 5.9 % and 4.4 % to the same day's figures, most of it in the pattern.

### 3. Write data latches in the write drivers

Each of the three write stages was a kit cell with its own pair of clock inverters, so the write data path cost about 10 uA a bit at 125 MHz, and the 16 write data latches alone 48 uA, apart from the wd wire that they drove. They went from rf_ctrl. The data registers now drive wd straight to the write drivers, and each driver latches its bit with a transmission gate open while wle is high, a local inverter for wleb, and a keeper clocked from dn (doc/notes/rf_wdrv.md). The leaf grew from 7.24 to 9.84 um to hold the latch row (doc/notes/wdrv-layout.md).

wle was first clk_core through an inv_4. The design review's deck of the routed rf_ctrl and 16 drivers then gave 47 ps from wleb at 90 % to the first wd at ff, 0 C, and the flow's hold check of wd against wle, with 0.05 ns for the local inverter, had 0.7 ps of slack at the fast corner. wle now comes from a copy of the core clock gate's NAND2 in rf_pwrseq, so it falls a gate after clk rises, ahead of clk_core. The sign-off timing holds every wd pin to move after the falling wle plus the delay of the drivers' local inverters, and the pattern holds each driver's wleb at 90 % ahead of its own wd, and its latch node steady until the falling edge, at every corner (rows write_latch_hold and write_latch_keep). The write hold is measured on the bitlines.

`signoff sim power` at tt on the scattered rows, with every block as CI simulates it:

| Design | mW |
|---|---|
| The second attempt (CI's run of 662c5fd) | 0.629 |
| Latches in the drivers, wle from an inv_4 on clk_core | 0.576 |
| Latches in the drivers, wle from the NAND2 copy | 0.570 |

CI's run of 59ae727 reads 0.570 mW, and every row of the specification is met, the active-power row among them. Every other row holds at each corner where it held before. Read access at ss, 0 C is 1.914 ns against 1.954 ns, the write hold 2.64 ns at ss against 2.61 ns, and vdda's droop 9.67 mV at ss and 14.44 mV at ff, 70 C, against 10.47 and 15.86 mV. The new latch rows read 0.092 ns at ff, 70 C and 66.2 mV at tt.

CI of 59ae727 took 52.6 minutes and 293.5 CPU minutes on 8 cores, and CI of 7704714, the same design with the wake bench started last and a fifth planted fault, took 63.3 and 264.8 minutes. The schedule moves time between the two figures, since the cores slow one another down when all are busy (the README's CPU table). Neither run is inside a tenth of the last release's figures when it landed (51.4 and 252.3). The last release, run again on the same machine right after them, took 63.2 minutes and 308.4 CPU minutes, so against the same day's figures the run of 59ae727 takes 16.7 % less wall time and 4.8 % less CPU time. Its pattern took 147.0 minutes over the five corners against 125.8 for this design under the same order of benches.
