# Model noise read 16 to 32 percent under ngspice .noise

The first noise check compared the model's stationary rms at the hold state (from the linearized Eq. 1) with ngspice's onoise_total from 1 kHz to 10 THz. On schematic samples at tt, 70 C and 0.6 V the model read 16 percent low on q and 32 percent low on qb, although both noise corners agreed within 2 percent.

Two things were behind it. The kit sets PSP's thermal-noise factor fnt to 1.85 on sg13_lv_pmos, so a held-high node carries 1.9 times the Nyquist noise of its pull-up (a single PMOS at Vds = 0 read 1.91 times 4kTg, an NMOS 1.04 times). The model now reads fnt of every device from ngspice and moves charge in packets of fnt q at rates divided by fnt, so that the mean current is unchanged and the noise is fnt times the shot noise. The rest was a shelf of noise above about 40 GHz (about 1e-18 V^2/Hz from 0.1 to 10 THz), which comes from the devices' gate-resistance network. The model's spectrum matches ngspice's within 5 percent up to 10 GHz and falls off above it.

Both rms figures now integrate the same density from 1 kHz to ten times ngspice's corner of that node, where a single pole holds 94 percent of its variance. The errors on the same samples are 3 to 7 percent. A test holds the whole ngspice path to a two-node RC network of known capacitances (the capacitance matrix within 1 percent, compared in fF with no absolute tolerance, and corner and band rms within 2 percent of the analytic ones). The first form of that test compared in farads with numpy's default absolute tolerance of 1e-8, which any femtofarad matrix meets, so it held the matrix to nothing.
