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
  output logic        slp,
  output logic        ready,
  output logic        hdr_en,
  output logic        ret_en
);

  logic clk_core;                 // about 30 clock pins
  logic active;                   // the sequencer is in ACTIVE, as ready tells the pins
  logic slp_state;
  logic slp_core;
  logic awake;
  logic ren_l;
  logic rd_gate;
  logic wen_r;
  logic [3:0]  waddr_r;
  logic [15:0] wdata_r;

  // POWER-MODE SEQUENCER
  rf_pwrseq u_pwrseq (
    .clk, .rst_n, .sleep, .clk_core, .slp_state, .active, .ready, .hdr_en, .ret_en
  );

  // SLEEP CLAMPS
  // Reset raises slp only once wr_en is low, so a write in its low phase finishes on its own
  // row. The write pulse and the read gate take the register alone, since the reset term passes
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

  // rd_en drives four NAND3 enable inputs (18 fF, fanout 7 on buf_2), le and pre_b
  // 16 columns (40 fF, fanout 11 on buf_4)
  (* keep *) sg13g2_buf_2 u_rd_en_buf (.X(rd_en), .A(rd_gate));
  (* keep *) sg13g2_buf_4 u_le_buf    (.X(le),    .A(rd_gate));

  // PRECHARGE
  // Take le after its buffer, so precharge never starts before the column latches close.
  logic pre_gate;
  assign pre_gate = clk_core | le | slp_core;
  (* keep *) sg13g2_buf_4 u_pre_buf   (.X(pre_b), .A(pre_gate));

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

  assign wa = waddr_r;
  assign wd = wdata_r;

  // WRITE PULSE
  // wa and wd leave the write registers at the rising edge, so the write wordline must be down
  // again before the next one. The pulse starts a delay cell after the falling edge, once the
  // read latches have closed and rwl has fallen, and ends three delay cells later on its own,
  // whatever the clock does, which sets the clock's shortest low phase. slp_state holds it off
  // from the falling edge after E1 to the falling edge after W0.
  logic pulse_0, pulse_1, pulse_2, pulse_3, pulse_end, write_clk;

  (* keep *) sg13g2_nor2_1        u_pulse_low    (.Y(pulse_0), .A(clk_core), .B(slp_state));
  (* keep *) sg13g2_dlygate4sd3_1 u_pulse_start  (.X(pulse_1), .A(pulse_0));    // 0.30 to 0.48 ns, ff to ss
  (* keep *) sg13g2_dlygate4sd3_1 u_pulse_width0 (.X(pulse_2), .A(pulse_1));    // three give 0.7 to 1.4 ns of wordline
  (* keep *) sg13g2_dlygate4sd3_1 u_pulse_width1 (.X(pulse_3), .A(pulse_2));
  (* keep *) sg13g2_dlygate4sd3_1 u_pulse_width2 (.X(pulse_end), .A(pulse_3));
  (* keep *) sg13g2_nor2b_1       u_pulse_gate   (.Y(write_clk), .A(pulse_end), .B_N(pulse_1));

  // WRITE CLOCK GATE
  // The gate cell drives wr_en itself (one decoder enable, about 15 fF), so nothing but a
  // clock-gate cell can pulse the write wordline. Its own latch holds the enable through the
  // pulse, so a reset during a pulse lets the write finish.
  (* keep *) sg13g2_lgcp_1 u_wr_gate (.GCLK(wr_en), .CLK(write_clk), .GATE(wen_r));

endmodule
