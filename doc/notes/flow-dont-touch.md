# rf_ctrl in the stock flow: attributes, buffers and the clock tree

Five things stopped or bent the first runs of the kit's OpenROAD flow on rf_ctrl.

- OpenROAD's netlist reader stopped at link_design with "stoi". The RTL marked its hand-placed cells with `(* keep, dont_touch = "true" *)`, which Yosys writes into the netlist, and the reader takes the value of dont_touch for a number. The cells now carry `(* keep *)` alone, and the flow holds them with set_dont_touch.
- With set_dont_touch applied after the floorplan, the floorplan had already removed the hand-sized buffers of clk, rd_en, le, pre_b and slp and the replica's load inverters (their outputs drive nothing but the replica's stages). The hold is now set before the floorplan.
- The load inverters were written with a generate loop, and their instance names carried a bracket, which the flow's reader takes for a bus. They are now written out one by one.
- The clock tree builder stopped with ODB-0370, because the replica latch's D pin and the buffers of rd_en, le and pre_b sit on nets of the clock, which it must rewire. Released while the tree was built, they came through, but the tree itself cost more than it gave. Of buf_4 with balancing loads, it put 0.4 ns of delay buffers in front of the read latches and the read clock gate to match the write registers, 28 hold buffers on the data inputs, and 45 tie cells came with it from the tie repair; the read access at ss rose from 1.57 to 2.48 ns and the active power at tt from 0.50 to 0.72 mW, over the 0.6 mW row. A tree of buf_1 with no dummy loads gave 0.69 mW and 2.97 ns. Taking the four delay buffers out gave rd_en 0.4 ns sooner but left the replica's edge 30 ps ahead of wa at the fast corner.
- The flow now leaves the clock as the RTL draws it, clk_core from one buf_8 to about 50 clock pins: the tree builder is given the pin's net alone, which has one load and is skipped. No hold buffer is needed, there is one tie cell for each constant, the read access at ss is 1.67 ns and the active power 0.52 mW. The flow's final report counts one max-fanout violation, that buf_8 against the library's fanout limit of 8; its slew and capacitance are within the library's limits.

OpenSTA does not carry a clock through the replica's transparent latch, so the sign-off timing script takes the replica's delay from the falling clock edge, with the late and early derates, as the source latency of the write clock, and checks the enable of the write clock gate and the write address and data against it. The write data are latched in the write drivers, so the script also takes the late arrival of the falling wle at its pin, adds the delay of each driver's local inverter from wle to wleb at 50 % (0.17 ns at slow and 0.06 ns at fast, from 0.163 ns at ss, 0 C and 0.051 ns at ff, 70 C in the power bench of the macro), and holds every wd pin to move only after that. The pattern holds the latch closed to 90 % of wleb before each wd moves, on transistors at every corner.
