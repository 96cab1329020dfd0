# Sense trip point lower than planned

The sense inverter was meant to trip high on rbl, so that a small drop is seen early. With a 1.0 um PMOS over a 0.15 um NMOS (a ratio of 6.7), a DC sweep of the column puts the trip at 0.53 of vdd at ss, 0 C and 1.08 V, 0.54 at tt, 0.55 at ff and 0.51 to 0.58 at fs and sf. At 1.08 V both devices are near threshold at mid-rail, so the trip moves only slowly with the ratio. A longer NMOS does not help, because sg13_lv has a lower threshold at longer channels.

We tried a 1.5 um PMOS over two stacked 0.15 um NMOS. It raised the trip to 0.56 of vdd at ss and 0.62 at ff, but cut the delay from rwl to dout at ss only from 506 to 499 ps, because the larger PMOS adds gate load to rbl. The single NMOS was kept. The column meets its read time with the lower trip point, and the half-keeper holds rbl at vdd, so the smaller high-side noise margin is not used up by leakage.
