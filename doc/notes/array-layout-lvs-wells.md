# LVS found the n-wells apart from vdda

With drc clean, the first lvs run of rf_array found 857 nets in the layout against 850 in the schematic: seven n-wells, each with the 64 PMOS of two rows, were not on vdda.

Each pair of mirrored rows shares one vdda rail on Metal1, and the n-well ties in the tap columns sit on that rail. Nothing joined the eight rails to each other, so only the pair that held the vdda label was on the port. The vss rails met only through the substrate.

Each tap column now carries a vdda and a vss strap on Metal3, with a Via1, a Metal2 pad and a Via2 onto every rail that it crosses, and the vdda and vss labels sit on the straps. lvs then matched, in 4 s.
