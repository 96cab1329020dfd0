# rf_ctrl timing deck windows too tight at ss

The first ss run of the rf_ctrl timing deck reported four failures: rd_en and le low in a read cycle, rd_en and le high in idle cycles, pre_b not following clk, and a slow reset. Every one came from a window that opened within 0.1 to 0.7 ns of a clock or reset edge, while the outputs at ss, 1.08 V and 0 C were still moving (rd_en rises 0.54 ns after clk, and falls 0.53 ns after rst_n). The waveforms themselves were correct.

Level windows now open 1 ns after the edge that sets them, and the reset-to-enable bound is 1 ns. The edge delays are measured separately and reported.
