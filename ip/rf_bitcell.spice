.subckt rf_bitcell wwl rwl wbl wblb rbl q qb vdda vss

* CROSS-COUPLED PAIR
* 0.12 nA off at ff 70 C against 0.36 nA at l=0.13u (leakage.csv), 0.35 nA/um at l=0.3u against 1.79 at 0.13u (gmid.csv)
xpuq q qb vdda vdda sg13_lv_pmos w=0.2u l=0.3u ng=1
xpuqb qb q vdda vdda sg13_lv_pmos w=0.2u l=0.3u ng=1
* 0.19 nA off at ff 70 C, near the narrow-width minimum of 0.16 nA at 0.2u (leakage.csv)
* l=0.13u because 0.8 nA/um there rises to 2.4 at 0.2u (gmid.csv)
xpdq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* WRITE ACCESS
* 0.16 nA off at ff 70 C (leakage.csv), 51 uA on at sf 1.08 V against 14 uA for the pull-up (253 and 69 uA/um, gmid.csv)
xwrq wbl wwl q vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xwrqb wblb wwl qb vss sg13_lv_nmos w=0.2u l=0.13u ng=1

* READ STACK
* 230 uA/um at ss 1.08 V 0 C (gmid.csv), so the stack of two sinks about 56 uA
xrdstore rdmid qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdselect rbl rwl rdmid vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends
