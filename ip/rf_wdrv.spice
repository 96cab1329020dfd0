.subckt rf_wdrv d wle slp wbl wblb vdd vss

* LATCH ENABLE
* input gate and keeper gates, 0.45 um (about 0.7 fF), fanout 1 from 0.45 um
xple wleb wle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnle wleb wle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* INPUT LATCH
* Open while clk is low, so d may move from the rising edge on while the wordline of the cycle before falls.
* input gate onto the NAND's 1.2 um of gate (about 2 fF)
xtn d wle lx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp d wleb lx vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Keeper from dn, which is the inverse of lx while slp is low, on only while the input gate is off.
* minimum stacks, which hold lx against leakage alone
xkp1 kp dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkp2 lx wle kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkn2 lx wleb kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkn1 kn dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* LOCAL SLEEP INVERTER
* two NAND inputs (3.8 fF), fanout 2.6 at Wp/Wn = 2 (fo4.csv)
xps slpb slp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xns slpb slp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SLEEP-GATED INPUT STAGE
* Both NAND outputs are forced high in sleep, so both bitlines are driven low.
* stack at 0.6 um pulls down like 0.3 um, fanout 3 onto a driver and the second NAND (5.7 fF)
xpg0 dn lx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpg1 dn slpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xng0 dn lx ng0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xng1 ng0 slpb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* second NAND gives the true data, fanout 2 onto the wblb driver
xph0 dt dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xph1 dt slpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnh0 dt dn nh0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnh1 nh0 slpb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* BITLINE DRIVERS
* 16 access drains (about 4.5 fF) and up to 15.9 fF of the drawn array's wire (line_loads.csv),
* about 20 fF. The NMOS is 4x the 0.2 um access
* device, so the low bitline stays near ground while a cell is written (231 uA/um, ss, gmid.csv).
xpd0 wbl dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xnd0 wbl dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xpd1 wblb dt vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xnd1 wblb dt vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends rf_wdrv
