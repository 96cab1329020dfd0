* two cells a line, with coupling
.subckt rf_array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7
+ wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda vss
C0 wwl0 vss 10f
C1 wwl0 rwl0 0.002p
C2 rwl0 vss 3000a
C3 wbl0 vss 8f
C4 wblb0 a_0# 7e-15
C5 rbl0 vss 4.5f
C6 wwl1 vss 10f
C7 wwl1 rwl1 0.002p
C8 rwl1 vss 3000a
C9 wbl1 vss 9f
C10 wblb1 a_1# 7e-15
C11 rbl1 vss 4.5f
C12 wwl2 vss 10f
C13 wwl2 rwl2 0.002p
C14 rwl2 vss 3000a
C15 wbl2 vss 10f
C16 wblb2 a_2# 7e-15
C17 rbl2 vss 4.5f
C18 wwl3 vss 10f
C19 wwl3 rwl3 0.002p
C20 rwl3 vss 3000a
C21 wbl3 vss 11f
C22 wblb3 a_3# 7e-15
C23 rbl3 vss 4.5f
C24 wwl4 vss 10f
C25 wwl4 rwl4 0.002p
C26 rwl4 vss 3000a
C27 wbl4 vss 12f
C28 wblb4 a_4# 7e-15
C29 rbl4 vss 4.5f
C30 wwl5 vss 10f
C31 wwl5 rwl5 0.002p
C32 rwl5 vss 3000a
C33 wbl5 vss 13f
C34 wblb5 a_5# 7e-15
C35 rbl5 vss 4.5f
C36 wwl6 vss 10f
C37 wwl6 rwl6 0.002p
C38 rwl6 vss 3000a
C39 wbl6 vss 14f
C40 wblb6 a_6# 7e-15
C41 rbl6 vss 4.5f
C42 wwl7 vss 10f
C43 wwl7 rwl7 0.002p
C44 rwl7 vss 3000a
C45 wbl7 vss 15f
C46 wblb7 a_7# 7e-15
C47 rbl7 vss 4.5f
C48 wwl8 vss 10f
C49 wwl8 rwl8 0.002p
C50 rwl8 vss 3000a
C51 wbl8 vss 16f
C52 wblb8 a_8# 7e-15
C53 rbl8 vss 4.5f
C54 wwl9 vss 10f
C55 wwl9 rwl9 0.002p
C56 rwl9 vss 3000a
C57 wbl9 vss 17f
C58 wblb9 a_9# 7e-15
C59 rbl9 vss 4.5f
C60 wwl10 vss 10f
C61 wwl10 rwl10 0.002p
C62 rwl10 vss 3000a
C63 wbl10 vss 18f
C64 wblb10 a_10# 7e-15
C65 rbl10 vss 4.5f
C66 wwl11 vss 10f
C67 wwl11 rwl11 0.002p
C68 rwl11 vss 3000a
C69 wbl11 vss 19f
C70 wblb11 a_11# 7e-15
C71 rbl11 vss 4.5f
C72 wwl12 vss 10f
C73 wwl12 rwl12 0.002p
C74 rwl12 vss 3000a
C75 wbl12 vss 20f
C76 wblb12 a_12# 7e-15
C77 rbl12 vss 4.5f
C78 wwl13 vss 10f
C79 wwl13 rwl13 0.002p
C80 rwl13 vss 3000a
C81 wbl13 vss 21f
C82 wblb13 a_13# 7e-15
C83 rbl13 vss 4.5f
C84 wwl14 vss 10f
C85 wwl14 rwl14 0.002p
C86 rwl14 vss 3000a
C87 wbl14 vss 22f
C88 wblb14 a_14# 7e-15
C89 rbl14 vss 4.5f
C90 wwl15 vss 10f
C91 wwl15 rwl15 0.002p
C92 rwl15 vss 3000a
C93 wbl15 vss 23f
C94 wblb15 a_15# 7e-15
C95 rbl15 vss 4.5f
X0 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
