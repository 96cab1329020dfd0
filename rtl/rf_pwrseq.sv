// Power-mode sequencer and core clock gate of the rf16x16 register file.

module rf_pwrseq (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  output logic clk_core,
  output logic slp_state,
  output logic ready,
  output logic hdr_en,
  output logic ret_en
);

  typedef enum logic [3:0] {
    RESET  = 4'b0000,
    ACTIVE = 4'b0001,
    ENTER1 = 4'b0010,
    ENTER2 = 4'b0100,
    RET    = 4'b1000
  } state_t;

  // Kept one-hot, so that ready and the switch enables are register bits and never glitch.
  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;

  logic clk_seq;                  // state clock gate and run latch
  logic clk_state;                // four state flip-flops and the slp flip-flop
  logic state_enable;
  logic run;
  logic clk_core_b;

  // SEQUENCER CLOCK
  // In RET with sleep high only this buffer, the gate below and the run latch see the clock.
  (* keep *) sg13g2_buf_2 u_seq_clk_buf (.X(clk_seq), .A(clk));

  // STATE CLOCK GATE
  // In RET with sleep high the state and slp registers would take the values they hold, so
  // clk_state stays low there. The gate's latch closes at the rising edge and samples the
  // asynchronous sleep pin just as the state register does, so sleep keeps the same setup and
  // hold, and may move freely only while the clock is stopped. The enable is high in the low
  // phase before W0, so W0 and the falling edge after it reach both registers.
  // run is state != RET whenever the gate's latch is open, since both are transparent while clk
  // is low, so the enable takes run and adds no load to the state bits.
  assign state_enable = run | !sleep;

  (* keep *) sg13g2_lgcp_1 u_state_clk_gate (.GCLK(clk_state), .CLK(clk_seq), .GATE(state_enable));

  // STATE
  // sleep is sampled only in ACTIVE and RET, so a pulse of any length runs a whole entry
  // or a whole wake-up, and never selects both switches.
  always_comb
    case (state)
      ACTIVE:  if (sleep) state_next = ENTER1;
               else       state_next = ACTIVE;
      ENTER1:  state_next = ENTER2;
      ENTER2:  state_next = RET;
      RET:     if (sleep) state_next = RET;
               else       state_next = ACTIVE;
      default: state_next = ACTIVE;
    endcase

  always_ff @(posedge clk_state or negedge rst_n)
    if (!rst_n) state <= RESET;
    else        state <= state_next;

  // SLEEP CLAMPS
  // slp rises at the falling edge after E1, once the wordline of the last write has fallen,
  // and falls at the falling edge after W0, once vdda is back on the header.
  always_ff @(negedge clk_state or negedge rst_n)
    if (!rst_n) slp_state <= 1'b0;
    else        slp_state <= state == ENTER2 || state == RET;

  // CORE CLOCK GATE
  // run moves only while clk is low, so clk_core is clean. It stops low after the high
  // phase of E2 and runs again from W1. The NAND2 and inv_8 take the place of a buf_8 and
  // add about 0.09 ns to clk_core at the slow corner.
  always_latch
    if (!clk_seq) run = state != RET;

  (* keep *) sg13g2_nand2_2 u_clk_nand (.Y(clk_core_b), .A(clk), .B(run));
  (* keep *) sg13g2_inv_8   u_clk_inv  (.Y(clk_core), .A(clk_core_b));

  // OUTPUTS
  // ready: user flip-flop, wire and the two request gates, about 11 fF.
  // hdr_en, ret_en: one rf_pwrsw input each and 20 um of wire, about 8 fF.
  (* keep *) sg13g2_buf_2 u_ready_buf (.X(ready),  .A(state[0]));
  (* keep *) sg13g2_inv_2 u_hdr_inv   (.Y(hdr_en), .A(state[3]));
  (* keep *) sg13g2_buf_2 u_ret_buf   (.X(ret_en), .A(state[3]));

endmodule
