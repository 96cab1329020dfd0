# Iterative walk disagreed with direct runs

The first cut of the walk followed "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Section II.B) as written: a stage n attempt left the checkpoint at level n-1 and counted a loop exit when the node difference rose above level n-2, and the stages chained by Eq. 4, t[n] = (M[n] + 1) t[n-1] + b[n]. On a synthetic latch of Eq. 2 devices (30 aF nodes, 70 C), where a direct run flips in well under a million steps, the chained mean came out 28 times the direct mean at 0.1 V and 2.7 times at 0.085 V.

Eq. 4 charges every exit with t[n-1], the whole time from the hold state to level n-1, but an exit above level n-2 has come back only one step. Charging t[n-1] - t[n-2] instead gave 0.6 to 0.75 of the direct mean, because the common mode of the two nodes remembers the way the walk came: a walk that has just risen through level n-2 takes longer to come down again than one that first fell through it.

A loop exit is now a return to the hold level itself, from where the process does need t[n-1] again, so Eq. 4 holds as written, with b[n] the whole time walked in the stage (failed attempts included). The stages of all walks are pooled for the mean, which keeps the heavy tail of single chains from pulling it low. At 0.08 V the chained mean lies within 1.3 times the mean of 200 direct runs for steps of 10 and 20 mV, and the tests hold both within 1.5 times.
