# The vdd pin's peak at wake-up is the columns', not the header's

The wake bench first printed the vdd pin's peak current between W0 and W1 as the wake-up peak: 9.4 mA at ff, 1.32 V, 0 C, against the plan's 5 mA. The pin current of that run, read cycle by cycle, peaked at 8.3 to 9.4 mA in every active cycle as well, 0.2 to 0.3 ns after each rising edge (clock, decoders and read columns) and at the falling edge (precharge and write drivers). The wake-up's own peak came at the falling edge after W0, where slp releases 16 read bitlines and 16 write bitlines from ground at once. The header's inrush, 1 to 3 mA, came at W0.

The plan's 5 mA budget is the header's inrush (its table gives 2.4 mA for 8 um and 7.0 mA for 24 um). The row now reads the header's channel current between W0 and W1, and the bench prints the pin's peak in that window and in the active cycles beside it, so the wake-up can be seen to add no pin peak above an active cycle's.
