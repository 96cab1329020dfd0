* rf_ctrl timing, reset and sleep on kit transistors

* CORNER
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/rf_ctrl/rf_ctrl.spice
.option method=gear reltol=1e-4

vvdd vdd 0 {vsup}
vvss vss 0 0

* SOURCES
* Clock rises at 2 ns + 8k, inputs for cycle k change 1 ns after the edge of cycle k-1.
vclk clk_src 0 pwl(0 0 1.95n 0 2.05n {vsup} 5.95n {vsup} 6.05n 0 9.95n 0) r=1.95n
* rst_n falls at 56 ns inside a write pulse and at 68 ns inside a read.
vrst rst_src 0 pwl(0 0 11n 0 11.1n {vsup} 56n {vsup} 56.1n 0 59n 0 59.1n {vsup} 68n {vsup} 68.1n 0 69n 0 69.1n {vsup})
* Power up in sleep, so the clock gate's latch learns the cleared enable before the first write phase.
vsleep sleep_src 0 pwl(0 {vsup} 7n {vsup} 7.1n 0 86.2n 0 86.3n {vsup} 100n {vsup} 100.1n 0)
vwen wen_src 0 pwl(0n 0 11n 0 11.1n {vsup} 27n {vsup} 27.1n 0 35n 0 35.1n {vsup} 75n {vsup} 75.1n 0 83n 0 83.1n {vsup} 91n {vsup} 91.1n 0 107n 0 107.1n {vsup})
vren ren_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 27n 0 27.1n {vsup} 35n {vsup} 35.1n 0 51n 0 51.1n {vsup} 67n {vsup} 67.1n 0 83n 0 83.1n {vsup} 91n {vsup} 91.1n 0 107n 0 107.1n {vsup})
vwaddr0 waddr0_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 27n 0 27.1n {vsup} 43n {vsup} 43.1n 0 51n 0 51.1n {vsup} 67n {vsup} 67.1n 0 83n 0 83.1n {vsup})
vwaddr1 waddr1_src 0 pwl(0n 0 19n 0 19.1n {vsup} 27n {vsup} 27.1n 0 43n 0 43.1n {vsup} 59n {vsup} 59.1n 0 67n 0 67.1n {vsup} 83n {vsup} 83.1n 0 107n 0 107.1n {vsup})
vwaddr2 waddr2_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 27n 0 27.1n {vsup} 43n {vsup} 43.1n 0 51n 0 51.1n {vsup} 67n {vsup} 67.1n 0 83n 0 83.1n {vsup})
vwaddr3 waddr3_src 0 pwl(0n 0 19n 0 19.1n {vsup} 27n {vsup} 27.1n 0 43n 0 43.1n {vsup} 59n {vsup} 59.1n 0 67n 0 67.1n {vsup} 83n {vsup} 83.1n 0 107n 0 107.1n {vsup})
vraddr0 raddr0_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 51n 0 51.1n {vsup} 83n {vsup} 83.1n 0 107n 0 107.1n {vsup})
vraddr1 raddr1_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 51n 0 51.1n {vsup} 59n {vsup} 59.1n 0 83n 0 83.1n {vsup})
vraddr2 raddr2_src 0 pwl(0n 0 19n 0 19.1n {vsup} 83n {vsup} 83.1n 0 107n 0 107.1n {vsup})
vraddr3 raddr3_src 0 pwl(0n 0 19n 0 19.1n {vsup} 59n {vsup} 59.1n 0 83n 0 83.1n {vsup})
* Even data bits follow one source and odd bits the other (words 0x5555, 0xAAAA, 0xFFFF, 0x0000).
vwdata_even wdata_even_src 0 pwl(0n 0 11n 0 11.1n {vsup} 19n {vsup} 19.1n 0 27n 0 27.1n {vsup} 43n {vsup} 43.1n 0 51n 0 51.1n {vsup} 67n {vsup} 67.1n 0 83n 0 83.1n {vsup} 107n {vsup} 107.1n 0)
vwdata_odd wdata_odd_src 0 pwl(0n 0 19n 0 19.1n {vsup} 27n {vsup} 27.1n 0 43n 0 43.1n {vsup} 59n {vsup} 59.1n 0 67n 0 67.1n {vsup} 83n {vsup} 83.1n 0)

* INPUT DRIVERS
xbclk clk clk_src vdd vss sg13g2_buf_4
xbrst rst_n rst_src vdd vss sg13g2_buf_1
xbsleep sleep sleep_src vdd vss sg13g2_buf_1
xbwen wen wen_src vdd vss sg13g2_buf_1
xbren ren ren_src vdd vss sg13g2_buf_1
xbwa0 waddr0 waddr0_src vdd vss sg13g2_buf_1
xbwa1 waddr1 waddr1_src vdd vss sg13g2_buf_1
xbwa2 waddr2 waddr2_src vdd vss sg13g2_buf_1
xbwa3 waddr3 waddr3_src vdd vss sg13g2_buf_1
xbra0 raddr0 raddr0_src vdd vss sg13g2_buf_1
xbra1 raddr1 raddr1_src vdd vss sg13g2_buf_1
xbra2 raddr2 raddr2_src vdd vss sg13g2_buf_1
xbra3 raddr3 raddr3_src vdd vss sg13g2_buf_1
xbwd0 wdata0 wdata_even_src vdd vss sg13g2_buf_1
xbwd1 wdata1 wdata_odd_src vdd vss sg13g2_buf_1
xbwd2 wdata2 wdata_even_src vdd vss sg13g2_buf_1
xbwd3 wdata3 wdata_odd_src vdd vss sg13g2_buf_1
xbwd4 wdata4 wdata_even_src vdd vss sg13g2_buf_1
xbwd5 wdata5 wdata_odd_src vdd vss sg13g2_buf_1
xbwd6 wdata6 wdata_even_src vdd vss sg13g2_buf_1
xbwd7 wdata7 wdata_odd_src vdd vss sg13g2_buf_1
xbwd8 wdata8 wdata_even_src vdd vss sg13g2_buf_1
xbwd9 wdata9 wdata_odd_src vdd vss sg13g2_buf_1
xbwd10 wdata10 wdata_even_src vdd vss sg13g2_buf_1
xbwd11 wdata11 wdata_odd_src vdd vss sg13g2_buf_1
xbwd12 wdata12 wdata_even_src vdd vss sg13g2_buf_1
xbwd13 wdata13 wdata_odd_src vdd vss sg13g2_buf_1
xbwd14 wdata14 wdata_even_src vdd vss sg13g2_buf_1
xbwd15 wdata15 wdata_odd_src vdd vss sg13g2_buf_1

* CONTROL BLOCK
xctrl clk rst_n sleep ren raddr0 raddr1 raddr2 raddr3 wen waddr0 waddr1 waddr2 waddr3
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ ra0 ra1 ra2 ra3 rd_en col_le pre_b wa0 wa1 wa2 wa3 wr_en
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 slp vdd vss rf_ctrl

* LOADS
* Gate estimates from the block netlists (about 1.6 fF per um of gate width), wire at 0.1 fF/um.
cle col_le 0 40f
cpre pre_b 0 40f
cslp slp 0 60f
crd_en rd_en 0 18f
cwr_en wr_en 0 18f
cra0 ra0 0 12f
cra1 ra1 0 12f
cra2 ra2 0 12f
cra3 ra3 0 12f
cwa0 wa0 0 12f
cwa1 wa1 0 12f
cwa2 wa2 0 12f
cwa3 wa3 0 12f
cwd0 wd0 0 5f
cwd1 wd1 0 5f
cwd2 wd2 0 5f
cwd3 wd3 0 5f
cwd4 wd4 0 5f
cwd5 wd5 0 5f
cwd6 wd6 0 5f
cwd7 wd7 0 5f
cwd8 wd8 0 5f
cwd9 wd9 0 5f
cwd10 wd10 0 5f
cwd11 wd11 0 5f
cwd12 wd12 0 5f
cwd13 wd13 0 5f
cwd14 wd14 0 5f
cwd15 wd15 0 5f

.control
save clk rst_n sleep rd_en col_le pre_b wr_en slp ra0 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ xctrl.clk_core xctrl.replica_clk_b xctrl.wen_l vdd
tran 10p 124n 0 50p

* SUPPLY AND NORMALISED WAVES
meas tran vs avg v(vdd) from=1n to=2n
let nclk = v(clk)/vs
let nrst = v(rst_n)/vs
let nrd = v(rd_en)/vs
let nle = v(col_le)/vs
let npre = v(pre_b)/vs
let nwr = v(wr_en)/vs
let nslp = v(slp)/vs
let nrep = v(xctrl.replica_clk_b)/vs
let ngate = v(xctrl.wen_l)/vs
let nwa0 = v(wa0)/vs
let nwa1 = v(wa1)/vs
let nwd0 = v(wd0)/vs
let nwd1 = v(wd1)/vs

* REPLICA AND WRITE PULSE
meas tran t_replica trig nclk val=0.5 fall=1 td=21n targ nrep val=0.5 rise=1 td=21n
meas tran t_wr_rise trig nclk val=0.5 fall=1 td=21n targ nwr val=0.5 rise=1 td=21n
meas tran t_wr_fall trig nclk val=0.5 rise=1 td=25n targ nwr val=0.5 fall=1 td=25n
meas tran t_wr_width trig nwr val=0.5 rise=1 td=21n targ nwr val=0.5 fall=1 td=21n
* The write enable latch output must settle before the clock gate closes on replica_clk_b.
meas tran t_gate_setup_rise trig ngate val=0.5 rise=1 td=21n targ nrep val=0.5 rise=1 td=21n
meas tran t_gate_setup_fall trig ngate val=0.5 fall=1 td=37n targ nrep val=0.5 rise=1 td=37n
meas tran t_wa_hold trig nwr val=0.5 fall=1 td=33n targ nwa0 val=0.5 rise=1 td=33n

* WRITE ORDER
* At 30 and 78 ns every wa and wd bit turns over (odd bits rise, even bits fall).
let margin50 = 1
let margin90 = 1
foreach edge 29n 77n
  meas tran t_wr when nwr=0.5 rise=1 td=$edge
  let last50 = 0
  let last90 = 0
  foreach bit wa0 wa2 wd0 wd2 wd4 wd6 wd8 wd10 wd12 wd14
    let nbit = v($bit)/vs
    meas tran t50 when nbit=0.5 fall=1 td=$edge
    meas tran t90 when nbit=0.1 fall=1 td=$edge
    let last50 = t50 gt last50 ? t50 : last50
    let last90 = t90 gt last90 ? t90 : last90
  end
  foreach bit wa1 wa3 wd1 wd3 wd5 wd7 wd9 wd11 wd13 wd15
    let nbit = v($bit)/vs
    meas tran t50 when nbit=0.5 rise=1 td=$edge
    meas tran t90 when nbit=0.9 rise=1 td=$edge
    let last50 = t50 gt last50 ? t50 : last50
    let last90 = t90 gt last90 ? t90 : last90
  end
  let margin50 = t_wr - last50 lt margin50 ? t_wr - last50 : margin50
  let margin90 = t_wr - last90 lt margin90 ? t_wr - last90 : margin90
  echo clk fall after $edge: wr_en rises at $&t_wr s, last wa/wd bit at 50% $&last50 s, at 90% $&last90 s
end

echo wr_en after wa/wd: margin to 50% $&margin50 s, to 90% $&margin90 s

* READ ENABLES
meas tran t_rd_rise trig nclk val=0.5 rise=1 td=17n targ nrd val=0.5 rise=1 td=17n
meas tran t_le_rise trig nclk val=0.5 rise=1 td=17n targ nle val=0.5 rise=1 td=17n
meas tran t_le_fall trig nclk val=0.5 fall=1 td=21n targ nle val=0.5 fall=1 td=21n
meas tran rd_low_read min nrd from=19n to=21.9n
meas tran le_low_read min nle from=19n to=21.9n
meas tran rd_idle_a max nrd from=23n to=33.9n
meas tran rd_idle_b max nrd from=39n to=65.9n
meas tran rd_idle_c max nrd from=69.5n to=113.9n
meas tran le_idle_a max nle from=23n to=33.9n
meas tran le_idle_b max nle from=39n to=65.9n
meas tran le_idle_c max nle from=69.5n to=113.9n

* PRECHARGE
let pre_on_le = (npre lt 0.5) and (nle gt 0.5)
meas tran pre_le_overlap max pre_on_le from=1n to=124n
meas tran t_pre_before_rd trig npre val=0.5 rise=1 td=17n targ nrd val=0.5 rise=1 td=17n
meas tran t_pre_after_le trig nle val=0.5 fall=1 td=21n targ npre val=0.5 fall=1 td=21n
meas tran pre_high_idle min npre from=27n to=29.9n
meas tran pre_low_idle max npre from=31n to=33.9n
meas tran pre_high_read min npre from=19n to=21.9n

* SLEEP
meas tran rd_sleep max nrd from=87.5n to=100n
meas tran le_sleep max nle from=87.5n to=100n
meas tran wr_sleep max nwr from=87.5n to=117.9n
meas tran pre_sleep min npre from=87.5n to=100n
meas tran slp_sleep min nslp from=87.5n to=100n
meas tran slp_awake max nslp from=8n to=86n

* RESET
meas tran wr_startup max nwr from=0.5n to=21.9n
meas tran wr_reset_held min nwr from=56.5n to=58n
meas tran t_wr_reset_end trig nclk val=0.5 rise=1 td=57n targ nwr val=0.5 fall=1 td=57n
meas tran wa1_held min nwa1 from=56n to=62n
meas tran wd1_held min nwd1 from=56n to=62n
meas tran wa1_cleared max nwa1 from=63.5n to=70n
meas tran wd1_cleared max nwd1 from=63.5n to=70n
meas tran wr_reset_none max nwr from=59.5n to=77.9n
meas tran t_rd_reset trig nrst val=0.5 fall=1 td=67n targ nrd val=0.5 fall=1 td=67n
meas tran t_le_reset trig nrst val=0.5 fall=1 td=67n targ nle val=0.5 fall=1 td=67n

* CHECKS
let fails = 0
if margin90 le 0
  echo FAIL wr_en rises before wa/wd settle
  let fails = fails + 1
end
if t_gate_setup_rise lt 0.15e-9 or t_gate_setup_fall lt 0.15e-9
  echo FAIL write enable late at the clock gate
  let fails = fails + 1
end
if rd_low_read lt 0.9 or le_low_read lt 0.9
  echo FAIL rd_en or le low in a read cycle
  let fails = fails + 1
end
if rd_idle_a gt 0.1 or rd_idle_b gt 0.1 or rd_idle_c gt 0.1 or le_idle_a gt 0.1 or le_idle_b gt 0.1 or le_idle_c gt 0.1
  echo FAIL rd_en or le high outside a read cycle
  let fails = fails + 1
end
if pre_le_overlap gt 0 or t_pre_after_le le 0 or t_pre_before_rd le 0
  echo FAIL precharge overlaps le or rd_en
  let fails = fails + 1
end
if pre_high_idle lt 0.9 or pre_low_idle gt 0.1 or pre_high_read lt 0.9
  echo FAIL pre_b does not follow clk in an idle cycle
  let fails = fails + 1
end
if rd_sleep gt 0.1 or le_sleep gt 0.1 or wr_sleep gt 0.1 or pre_sleep lt 0.9 or slp_sleep lt 0.9 or slp_awake gt 0.1
  echo FAIL sleep
  let fails = fails + 1
end
if wr_startup gt 0.1 or wr_reset_held lt 0.9 or wa1_held lt 0.9 or wd1_held lt 0.9
  echo FAIL write under reset did not finish on its own row
  let fails = fails + 1
end
if wa1_cleared gt 0.1 or wd1_cleared gt 0.1 or wr_reset_none gt 0.1 or t_rd_reset gt 1e-9 or t_le_reset gt 1e-9
  echo FAIL reset
  let fails = fails + 1
end
echo ctrl_timing failures: $&fails
.endc

.end
