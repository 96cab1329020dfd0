// Clocking, enables and sleep control of the rf16x16 register file.

module rf_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic        ren,
  input  logic [3:0]  raddr,
  input  logic        wen,
  input  logic [3:0]  waddr,
  input  logic [15:0] wdata,
  output logic [3:0]  ra,
  output logic        rd_en,
  output logic        le,
  output logic        pre_b,
  output logic [3:0]  wa,
  output logic        wr_en,
  output logic [15:0] wd,
  output logic        wle,
  output logic        slp,
  output logic        ready,
  output logic        hdr_en,
  output logic        ret_en
);

  logic clk_core;                 // 34 clock pins, 90 fF
  logic active;                   // the sequencer is in ACTIVE, as ready tells the pins
  logic slp_state;
  logic slp_core;
  logic awake;
  logic ren_l;
  logic rd_gate;
  logic wen_r, wen_l;
  logic [3:0]  waddr_r;
  logic [15:0] wdata_r;
  logic replica_q, replica_1, replica_2, replica_3, replica_4;
  logic replica_clk_b;

  // POWER-MODE SEQUENCER
  rf_pwrseq u_pwrseq (
    .clk, .rst_n, .sleep, .clk_core, .wle, .slp_state, .active, .ready, .hdr_en, .ret_en
  );

  // SLEEP CLAMPS
  // Reset raises slp only once wr_en is low, so a write in its low phase finishes on its own
  // row. The replica and the read gate take the register alone, since the reset term passes
  // through wr_en and would close a loop through the write clock gate.
  assign slp_core = slp_state | ~(rst_n | wr_en);

  (* keep *) sg13g2_inv_1 u_awake_inv (.Y(awake), .A(slp_state));

  // 16 write drivers and 16 read columns, about 60 fF with wire, fanout 16 on buf_4
  (* keep *) sg13g2_buf_4 u_slp_buf   (.X(slp), .A(slp_core));

  // READ ADDRESS AND ENABLE LATCHES
  always_latch
    if (!clk_core) ra = raddr;

  // ren is latched with active, so a ren left high while the macro was not ready never starts
  // a read.
  always_latch
    if (!rst_n)         ren_l = 1'b0;
    else if (!clk_core) ren_l = ren & active;

  // READ CLOCK GATE
  // ren_l only moves while clk_core is low, so the gate output is clean.
  assign rd_gate = clk_core & ren_l & awake;

  // rd_en drives the read decoder's enable line (about 30 fF with wire), le 16 column latches
  // up the channel (about 50 fF), which open long before the sense output moves.
  (* keep *) sg13g2_buf_2 u_rd_en_buf (.X(rd_en), .A(rd_gate));
  (* keep *) sg13g2_buf_2 u_le_buf    (.X(le),    .A(rd_gate));

  // PRECHARGE
  // Take le after its buffer, so precharge never starts before the column latches close.
  logic pre_gate;
  assign pre_gate = clk_core | le | slp_core;
  // 16 precharge gates up the channel, about 40 fF with wire
  (* keep *) sg13g2_buf_2 u_pre_buf   (.X(pre_b), .A(pre_gate));

  // WRITE REGISTERS
  // Address and data clear only at a rising edge, so a write under way finishes on its own row.
  always_ff @(posedge clk_core)
    if (!rst_n) begin
      waddr_r <= '0;
      wdata_r <= '0;
    end else begin
      waddr_r <= waddr;
      wdata_r <= wdata;
    end

  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) wen_r <= 1'b0;
    else        wen_r <= wen & active;

  // WRITE LATCHES
  // The data latches sit in the write drivers, open while wle from the sequencer's clock gate is
  // high.
  assign wd = wdata_r;

  always_latch
    if (!clk_core) wa = waddr_r;

  always_latch
    if (!rst_n)         wen_l = 1'b0;
    else if (!clk_core) wen_l = wen_r;

  // WRITE CLOCK REPLICA
  // Copies the path from clk_core through a write latch, the predecoder (inverter, NAND3,
  // inverter) and the bitline driver input (NOR2, inverter). Five inversions give the
  // delayed inverted clock. About 6 stages of 50 to 75 ps FO4 (tt to ss) plus the latch.
  // The latch is held transparent, so its D to Q delay stands for the GATE_N to Q delay.
  // awake on the NAND3 holds the clock gate's clock low from the falling edge after E1 to the
  // falling edge after W0.
  (* keep *) sg13g2_dllrq_1 u_replica_latch (.Q(replica_q), .D(clk_core), .GATE_N(1'b0), .RESET_B(1'b1));
  (* keep *) sg13g2_inv_1   u_replica_inv1  (.Y(replica_1), .A(replica_q));
  (* keep *) sg13g2_nand3_1 u_replica_nand  (.Y(replica_2), .A(replica_1), .B(1'b1), .C(awake));
  (* keep *) sg13g2_inv_1   u_replica_inv2  (.Y(replica_3), .A(replica_2));
  (* keep *) sg13g2_nor2_1  u_replica_nor   (.Y(replica_4), .A(replica_3), .B(1'b0));
  (* keep *) sg13g2_inv_1   u_replica_inv3  (.Y(replica_clk_b), .A(replica_4));

  // REPLICA LOADS
  // Dummy gate inputs (2.9 fF each) give every replica stage the load of the stage it copies:
  // 12 fF on wa, 6 fF on an address complement, 6 fF on a predecoder NAND3 and 16 fF on a
  // predecoder line. Each is a NAND2 with its other input low, which loads its stage as an
  // inverter does (2.89 against 2.87 fF) while its own output never moves.
  logic [2:0] load_q;
  logic       load_1;
  logic       load_2;
  logic [3:0] load_3;

  // Written out, since the flow's netlist reader takes a bracket in an instance name for a bus.
  (* keep *) sg13g2_nand2_1 u_load_q0 (.Y(load_q[0]), .A(replica_q), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_q1 (.Y(load_q[1]), .A(replica_q), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_q2 (.Y(load_q[2]), .A(replica_q), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_1 (.Y(load_1), .A(replica_1), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_2 (.Y(load_2), .A(replica_2), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_30 (.Y(load_3[0]), .A(replica_3), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_31 (.Y(load_3[1]), .A(replica_3), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_32 (.Y(load_3[2]), .A(replica_3), .B(1'b0));
  (* keep *) sg13g2_nand2_1 u_load_33 (.Y(load_3[3]), .A(replica_3), .B(1'b0));

  // WRITE CLOCK GATE
  // The gate cell drives wr_en itself (one decoder enable, about 15 fF), so nothing but
  // a clock-gate cell can pulse the write wordline. Its own latch holds the enable through
  // the pulse, so a reset in the low phase lets the write finish.
  (* keep *) sg13g2_lgcp_1 u_wr_gate (.GCLK(wr_en), .CLK(replica_clk_b), .GATE(wen_l));

endmodule
