.subckt rf_rdcol rbl pre_b le slp dout vdd vss

* PRECHARGE
* about 16 fF of rbl (11.4 fF of the drawn array's wire, line_loads.csv, and 16 select drains) from ground
* to vdd in 1.5 ns takes 12 uA, and 0.6 um gives 73 uA at ss (122 uA/um, gmid.csv)
xpre rbl pre_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* HALF-KEEPER
* 16 read stacks leak about 11 nA at ff 70 C (1.37 nA/um of 0.5 um each, gmid.csv) against 9 uA here
* (60 uA/um at l = 0.5 um, ff), and one read stack sinks about 56 uA against 6 uA here at ss (39 uA/um)
xkeep rbl sn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1

* SLEEP CLAMP
* 231 uA/um at ss empties 12 fF in a few hundred ps, and adds 0.4 nA of leakage at ff (gmid.csv)
xclamp rbl slp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SKEWED SENSE
* PMOS at 6.7x the NMOS trips at 0.53 vdd at ss and 0.55 vdd at ff (DC sweep of this block).
* The NMOS stays at minimum length because a longer sg13_lv channel has a lower threshold
* (7.5 against 21 uA/um at 0.6 V, ss, gmid.csv) and would pull the trip point down.
xsp sn rbl vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xsn sn rbl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* LATCH ENABLE
* two transmission-gate gates (0.3 and 0.15 um) and their wire, about 2 fF, fanout 2 from 0.45 um
xple leb le vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnle leb le vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* LATCH
* input gate passes the sense output while le is high
xtni sn le lx vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtpi sn leb lx vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* minimum keeping loop, which never fights the input gate
xpf ly lx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnf ly lx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpb lz ly vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnb lz ly vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtnb lz leb lx vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtpb lz le lx vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* OUTPUT
* flip-flop D input and 5 fF of wire (about 7 fF), fanout 3 at Wp/Wn = 2 (fo4.csv)
xpo dout lx vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xno dout lx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rf_rdcol
