# rf_ctrl timing deck ran for nine minutes

The first tt run of the rf_ctrl timing deck (124 ns, about 1900 kit transistors) took 9.4 minutes of CPU. `tran 5p 124n` also limits the internal time step to 5 ps when no maximum step is given, so ngspice took about 25000 steps through long idle stretches.

The deck now runs `tran 10p 124n 0 50p`, which lets the step grow to 50 ps between edges while the 100 ps input edges are still resolved by truncation-error control. A tt run takes about 3.6 minutes.
