# The kit's channel current is a magnitude

The sleep bench first took the current into the array as the sum of the two switches' channel currents, @n...[ids], with the sign of a current into the drain. It read -120.6 nA. A two-device check showed that the kit's PSP model gives ids positive whichever way the channel conducts: an NMOS with 6.3 uA flowing from its source to its drain read +6.3 uA, and so did a PMOS carrying 0.3 nA from source to drain.

The vret pin feeds the retention switch and nothing else, so that switch's current now comes from the pin with its sign. The header carries current only from vdd down to vdda, so its ids is taken as a magnitude. The array current then reads +120.4 nA at ff, 70 C, against 120.7 nA for the array alone.
