# The tte bench took 3 to 6 s a sample

With fF nodes the rms of the node difference is about 3 mV, so the first 10 mV stage from the hold state is a 3.5 sigma excursion, and each walk needed 0.3 to 2.7 million Euler steps to make it. Walking both stored states, four walks each, with a time step of a fiftieth of the fastest node time constant, took 5.7 s of CPU on one sample at 0.6 V (2.0 and 3.7 s for its two states), so 400 samples would have taken over 35 minutes of CI.

The bench now walks only the stored state with the smaller eye of the model's butterfly (the lower barrier; a test reverses the mismatch and sees the other node flip), with one walk to the first censored stage, a time step of a twentieth of the fastest time constant (the slower node, which sets the escape, is then within 1 percent of its variance) and a budget of 100 exits a stage. The first stage is given a million steps; a walk that has not left the hold state by then bounds the first level's rate by the time walked, as a censored stage. The rate sweep uses a 15 mV grid. A sample took 1.5 to 2.7 s with two walks, about 1 s of it in ngspice (16 samples at 0.6 and 0.5 V, 70 C), and the second walk was then dropped to keep CI within its CPU budget. The tests set their own number of walks (32 to 64).
