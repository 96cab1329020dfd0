# Macro benches lost the array's start state

The macro decks led the array to the inverse of the pattern's first pass with .nodeset, which was taken for as good as .ic. It was not. The first operating point of every macro deck fails on a singular matrix, and the dynamic gmin stepping that ngspice falls back on drops every .nodeset. The node named in the warning is an internal node of a device, either the noise node of rf_rdcol's sense NMOS (n.xdut.xrcol0.xsn.nsg13_lv_nmos#NOI) or a node inside a flip-flop of the routed rf_ctrl. PSP's noise node has no conductance but 1/mig, which vanishes in a device that is fully off.

On read_access at tt all 256 cells then started within 2e-6 mV of q = qb (start_cells_off = 256), and the design review found the same in CI's own logs at tt, sf, fs and ff, with every cell at q = 0 at ss, so half of the pattern's first-pass writes flipped nothing. The old check at 499 ns of the sleep bench read 600 mV, because the cells had resolved by then.

Every macro deck now holds the state with .ic, which survives the gmin stepping, and prints at its first output point the smallest |q - qb| of the 256 cells (start_split_mv) and the number of cells that are not at least half the supply towards their intended state (start_cells_off). Rows in signoff/rf16x16.toml judge both in every macro bench at the corners of its own rows. With .ic the same read_access deck started every cell on its rails (0 cells off, 1200 mV), and its two runs took 9.5 against 7.1 CPU minutes with .nodeset.

The wake bench at ff, 1.32 V, 0 C then showed vdda 7.5 mV below vdd with both ports every cycle (trapezoidal integration, schematic periphery), against 14.8 mV in CI with .nodeset, and a design run with .ic had given 7.1 mV before the decks moved to .nodeset. Between the two CI figures the sequencer's state encoding and the wire estimates changed as well, so this run does not show which change moved the droop.
