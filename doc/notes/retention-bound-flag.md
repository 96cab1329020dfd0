# TTE printed as a bound with no censored stage

The walker marked its figures as lower bounds whenever any walk of a sample had been censored. With several walks a sample, one walk can be censored at a stage that another walk crosses. The pooled stage then holds a crossing and is no bound, and if the walk that goes on crosses every later stage, the chain is an estimate. Such a case printed "a lower bound" with 0 censored stages.

The flag now follows the chain that sets the figures. A figure is a lower bound where a stage of that chain was censored, or where the walk stopped short of the flip level, since the stages left out only add time. The bench prints on every sample whether the time to error is an estimate or a bound, how many of the stages walked were censored, and the level at which the walk stopped. Tests script the walker's stages and check the flag for a chain with no censored stage, one censored stage, a stage censored in one walk and crossed in another, and a walk stopped short of the flip.

The tte bench walks once a sample, so its censored stage is always its own, and no figure of the tte runs at tt, 70 C moved: on the 20 samples that were run again (0.6 and 0.5 V) every figure and flag matched the 200-sample run of the same code before the change, and every sample is still a bound.
