# rf_ctrl in the flow after the core clock gate

Two things went wrong in the first runs of the flow with rf_pwrseq inside rf_ctrl.

- The tree builder stopped with ODB-0370 on u_pwrseq.u_seq_clk_buf. The clk pin used to drive one buf_8, so the builder saw a net with one load and left it alone. The pin now drives the clock gate's NAND2 and the sequencer's clock buffer, two loads, and the builder tried to put a tree in front of them, which needs to rewire the held cells. The builder is now pointed at u_pwrseq.clk_core_b, the net between the gate's NAND2 and its inv_8, which has one load and is skipped, so the clock stays as the RTL draws it.
- The repair after global routing put four delay gates (sg13g2_dlygate4sd3_1, 0.53 ns each at slow) on raddr. The NAND2 and inv_8 bring clk_core about 0.09 ns later than the buf_8 did, so the read address latches close later, and the repair found a hold slack of 0.021 ns at one of them, under the flow's margin of 0.05 ns. The delay gates would have added their delay to the read setup time. The raddr nets are now held with set_dont_touch before the floorplan, and the routed rf_ctrl keeps a hold slack of 0.060 ns at slow with the 5 % derate, the worst of the design.
