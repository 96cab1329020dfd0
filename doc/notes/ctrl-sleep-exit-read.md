# A read fired when sleep fell in a high phase

The first run of the logic bench gave three wrong words on dout, on the RTL and on the mapped netlist alike. The bench leaves ren high through a sleep period, as a user may, and lets sleep fall 0.3 ns after a rising edge. The read-enable latch had taken ren while the clock was low in sleep, and the read clock gate took awake straight from the sleep pin, so rd_en and le rose in the middle of that high phase. A short read of the row on raddr then replaced the word that dout was holding, although no read had been asked for after sleep.

The latch now takes ren and awake together, so a ren left high in sleep is never latched, and the gate keeps awake as well, so that sleep still stops a read at once. The bench gives 0 failures on both views, and the same case stays in it.
