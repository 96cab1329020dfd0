# Pattern stopped at sf with "timestep too small"

In the CI run of commit 530b2cf, with rf_ctrl routed through the flow's clock tree, the pattern at sf stopped 0.86 ns into the run with "Timestep too small ... trouble with node sleep". Nothing switches there: the first clock edge comes at 2 ns. The other four corners ran to the end with no wrong bit.

A cut of the same deck to 4 ns, with the largest step held at the deck's 200 ps, stopped in the same way between 0.8 and 1.6 ns, on sleep or on a_sleep (the input of its pin buffer), with reltol, chgtol, rshunt and xmu (the damping of the trapezoidal method) changed one at a time. Gear integration, and the trapezoidal method with the largest step at 100 or 150 ps, ran through. With the netlist in which the flow leaves the clock as the RTL draws it, the same 4 ns cut ran through with the 200 ps step, and the whole pattern at sf gave 0 wrong bits in the next CI run (538b370).

The cause was not found beyond this. The decks keep the trapezoidal method and the 200 ps step, since gear costs some 15 percent more of CI's CPU; if the stop comes back, the largest step of the macro decks is the first thing to lower.
