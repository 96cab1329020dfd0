# ngspice ran the transient twice

A deck with a `.tran` card and a `.control` block that calls `run` is simulated twice by `ngspice -b`: once by `run`, and again after the block ends. On the whole macro this doubles the CPU time of every bench.

The whole-macro decks therefore have no dot analysis. The `.control` block runs `tran` itself and measures with control-language `meas` and `let`, so the transient runs once.
