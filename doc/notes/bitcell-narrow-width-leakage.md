# Bit cell leakage did not fall with width

The first sizing took the off current per um of the gm/ID tables, which are made on 1 um devices, and narrowed the cell to cut its sleep leakage. The cell leaked 0.58 nA at ff, 70 C and 0.6 V both with 0.3 um pull-downs and 0.2 um access devices and with 0.2 and 0.15 um, and 0.63 nA with 0.15 um pull-downs.

The cause is the narrow-width effect of sg13_lv. At ff and 70 C an NMOS of 0.15 um leaks 0.20 nA, one of 0.2 um 0.16 nA and one of 0.3 um 0.19 nA, against the 0.12 nA that 0.8 nA/um predicts for 0.15 um. The PMOS follows the usual short-channel trend instead, so its leakage falls with length (0.36 nA at 0.2/0.13 um, 0.12 nA at 0.2/0.3 um).

We added sizing/leakage.py, which writes the off current against width and length at |Vds| = 0.6 V and Vgs = 0 for every corner into sizing/tables/leakage.csv. The cell now uses NMOS of 0.2 and 0.3 um at minimum length and PMOS of 0.2/0.3 um, and leaks 0.47 nA at ff and 70 C.
