# Pattern bench too long for a 2-core CI

The pattern bench took 33 to 35 minutes a corner, and with the planted fault run after the sign-off runs the whole of .ci/run took 70 minutes on 8 cores. On 2 cores it would have passed the 120-minute limit of CI.

Three things set its run time: 88 cycles, because every write followed a cycle with wen low; 47 kit flip-flops (about 1,400 devices) that launched the pins and loaded dout; and gear integration, which took more steps than the trapezoidal method on this circuit.

The pattern now writes consecutive rows in consecutive cycles and reads back in each cycle the row written in the cycle before, which is also the sequence that a user runs most. Three writes still follow a cycle with wen low, another waddr and inverted wdata. The bench is 60 cycles long. Pins are driven by kit buffers fed through 1 kOhm from PWL sources, with edges 0.3 ns after the clock source edge, about where a kit flip-flop launched them, and each dout is loaded by a kit inverter and 5 fF. The macro decks integrate with the trapezoidal method. The planted read-latch fault is aimed at read_access (two runs of 2 minutes) instead of the pattern.

The pattern at tt then took 12.4 minutes with the schematic array, with 0 wrong bits of 864 checked. With the extracted array it takes 16 minutes a corner (CPU table in the README).
