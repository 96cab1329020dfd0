# Butterfly eye left open at the rail

Three of four samples of the first tte runs stopped with "the cell holds no two states at 600 mV". The forward curve began at 0.6000037 V, 3.7 uV above the supply, and snm's eye search, which takes a side under 1 uV at a rail corner for a crossing, saw the eye of q = 0 run to the end of the sweep and left it out as open.

The deck kept ngspice's default tolerances (reltol 1e-3, vntol 1 uV), so a free node settled only to about a microvolt. The butterflies, the hold state and the noise runs now use reltol 1e-5, vntol 1 nV and abstol 1e-16 A, and the same sample's curves now start 3 uV under the supply, so the eye of q = 0 closes at its rail corner. The rate sweep, with both nodes forced, keeps the defaults.

The TTE sweep then stopped once more, at 0.4 V and 0 C on its worst sample, where a free node settled 1.5 uV above the supply with the tight tolerances as well. A response within 10 uV of the rails is now bounded by them before the eyes are found; one further off still goes to snm's range check, which refuses a curve more than 2 mV past a rail.
