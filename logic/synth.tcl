yosys -import

# abc can hang with a long TMPDIR when TERM is unset or dumb
set ::env(TMPDIR) /tmp

set root [file normalize [file dirname [info script]]/..]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(RF_CTRL_BUILD)] ? $::env(RF_CTRL_BUILD) : "$root/build/rf_ctrl"}]
file mkdir $out

# READ
read_liberty -lib $liberty
read_verilog -sv $root/rtl/rf_ctrl.sv $root/rtl/rf_pwrseq.sv
hierarchy -check -top rf_ctrl

# MAP
synth -top rf_ctrl -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dlhq_1 -dont_use sg13g2_dlhr_1 -dont_use sg13g2_dlhrq_1 -dont_use sg13g2_dllr_1
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECK
check -assert
select -assert-none t:$*
select -assert-count 2 t:sg13g2_lgcp_1
select -assert-count 1 w:wr_en %ci1:+\[GCLK\] t:sg13g2_lgcp_1 %i
foreach cell {u_awake_inv u_slp_buf u_rd_en_buf u_le_buf u_pre_buf u_wr_gate
              u_replica_latch u_replica_inv1 u_replica_nand u_replica_inv2 u_replica_nor u_replica_inv3
              u_pwrseq.u_seq_clk_buf u_pwrseq.u_state_clk_gate u_pwrseq.u_clk_nand u_pwrseq.u_clk_inv u_pwrseq.u_wle_nand
              u_pwrseq.u_ready_buf u_pwrseq.u_hdr_inv u_pwrseq.u_ret_buf} {
    select -assert-count 1 c:$cell
}
select -assert-count 9 c:*u_load*

# clk_core comes from the gate's inverter alone, and its enable from a latch
select -assert-count 1 w:clk_core %ci1:+\[Y\] t:sg13g2_inv_8 %i
select -assert-count 1 w:u_pwrseq.run %ci1:+\[Q\] t:sg13g2_dllrq_1 %i

# The sequencer's clock reaches only the state clock gate and the run latch, so the state and slp
# registers take the gated clock alone
select -assert-count 2 w:u_pwrseq.clk_seq %co1 t:* %i
select -assert-count 1 w:u_pwrseq.clk_seq %co1:+\[CLK\] t:sg13g2_lgcp_1 %i
select -assert-count 1 w:u_pwrseq.clk_state %ci1:+\[GCLK\] t:sg13g2_lgcp_1 %i
tee -o $out/rf_ctrl.stat stat -liberty $liberty

# WRITE
write_json $out/rf_ctrl.json
write_verilog -noattr -noexpr $out/rf_ctrl.v
