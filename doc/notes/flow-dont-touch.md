# rf_ctrl in the stock flow: attributes, buffers and the clock tree

Four things stopped or bent the first runs of the kit's OpenROAD flow on rf_ctrl.

- OpenROAD's netlist reader stopped at link_design with "stoi". The RTL marked its hand-placed cells with `(* keep, dont_touch = "true" *)`, which Yosys writes into the netlist, and the reader takes the value of dont_touch for a number. The cells now carry `(* keep *)` alone, and the flow holds them with set_dont_touch.
- With set_dont_touch applied after the floorplan, the floorplan had already removed the hand-sized buffers of clk, rd_en, le, pre_b and slp and the replica's load inverters (their outputs drive nothing but the replica's stages). The hold is now set before the floorplan.
- The clock tree builder stopped with ODB-0370, because the replica latch's D pin and the buffers of rd_en, le and pre_b sit on nets of the clock, which it must rewire. Those five cells are let go just before the tree is built and held again after it. The rest of the replica keeps its sizes throughout.
- The load inverters were written with a generate loop, and their instance names carried a bracket, which the flow's reader takes for a bus. They are now written out one by one.

The routed netlist then kept every named cell of rf_ctrl. OpenSTA does not carry a clock through the replica's transparent latch, so the sign-off timing script takes the replica's delay from the falling clock edge, with the late and early derates, as the source latency of the write clock, and checks the enable of the write clock gate and the write address and data against it.
