# Read column latch state at power-up

In the first run of the read column deck at ff, 70 C and 1.32 V, the delay from le to dout in the cycle that reads a 1 came out at -7.9 ns. The output latch has no reset, and the operating point left dout low at time zero, so the measure took the rise of dout at the first opening of the latch instead of the one in the second cycle.

The design is correct, and the deck was at fault. Every dout and rbl measure in the read column decks now starts after the cycle that it belongs to (td in the measure), so it cannot pick an edge from an earlier cycle, whatever the latch starts in.
