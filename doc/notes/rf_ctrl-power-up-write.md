# rf_ctrl write pulse at power-up

At ff (1.32 V, 70 C) and sf (1.08 V, 70 C) the timing deck showed wr_en high from time zero to about 2.5 ns, with rst_n low and clk low. The latch inside sg13g2_lgcp_1 has no reset, and the operating point left it set. While clk is low the gate's clock (the delayed inverted clock) is high, so the latch is closed and its state reaches wr_en until the first rising edge of clk. At tt and ss the operating point happened to leave it clear.

Clearing that latch with rst_n would also cut a write pulse that is under way when rst_n falls, which the write path must let finish. Instead the macro powers up in sleep. sleep holds the gate's clock low, the latch is then transparent and takes the cleared write enable, and no pulse follows when sleep falls. The timing deck now starts with sleep high for the first 7 ns, and its power-up check reads wr_en below 10 % of vdd until the first write.
