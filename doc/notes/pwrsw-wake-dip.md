# vdda dips below vret at the wake-up

At the wake-up the retention switch turns off first, and vdda floats until the header conducts. Two charges pull it down in that gap. The retention gate falls from vdd to ground through the retention switch's gate-drain capacitance, and the header's gate falls by about a threshold before the header carries current. With 16 um of header and a 2 um by 0.5 um retention switch, vdda fell 9.6 mV below vret at ss, 0 C (gear, reltol 1e-4), of which about 5 mV came from the retention gate and 8 mV from the header gate, less what vret put back while its switch was still on. The array's vdda holds about 0.84 pF, so each fC costs 1.2 mV.

The first cut keeps the dip under its 10 mV with a 12 um header and a 2 um by 0.3 um retention switch, and the worst corner is ff, 1.32 V, 0 C at 9.4 mV. Slowing the retention gate's fall with weak pull-downs gained under 0.1 mV, so the charge is coupled after the switch is off and the edge rate does not matter.

A MOS capacitor of 8 by 8 um on vdda, gate on vdda, was tried to spread the charge. In a design run its gate leakage drew 1.8 nA from vdda at 0.6 V at ff, 0 C (0.13 nA at ss, 0 C), so it would add to the retention current and to the header leakage figure of rf_pwrsw alone, and it was taken out. The margin can be won back with a coupling capacitor of about 6 fF from hdr_drv, which rises as the header gate falls, to vdda, or with a header held at 12 um and a smaller retention switch once the bench holds retention long enough for it to settle at ss. Neither has been run with the bench's integration settings.
