.subckt rf_pwrsw hdr_en ret_en vdd vret vdda vss

* INPUT INVERTER
xpri ret_b ret_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnri ret_b ret_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* RETENTION GATE SENSE
* NMOS 6.7x the PMOS, so ret_off rises only once ret_gate is near ground
xprs ret_off ret_gate vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xnrs ret_off ret_gate vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* HEADER GATE SENSE
* PMOS 10x the NMOS, so hdr_on falls only once hdr_gate is near vdd
xphs hdr_on hdr_gate vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xnhs hdr_on hdr_gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* HEADER GATE DRIVER
* hdr_req falls when hdr_en is high and the retention gate is sensed off
xpha hdr_req hdr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xphb hdr_req ret_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnha hdr_req hdr_en nha vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnhb nha ret_off vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

xphi hdr_drv hdr_req vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnhi hdr_drv hdr_req vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The pull-down sets the header's turn-on edge and so the wake-up peak (2.7 mA at ff 1.32 V 0 C,
* 1.33 ns wake-up at ss 0 C, pwrsw bench).
xphd hdr_gate hdr_drv vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
xnhd hdr_gate hdr_drv vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* RETENTION GATE DRIVER
* ret_gate rises only with hdr_en low, ret_en high and the header gate sensed off, so the header wins.
* Three PMOS in series at 1.2 um each raise about 19 fF of retention gate (3.2 fF/um at l=0.3u, gate_cap.csv).
xpra ret_gate hdr_en pra vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xprb pra ret_b prb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xprc prb hdr_on vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* weak pull-downs slow the retention switch's turn-off, which gains under 0.1 mV of the wake-up dip (ff 0 C)
xnra ret_gate hdr_en vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xnrb ret_gate ret_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xnrc ret_gate hdr_on vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* SWITCHES
* 12 um carries about 110 uA with 24 mV across it at ss 0 C (9.3 uA/um, Power modes plan) and leaks
* 17 nA at ff 70 C (1.44 nA/um, leakage.csv), inside its 50 nA. Its gate-drain charge pulls vdda down
* before it conducts, which sets most of the wake-up dip below vret.
xheader vdda hdr_gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
* NMOS, so no junction forward-biases from vret while vdd is absent. Its gate reaches vdd only, 0.48 V over
* vret at 1.08 V, where l=0.3u has the lower threshold (reverse short-channel effect) and pulls vdda from
* vdd to vret over ten times faster than l=0.13u (design deck at ss 0 C). 6 um brings the array and the
* reservoir below to within a few mV of vret in about 200 ns at ss, 0 C (pwrsw bench).
xretain vdda ret_gate vret vss sg13_lv_nmos w=6u l=0.3u ng=2

* VDDA RESERVOIR
* MIM between Metal5 and TopMetal1 over the array, 4 x 18 x 18 um at 1.5 fF/um2, about 1.9 pF against the
* array's own 0.84 pF. Write spikes under the header and the gate coupling at the switchover shrink with
* the total, and a MIM adds no leakage to vdda in retention.
xreservoir0 vdda vss cap_cmim w=18u l=18u
xreservoir1 vdda vss cap_cmim w=18u l=18u
xreservoir2 vdda vss cap_cmim w=18u l=18u
xreservoir3 vdda vss cap_cmim w=18u l=18u

.ends rf_pwrsw
