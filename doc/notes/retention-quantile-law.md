# 256-bit quantile law left unstated

The model's 256-bit figure takes the exponential law of a rare escape, 4.1e-4 times the chained mean time to error (the cell's 10th percentile is 0.105 times it). Where two or more walks of a sample each reach the flip with no censored stage, it takes the smaller of that and a log-normal fitted to their own times. Neither the README nor the datasheet said so, and the tte bench, which walks once a sample, never fits the log-normal.

An escape over a barrier many kT high forgets how long the cell has waited, so its time to error is exponential, with a spread in ln t of 1.28. "Thermal Noise-Induced Error Simulation Framework for Subthreshold CMOS SRAM" (Section III, Fig. 3) reads a log-normal from the times of its walks, as the product of the (M[n] + 1) of Eq. 4. Within one walk each M[n] is a single draw, and a product of single draws spreads in ln t whatever the cell, by more as more stages are rare. On the synthetic latch of the tests (60 aF nodes, 70 C), the walks' own times spread by 1.1 to 1.2 in ln t at 0.08 V, where 200 direct runs spread by 0.99, by 2.0 to 2.2 at 0.10 V and by 2.6 to 2.9 at 0.12 V (100 to 200 walks for each of 5, 10 and 20 mV steps). At 0.12 V the fitted log-normal's 256-bit figure was 4.2e-5 s with 5 mV steps and 2.6e-4 s with 10 mV steps, while the exponential law gave 0.036 and 0.034 s. The log-normal spread therefore depends on the walk's decrement and budget as well as on the cell, and it is kept only as the smaller of the two, never alone.

Tests hold the exponential law to its quantiles (0.105 and 4.1e-4 of the mean), check that exponential times keep it (a fitted log-normal would read 19 times higher), check both orders of the smaller-of on log-normal times of known spread and on scripted walks, and refuse a non-positive or non-finite time.
