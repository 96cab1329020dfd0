# Active power over its row with the periphery drawn

With rf_rdcol, rf_wdrv and rf_rowdec extracted, the power bench at tt, 1.2 V gave 0.630 mW against the specification's 0.6 mW (signoff sim power at tt on the design of 1899bf2), where the schematic periphery of the last release had given 0.566 mW. The bench runs both ports every cycle on alternating data, so every wd line, write bitline and dout bit moves in every cycle.

Split by block (benches/supply_split.py on the same run), against the last release's split:

| Block | Last release | Drawn periphery |
|---|---|---|
| rf_ctrl | 320.6 uA | 344.9 uA |
| Read columns | 59.9 uA | 76.6 uA |
| Write drivers | 60.7 uA | 65.5 uA |
| Read and write decoders | 27.3 uA | 31.9 uA |
| rf_pwrsw and the array | 3.0 uA | 6.6 uA |

The same bench with one block taken back to its schematic showed where the rise came from: the drawn read columns added 24.8 uW (0.584 against 0.608 mW), the drawn write drivers 0.6 uW. In rf_ctrl the longer wd, le and pre_b runs of the floorplan add about 15 uA by arithmetic (C V f of the added wire), all switched every cycle. The array's share doubled because every write of the bench now flips its cells, which start from a defined state.

rf_ctrl split by cell type (its cells fed from sources of their own, same run): latches 112 uA, flip-flops 101 uA, the clock gates and clk_core's inv_8 57 uA, buffers 39 uA, the AND gates of the synchronous clear 16 uA, other gates 20 uA.

Changes, each measured on the power bench at tt:
- The sequencer's state, slp and ready registers were clocked in every cycle, though in ACTIVE with sleep low none of them can move. Its clock gate now also stops there: 0.608 mW (minus 18 uA).
- Taking the synchronous clear off the write address and data registers removed 20 AND gates, but the flow then put 21 hold-delay cells (dlygate4sd3) on the same inputs, and the bench gave 0.642 mW. The clear stays.
- The replica's nine dummy loads were inverters whose outputs moved every cycle; they are NAND2 inputs with the other input low, which present the same 2.9 fF and never switch.
- dout leaves the drawn read columns at the macro's top edge, so the top level no longer estimates 10 um of wire to the pin.
- rf_rdcol's output inverter moved next to its latch and its le inverter went from 0.6/0.3 to 0.3/0.15 um, which took 18 % off the leaf's switched wire (doc/notes/rdcol-layout.md).

With the last three together the bench gave 0.5955 mW at tt (signoff sim power at tt on 8635947, and the same figure in CI's run of 0f71cbf), 0.7 % under the row. The three attempts of this note are the sequencer's clock gate (0.608 mW), the clear taken off (0.642 mW, reverted) and the last three changes together (0.5955 mW).

These figures are on the bench's earlier addresses. On the scattered addresses that the bench now runs, the design of 6ec7675 read 0.651 mW, over the row (doc/notes/active-power-scattered-addresses.md).
