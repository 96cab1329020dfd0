# Read stack short of current at ss

With both read devices at 0.4/0.13 um the stack sank 44 uA from a read bitline held at vdd, at ss, 0 C and 1.08 V, against the 50 uA that the read access budget assumes. Two devices in series give less than half of the 230 uA/um of one device, because the upper device loses gate drive to the voltage across the lower one.

Both devices are now 0.5/0.13 um, and the stack sinks 56 uA and discharges 10 fF by 0.4 V in 114 ps. The read stack carries no current in sleep, because rbl and rwl are at ground, so the extra width costs no sleep leakage.
