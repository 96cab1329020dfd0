# rf_ctrl latches mapped with a clock inverter each

The first mapped netlist of rf_ctrl held 24 sg13g2_dlhq_1 latches for wa and wd, each behind its own sg13g2_inv_1 on the clock. dfflibmap picks the cheapest match for a low-transparent latch without reset, and a high-transparent latch with an inverter costs less area than sg13g2_dllrq_1. The 24 inverters loaded the internal clock, added a gate of skew to every write latch, and no longer matched the latch in the write clock replica.

We now run dfflibmap with -dont_use on sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dlhrq_1 and sg13g2_dllr_1. Every latch then maps to sg13g2_dllrq_1 with RESET_B on rst_n or a tie cell, which is the cell used in the replica.
