small macro with one instance of each block
.subckt rf16x16 clk vdd vret vss
xctrl clk a vdd vss rf_ctrl
xpwrsw hdr ret vdd vret vdda vss rf_pwrsw
xrdec a rwl vdd vss rf_rowdec
xwdec a wwl vdd vss rf_rowdec
xwdrv0 d slp wbl wblb vdd vss rf_wdrv
xwdrv1 d slp wbl1 wblb1 vdd vss rf_wdrv
xrcol0 rbl pre le slp dout vdd vss rf_rdcol
cclk clk vss 1f
.ends rf16x16
vvdd vdd 0 1.2
.control
tran 200p 10n
.endc
.end
