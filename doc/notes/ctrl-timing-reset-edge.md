# rf_ctrl reset test landed on the clock gate's closing edge

After the replica stages were loaded, the ss run of the rf_ctrl timing deck reported that the write under reset did not finish (wr_en at 18 % of vdd at the start of its window). The replica delay at ss had grown to 1.05 ns, so wr_en rose at 55.3 ns, while rst_n fell at 55 ns. The reset no longer hit a pulse under way but arrived just as the clock gate closed, and the window opened on the rising edge of wr_en. The pulse itself ran to its full width.

rst_n now falls at 56 ns, well inside the pulse at every corner, and the window opens at 56.5 ns. Note that an asynchronous reset that lands on the clock gate's closing edge can still leave a short wr_en pulse. It writes its own row with its own data, since wa and wd are held by their latches.
