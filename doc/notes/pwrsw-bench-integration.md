# pwrsw bench showed vdda below vret after the entry

The first cut of the pwrsw bench ran with the configuration's gear integration at reltol 1e-4 and took about 2 minutes of CPU a corner, twice its budget. With `.option klu method=trap reltol=1e-3` it took 45 s, but at ff, 1.32 V, 0 C the current out of vret swung by about 40 uA from one step to the next, which is the ringing of the trapezoidal method. With gear at reltol 1e-3 and steps of up to 50 ns, the swing went away, but vdda fell 12 mV below vret at 14 ns, while it settles from vdd through the retention switch. Nothing in the circuit can pull vdda below vret there. The minimum sat on a step of 2.6 ns across a settle whose time constant is a few ns.

The bench now runs gear at reltol 1e-3 with trtol=1, which keeps the steps short where vdda settles. vdda then stays within 1.3 mV of vret after the entry at ff, 0 C (design run), and the lowest point of every corner is the wake-up dip, not the entry. A run takes 39 to 49 s of CPU.

Trapezoidal runs of an earlier sizing also gave a wake-up dip of 3.4 mV at ss, 0 C, where gear gives 8.9 mV on a sizing that differs from it in two driver devices only, so no figure of rf_pwrsw is taken from them.
