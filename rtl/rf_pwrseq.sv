// Power-mode sequencer and core clock gate of the rf16x16 register file.

module rf_pwrseq (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  output logic clk_core,
  output logic wle,
  output logic slp_state,
  output logic active,
  output logic ready,
  output logic hdr_en,
  output logic ret_en
);

  // Each step that samples sleep moves exactly one bit (ACTIVE to ENTER1 bit 1, RET to ACTIVE
  // bit 2), so a sleep edge inside the setup and hold window leaves either the old state or the
  // new one, never a mixture. Bit 2 is the retention switch itself.
  typedef enum logic [2:0] {
    RESET  = 3'b000,
    ACTIVE = 3'b001,
    ENTER1 = 3'b011,
    ENTER2 = 3'b010,
    RET    = 3'b101
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;
  logic ready_state;              // ready, taken from the settled state at the falling edge

  logic clk_seq;                  // state clock gate and run latch
  logic clk_state;                // three state flip-flops, and the slp and ready flip-flops
  logic state_enable;
  logic run;
  logic clk_core_b;

  // SEQUENCER CLOCK
  // In RET with sleep high only this buffer, the gate below and the run latch see the clock.
  (* keep *) sg13g2_buf_2 u_seq_clk_buf (.X(clk_seq), .A(clk));

  // STATE CLOCK GATE
  // In ACTIVE with sleep low and in RET with sleep high the state, slp and ready registers would
  // take the values they hold, so clk_state stays low there; in active use it moves only for an
  // entry. The gate's latch closes at the rising edge and samples the asynchronous sleep pin just
  // as the state register does, so sleep keeps the same setup and hold, and may move freely only
  // while the clock is stopped. The enable is high in the low phase before E0 and before W0, so
  // those edges and the falling edges after them reach all three.
  // run is state != RET whenever the gate's latch is open, since both are transparent while clk
  // is low.
  assign state_enable = run ? (sleep | !active) : !sleep;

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

  // READY
  // A register of its own at the falling edge, so that the pin never samples sleep and stays a
  // register bit. It rises half a cycle after the edge that enters ACTIVE and falls half a
  // cycle after E0, so every rising edge sees it as active, which takes the requests there.
  always_ff @(negedge clk_state or negedge rst_n)
    if (!rst_n) ready_state <= 1'b0;
    else        ready_state <= state == ACTIVE;

  // CORE CLOCK GATE
  // run moves only while clk is low, so clk_core is clean. It stops low after the high
  // phase of E2 and runs again from W1. The NAND2 and inv_8 take the place of a buf_8 and
  // add about 0.09 ns to clk_core at the slow corner.
  always_latch
    if (!clk_seq) run = state != RET;

  (* keep *) sg13g2_nand2_2 u_clk_nand (.Y(clk_core_b), .A(clk), .B(run));
  (* keep *) sg13g2_inv_8   u_clk_inv  (.Y(clk_core), .A(clk_core_b));

  // WRITE DATA LATCH ENABLE
  // A copy of the gate's NAND2, so wle falls a gate after the rising edge of clk, ahead of
  // clk_core and the write data registers' clock to Q, and stays high while the clock is stopped.
  // 16 latch inputs with their local inverters and the run across the write driver strip, about 45 fF
  (* keep *) sg13g2_nand2_2 u_wle_nand (.Y(wle), .A(clk), .B(run));

  // The requests are taken in ACTIVE. One bit moves on entering or leaving it, so the decode
  // never mixes two states, and it is sampled only at edges, where it has settled.
  assign active = state == ACTIVE;

  // OUTPUTS
  // ready: user flip-flop and wire, about 7 fF; the request gates take active instead.
  // hdr_en, ret_en: one rf_pwrsw input each and 20 um of wire, about 8 fF.
  (* keep *) sg13g2_buf_2 u_ready_buf (.X(ready),  .A(ready_state));
  (* keep *) sg13g2_inv_2 u_hdr_inv   (.Y(hdr_en), .A(state[2]));
  (* keep *) sg13g2_buf_2 u_ret_buf   (.X(ret_en), .A(state[2]));

endmodule
