# Macro benches started the array at its metastable point

The first wake bench at ff, 1.32 V, 0 C showed vdda 27.7 mV below vdd while both ports ran every cycle, against a budget of 20 mV. The lowest points came 0.4 to 1 ns after the falling edges, where a write's wordline rises, but the rows written there had never been written before.

No macro deck set the array's state, so the operating point left each of the 256 latches of rf_array near its metastable point, with both storage nodes at about half the supply. A cell there conducts through both its pull-up and its pull-down, and the array drew enough crowbar current from vdda to drop it across the header. The old sleep bench had the same start (its cells happened to resolve before it measured).

Every macro deck now leads q and qb of every cell to the inverse of the pattern's first pass, so that pass must flip every cell. The same run then gave 16.0 mV. The decks do it with .nodeset, which starts each cell in its state as .ic does: on the read_access deck at ss, .ic made every Newton iteration of the transient 45 % dearer (144 against 94 s of device evaluation over the same 3,560 iterations), for the same access time to 0.02 ps. The sleep bench also prints the smallest |q - qb| of the 256 cells at the time it measures.

The .nodeset did not hold after all: the first operating point fails and the gmin stepping after it drops every nodeset, so the decks went back to .ic (doc/notes/bench-array-start-state.md).
