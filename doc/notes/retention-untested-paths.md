# Retention model paths that no test reached

Seven changes to the retention model passed every test of tests/test_retention.py: the lobes swapped at the tte bench's call of weak_state, the printed tte_is_bound forced to 1, k = 1 for the censored bound inside chain, the capacitance halved in the ngspice run, in the rate file or in the walker, and the sign of the coupling capacitance flipped. At 0.2 V and 70 C on sample 77 the first moved the 256-bit figure from 122 to 7.8e13 years, k = 1 to 3.8e5 years and the flipped coupling to 0.069 years.

Each path now has a test with a known answer:

- The bench's lobe-to-walk step runs through bench.main on a synthetic latch of Eq. 2 devices, with the ngspice runs replaced by its currents, written and read as a rate file. With the mismatch in either sign, the printed tte_weak_state must name the state with the smaller eye, and tte_mean_years must equal the walk of that state, which flips at least 10^4 times sooner than the other. The printed tte_is_bound must be 0 where the walk reaches the flip with no censored stage and 1 where the first stage is censored.
- chain is held to Eq. 4 worked by hand for two and three censored stages, and for a censored first stage beside a censored later one, each censored stage taking M + 1 = B / -ln(0.05/k).
- Capacitances are compared in fF with no absolute tolerance: the two-node RC network through ngspice within 1 percent, the rate file within 1e-5, and the bench's printed cap_q_ff, cap_qb_ff and cap_coupling_ff on an unequal matrix. numpy's default absolute tolerance of 1e-8 had let any femtofarad matrix pass.
- The coupling is checked away from the hold state, where the noise row cannot see its sign. From 5 mV off the saddle of a symmetric latch with 6 fF nodes, the walk must fall to -50 mV in the time of the mean drift integrated with the given matrix, within 20 percent. Flipped, the coupling halves the differential capacitance and the time.

The bench's first line now says that only the censored stages are bounded together at 95 %, and that stage 1 and every crossed stage are single draws. It also prints tte_crossed_stages, the stages walked minus those censored. Where it is 0, every stage walked was censored, and the figure is a closed form of the walk's settings: the first stage's steps times the time step over -ln(0.05/k), times (B / -ln(0.05/k)) for each later stage, times 4.1e-4. The cell enters only through the time step. On the 200 samples at 0.6 V and 70 C, 71 are censored at every stage, and the closed form gave the printed figure of four of them to six digits. The smallest figure of the 200 is that of sample 86, with a hold SNM of 251.3 mV against a mean of 245.4 mV, and one crossed stage beside 19 censored ones.
