# A stopped clock cost as much as a running one

With the clock stopped in retention, the macro decks still spent about 2 s of CPU for every simulated ns, as in active cycles. A cut of the wake deck showed why: with `tran 200p` and no largest step, ngspice takes the output step as its largest step, so every quiet stretch is walked in 200 ps steps with a few Newton iterations each. The same 200 ns with a largest step of 2 ns took 725 time points against 803 for the first 60 ns alone.

The macro decks now give `tran 200p STOP 0 2n` (20 ns for the run with 30 us clock periods). Edges and the breakpoints of the sources still set the step where anything moves, and the checks still read dout on the 200 ps grid that linearize makes. A retention pause of 400 ns now costs a few seconds.
