# First DRC of the drawn array

The first cut of layout/draw_array.py gave eleven rules broken in every cell or tap column. The kit's decks were run through `signoff run signoff/rf_array.toml --only drc`.

- Gat.d, four a cell: the PMOS diffusion narrows to 0.2 um under the 0.3 um gates and widens to 0.3 um at the contacts, and the widening stood 40 nm from the gate. A jog must lie 70 nm from GatPoly, and a contact 70 nm inside diffusion, so the contacts moved out to 140 nm from the gate edge.
- Gat.a and Gat.c: the right wordline gate met its contact pad over 55 nm only, so the pad's neck was too narrow and the gate's end too short. Both wordline gates now run through their pads.
- Cnt.d: that pad enclosed its contact by 60 nm; pads are now drawn from the contact with 70 nm.
- pSD.i: pSD stood 180 nm below the PMOS gates and must stand 300 nm. It now starts 320 nm below them.
- M1.d and M2.b: the contact and via pads were 0.29 um squares (0.084 um2 against the least Metal1 area of 0.09 um2), and the Metal2 pads of wblb and of the next cell's wbl were 30 nm apart across the cell edge. Pads are now longer along the bitline.
- V2.c, V2.c1, M2.c and M2.c1: the rbl pad on Metal2 ended flush with its Via1 and Via2. It now runs 50 nm past both.
- Cnt.b, Cnt.c and pSD.k in the tap column: the two tie contacts were 160 nm apart inside 60 nm of diffusion, and the tie's pSD was 0.238 um2 against 0.25 um2.

After these changes drc passes with no marker, in 7 s.
