.subckt rf_rowdec a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* Gate capacitance is about 1.6 fF/um of width at l = 0.13 um (1.69 NMOS, 1.43 PMOS at tt, gate_cap.csv).
* Wp/Wn = 2 is taken from fo4.csv, where it is within 2 % of the fastest FO4 at ss (72 ps).

* ADDRESS COMPLEMENTS
* 3.2 to 3.6 um of predecoder gates and wire on each, fanout 3
xpa0 a0b a0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xna0 a0b a0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpa1 a1b a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xna1 a1b a1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpa2 a2b a2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xna2 a2b a2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xpa3 a3b a3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xna3 a3b a3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* LOW PREDECODER WITH ENABLE
* NAND3 of en, a1, a0: three-high stack at 1.0 um pulls down like a 0.33 um device,
* enough for the 4.8 fF inverter input at about one FO4 (72 ps at ss)
xpla0 pln0 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpla1 pln0 a1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpla2 pln0 a0b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnla0 pln0 en nla0a vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnla1 nla0a a1b nla0b vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnla2 nla0b a0b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xplb0 pln1 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xplb1 pln1 a1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xplb2 pln1 a0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnlb0 pln1 en nlb0a vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnlb1 nlb0a a1b nlb0b vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnlb2 nlb0b a0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xplc0 pln2 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xplc1 pln2 a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xplc2 pln2 a0b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnlc0 pln2 en nlc0a vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnlc1 nlc0a a1 nlc0b vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnlc2 nlc0b a0b vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpld0 pln3 en vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpld1 pln3 a1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpld2 pln3 a0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnld0 pln3 en nld0a vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnld1 nld0a a1 nld0b vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnld2 nld0b a0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* four row NAND inputs (12.8 fF) and 11 to 52 um of wire up the decoder (10 to 21 fF extracted), fanout 5 to 7
xplo0 pl0 pln0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnlo0 pl0 pln0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xplo1 pl1 pln1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnlo1 pl1 pln1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xplo2 pl2 pln2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnlo2 pl2 pln2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xplo3 pl3 pln3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnlo3 pl3 pln3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* HIGH PREDECODER
* NAND2 stack at 0.8 um pulls down like 0.4 um, fanout 1.8 onto the inverter
xpha0 phn0 a3b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpha1 phn0 a2b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnha0 phn0 a3b nha0a vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnha1 nha0a a2b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

xphb0 phn1 a3b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xphb1 phn1 a2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnhb0 phn1 a3b nhb0a vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnhb1 nhb0a a2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

xphc0 phn2 a3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xphc1 phn2 a2b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnhc0 phn2 a3 nhc0a vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnhc1 nhc0a a2b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

xphd0 phn3 a3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xphd1 phn3 a2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xnhd0 phn3 a3 nhd0a vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnhd1 nhd0a a2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* same load as the low predecoder lines, fanout 7
xpho0 ph0 phn0 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnho0 ph0 phn0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xpho1 ph1 phn1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnho1 ph1 phn1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xpho2 ph2 phn2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnho2 ph2 phn2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xpho3 ph3 phn3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
xnho3 ph3 phn3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* ROW NAND2
* stack at 1.0 um pulls down like 0.5 um, fanout 1.8 onto the 5.8 fF driver input
xpr0a wn0 pl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr0b wn0 ph0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr0a wn0 pl0 nr0 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr0b nr0 ph0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr1a wn1 pl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr1b wn1 ph0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr1a wn1 pl1 nr1 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr1b nr1 ph0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr2a wn2 pl2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr2b wn2 ph0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr2a wn2 pl2 nr2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr2b nr2 ph0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr3a wn3 pl3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr3b wn3 ph0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr3a wn3 pl3 nr3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr3b nr3 ph0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr4a wn4 pl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr4b wn4 ph1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr4a wn4 pl0 nr4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr4b nr4 ph1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr5a wn5 pl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr5b wn5 ph1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr5a wn5 pl1 nr5 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr5b nr5 ph1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr6a wn6 pl2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr6b wn6 ph1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr6a wn6 pl2 nr6 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr6b nr6 ph1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr7a wn7 pl3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr7b wn7 ph1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr7a wn7 pl3 nr7 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr7b nr7 ph1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr8a wn8 pl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr8b wn8 ph2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr8a wn8 pl0 nr8 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr8b nr8 ph2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr9a wn9 pl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr9b wn9 ph2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr9a wn9 pl1 nr9 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr9b nr9 ph2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr10a wn10 pl2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr10b wn10 ph2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr10a wn10 pl2 nr10 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr10b nr10 ph2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr11a wn11 pl3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr11b wn11 ph2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr11a wn11 pl3 nr11 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr11b nr11 ph2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr12a wn12 pl0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr12b wn12 ph3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr12a wn12 pl0 nr12 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr12b nr12 ph3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr13a wn13 pl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr13b wn13 ph3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr13a wn13 pl1 nr13 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr13b nr13 ph3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr14a wn14 pl2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr14b wn14 ph3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr14a wn14 pl2 nr14 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr14b nr14 ph3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

xpr15a wn15 pl3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xpr15b wn15 ph3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xnr15a wn15 pl3 nr15 vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xnr15b nr15 ph3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* WORDLINE DRIVERS
* 16 read-stack gates of 0.5 um or 32 access gates of 0.2 um (about 13 fF) and 14.7 fF (rwl) or
* 16.4 fF (wwl) of the drawn array's wire (line_loads.csv), fanout 5 from a 5.8 fF input
xpw0 wl0 wn0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw0 wl0 wn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw1 wl1 wn1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw1 wl1 wn1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw2 wl2 wn2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw2 wl2 wn2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw3 wl3 wn3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw3 wl3 wn3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw4 wl4 wn4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw4 wl4 wn4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw5 wl5 wn5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw5 wl5 wn5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw6 wl6 wn6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw6 wl6 wn6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw7 wl7 wn7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw7 wl7 wn7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw8 wl8 wn8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw8 wl8 wn8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw9 wl9 wn9 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw9 wl9 wn9 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw10 wl10 wn10 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw10 wl10 wn10 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw11 wl11 wn11 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw11 wl11 wn11 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw12 wl12 wn12 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw12 wl12 wn12 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw13 wl13 wn13 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw13 wl13 wn13 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw14 wl14 wn14 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw14 wl14 wn14 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xpw15 wl15 wn15 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnw15 wl15 wn15 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends rf_rowdec
