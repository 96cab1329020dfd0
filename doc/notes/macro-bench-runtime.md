# Whole-macro benches too slow for CI

The first read_access run of the whole macro at tt (82 ns, about 5,300 sg13_lv devices with the bench's kit cells, 20,169 circuit equations) had not finished after 12 minutes of CPU and was stopped. A 20 ns cut of the same deck took 5.3 minutes with `tran 20p` and 3.8 minutes with `tran 200p`, so the pattern bench (about 700 ns) would have run for two hours.

Two causes added up. ngspice takes the output step as the largest internal step when none is given, so `tran 20p` forced a 20 ps step through every quiet stretch. With the SPARSE solver the matrix factor took a quarter of each Newton iteration, and each iteration cost about 60 ms, most of it in the PSP model's evaluation.

The whole-macro decks now use a 200 ps output step (the grid on which the pattern reads dout), KLU and reltol=1e-3. A 10 ns cut went from 100 s to 31 s of transient time, with 681 against 1,464 iterations. A read_access or power run now takes about 4 minutes of CPU. Note that KLU breaks .noise, so the option sits in these decks and not in the configuration.
