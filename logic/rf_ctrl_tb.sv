// Self-checking bench of rf_ctrl driving a behavioural model of the rest of rf16x16.

`timescale 1ns/10ps

// MACRO MODEL
// Decoders, write drivers, array, read columns and power switch as the transistors behave: each
// write driver's latch follows wd while wle is high, a write lands while wr_en is high, a read
// senses the row while rd_en is high, and each output latch follows while le is high.
module rf_macro_model (
  input  logic [3:0]  ra,
  input  logic        rd_en,
  input  logic        le,
  input  logic        pre_b,
  input  logic [3:0]  wa,
  input  logic        wr_en,
  input  logic [15:0] wd,
  input  logic        wle,
  input  logic        slp,
  input  logic        hdr_en,
  input  logic        ret_en,
  input  logic        rst_n,
  output logic [15:0] dout
);

  // vdda floats for no more than 1 us, well inside the 2 to 5 us that leakage takes at ff, 70 C
  // to bring it below the retention voltage.
  localparam realtime FLOAT_LIMIT = 1000.0;
  // The macro at ss, 1.08 V, 0 C: vdda reaches vdd - 24 mV this long after the edge that turns the header
  // on (4.13 ns measured), and slp falls this long after the falling clock edge, or after rst_n rises, that
  // releases it (1.24 ns measured for both, taken a little short so that the check errs strict). This bench
  // has no delays, so the check at slp's fall adds the macro's own.
  localparam realtime VDDA_RISE = 4.2;
  localparam realtime SLP_FALL_DELAY = 1.1;
  localparam realtime RESET_SLP_DELAY = 1.0;

  logic [15:0] mem [16];
  logic [15:0] sense;
  int violations = 0;
  int writes = 0;
  int reads = 0;
  realtime wr_rise, rd_rise;
  realtime float_start = 0.0;
  realtime header_on = 0.0;
  bit floating = 1'b1;

  // WRITE DRIVER LATCHES
  // The latches close as wle falls, a gate after the rising edge and ahead of the data registers'
  // clock to Q, which the pattern bench times at every corner (write_latch_hold, write_latch_keep).
  // A latch closing takes wd as it was before the edge's time step, so a register and wle moving in
  // one step is no race here.
  logic [15:0] wd_l, wd_before;

  always @(wd) wd_before <= #0.005 wd;

  always @(wle or wd)
    if (wle === 1'b1) wd_l = wd;
    else if (wle !== 1'b0) wd_l = 'x;

  always @(negedge wle) wd_l = wd_before;

  always @(wr_en or wa or wd_l)
    if (wr_en === 1'b1) mem[wa] = wd_l;
    else if (wr_en !== 1'b0) begin
      // an unknown enable may have written any row
      for (int row = 0; row < 16; row++) mem[row] = 'x;
    end

  assign sense = (rd_en === 1'b1) ? mem[ra] : 'x;

  always @(le or sense)
    if (le === 1'b1) dout = sense;
    else if (le !== 1'b0) dout = 'x;

  always @(posedge wr_en) if (wr_en === 1'b1) writes++;
  always @(posedge rd_en) if (rd_en === 1'b1) reads++;

  // TIMING RULES OF THE ARRAY
  // Each is checked 10 ps after the event, past the delta cycles of a zero-delay netlist.
  always @(posedge wr_en) wr_rise = $realtime;
  always @(posedge rd_en) rd_rise = $realtime;

  // An address or data move counts only where the enable was already high and still is; a
  // move in the same time step as the enable's edge is a delta race of the zero-delay cells.
  realtime wa_moved, ra_moved;

  always @(wa or wd_l) begin
    wa_moved = $realtime;
    #0.01;
    if (wr_en === 1'b1 && wa_moved > wr_rise) begin
      violations++;
      $display("%t: write address or data moved while wr_en was high", wa_moved);
    end
  end

  // The wordline falls a replica delay after the rising edge that ends wr_en here, up to 1.4 ns at
  // ss in the pattern bench, so the row's address and data must also hold that long after wr_en.
  localparam realtime WORDLINE_TAIL = 2.0;
  realtime wr_fall = -100.0;
  realtime write_moved;

  always @(negedge wr_en) wr_fall = $realtime;

  always @(wa or wd_l) begin
    write_moved = $realtime;
    #0.01;
    if (write_moved - wr_fall < WORDLINE_TAIL) begin
      violations++;
      $display("%t: write address or data moved while the wordline was still falling", write_moved);
    end
  end

  always @(ra) begin
    ra_moved = $realtime;
    #0.01;
    if (rd_en === 1'b1 && ra_moved > rd_rise) begin
      violations++;
      $display("%t: read address moved while rd_en was high", ra_moved);
    end
  end

  always @(rd_en or wr_en or pre_b or slp) begin
    #0.01;
    if (rd_en === 1'b1 && wr_en === 1'b1) begin
      violations++;
      $display("%t: read and write wordlines at once", $realtime);
    end
    if (rd_en === 1'b1 && pre_b === 1'b0) begin
      violations++;
      $display("%t: precharge on during a read", $realtime);
    end
    if (slp === 1'b1 && (rd_en !== 1'b0 || wr_en !== 1'b0 || pre_b !== 1'b1)) begin
      violations++;
      $display("%t: an access or precharge in sleep", $realtime);
    end
    if ((rd_en === 1'b1 || wr_en === 1'b1) && (hdr_en !== 1'b1 || $realtime - header_on < VDDA_RISE)) begin
      violations++;
      $display("%t: an access before vdda is on vdd", $realtime);
    end
  end

  // ARRAY SUPPLY
  // vdda comes from the header or from the retention switch. The array loses its data on both
  // at once (vdd shorted to vret) or on neither for longer than FLOAT_LIMIT, and it must sit
  // behind the sleep clamps whenever it is not on vdd.

  task automatic lose_data(input string cause);
    violations++;
    $display("%t: %s, array data lost", $realtime, cause);
    for (int row = 0; row < 16; row++) mem[row] = 'x;
  endtask

  always @(posedge hdr_en) header_on = $realtime;

  always @(hdr_en or ret_en) begin
    #0.01;
    if (hdr_en === 1'b1 && ret_en === 1'b1) lose_data("header and retention switch on together");
    if (hdr_en === 1'b1 || ret_en === 1'b1) begin
      if (floating && $realtime - float_start > FLOAT_LIMIT) lose_data("vdda left floating");
      floating = 1'b0;
    end else if (!floating) begin
      floating = 1'b1;
      float_start = $realtime;
    end
  end

  always @(ret_en or slp) begin
    #0.01;
    if (ret_en === 1'b1 && slp !== 1'b1) begin
      violations++;
      $display("%t: array on the retention switch with slp low", $realtime);
    end
  end

  realtime reset_rise = -1.0;
  always @(posedge rst_n) reset_rise = $realtime;

  always @(negedge slp) begin
    #0.01;
    if (hdr_en !== 1'b1 ||
        $realtime + ($realtime - reset_rise < 0.02 ? RESET_SLP_DELAY : SLP_FALL_DELAY) - header_on < VDDA_RISE) begin
      violations++;
      $display("%t: slp fell before vdda reached vdd", $realtime);
    end
  end

endmodule


module rf_ctrl_tb;

  localparam realtime PERIOD = 8.0;       // 125 MHz
  localparam realtime LAUNCH = 0.3;       // inputs launched by flip-flops after the rising edge
  localparam realtime PAUSE = 20000.0;    // clock stopped in retention

  typedef enum {RESET, ACTIVE, ENTER1, ENTER2, RET} sequencer_state_t;
  localparam int WAKE = RET + 1;          // the cycle after W0, in ACTIVE

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic        ren = 1'b0;
  logic [3:0]  raddr = '0;
  logic        wen = 1'b0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0;

  logic [3:0]  ra, wa;
  logic        rd_en, le, pre_b, wr_en, wle, slp, ready, hdr_en, ret_en;
  logic [15:0] wd, dout;

  rf_ctrl dut (.*);
  rf_macro_model macro (.*);

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int seed = 1;

  task automatic fail(input string message);
    failures++;
    $display("%t: %s", $realtime, message);
  endtask

  // CLOCK
  // The clock keeps an 8 ns grid and can be held in either phase. ready and the counts of clk_core
  // and clk_state edges are taken just before each rising edge, so that the reference sees them
  // as the flip-flops do.
  bit clock_held = 1'b0;
  logic ready_at_edge;
  int core_edges = 0;
  int core_edges_at_edge = 0;
  int state_edges = 0;
  int state_edges_at_edge = 0;

  // The gated clock of the sequencer's state and slp registers; the netlist names it with an
  // escaped identifier.
  wire clk_state;
  wire [2:0] state_bits;
`ifdef NETLIST
  assign clk_state = dut.\u_pwrseq.clk_state ;
  assign state_bits = dut.\u_pwrseq.state ;
`else
  assign clk_state = dut.u_pwrseq.clk_state;
  assign state_bits = dut.u_pwrseq.state;
`endif

  always @(posedge dut.clk_core) core_edges++;
  always @(clk_state) state_edges++;

  always begin
    #(PERIOD / 2);
    if (!clock_held) begin
      if (!clk) begin
        ready_at_edge = ready;
        core_edges_at_edge = core_edges;
        state_edges_at_edge = state_edges;
      end
      clk = ~clk;
    end
  end

  // REFERENCE
  logic [15:0] expected_mem [16];
  logic [15:0] expected_dout;
  logic        dout_known = 1'b0;
  sequencer_state_t expected_state = RESET;
  sequencer_state_t state_before;         // the state at the last rising edge, before it moved
  logic        sleep_before;              // sleep at the last rising edge
  logic        expected_slp = 1'b0;       // the sequencer's slp register
  logic        expected_ready = 1'b0;     // the sequencer's ready register
  bit          running = 1'b0;            // set once the first reset has been released
  int          reads_taken = 0;
  int          writes_taken = 0;
  int          core_edges_last;
  int          state_edges_last;

  always @(negedge rst_n) begin
    expected_state = RESET;
    expected_slp = 1'b0;
    expected_ready = 1'b0;
  end

  // A request is taken at a rising edge where ready was high, and the read comes before the
  // write of the same cycle. clk_core must have risen exactly once in every cycle that did not
  // begin in RET. clk_state must have risen and fallen in every cycle, except in one that began
  // in RET with sleep high or in ACTIVE with sleep low, where the state, slp and ready registers
  // must see no edge at all.
  always @(posedge clk) begin
    if (running) begin
      checks++;
      if (ready_at_edge !== (rst_n && expected_state == ACTIVE))
        fail($sformatf("ready %b at a rising edge in %s", ready_at_edge, expected_state.name()));
      checks++;
      if (core_edges_at_edge - core_edges_last != (state_before != RET))
        fail($sformatf("clk_core rose %0d times in a cycle from %s", core_edges_at_edge - core_edges_last,
                       state_before.name()));
      checks++;
      if (state_edges_at_edge - state_edges_last != ((state_before == RET && sleep_before) ||
                                                      (state_before == ACTIVE && !sleep_before) ? 0 : 2))
        fail($sformatf("clk_state moved %0d times in a cycle from %s with sleep %b",
                       state_edges_at_edge - state_edges_last, state_before.name(), sleep_before));
    end
    core_edges_last = core_edges_at_edge;
    state_edges_last = state_edges_at_edge;
    state_before = expected_state;
    sleep_before = sleep;

    if (rst_n && expected_state == ACTIVE) begin
      if (ren) begin
        expected_dout = expected_mem[raddr];
        dout_known = 1'b1;
        reads_taken++;
      end
      if (wen) begin
        expected_mem[waddr] = wdata;
        writes_taken++;
      end
    end

    if (rst_n)
      case (expected_state)
        ACTIVE:  if (sleep) expected_state = ENTER1;
        ENTER1:  expected_state = ENTER2;
        ENTER2:  expected_state = RET;
        RET:     if (!sleep) expected_state = ACTIVE;
        default: expected_state = ACTIVE;
      endcase
  end

  always @(negedge clk)
    if (rst_n) begin
      expected_slp = expected_state == ENTER2 || expected_state == RET;
      expected_ready = expected_state == ACTIVE;
    end

  // dout is checked at the end of every cycle, once a read has given it a value.
  always @(posedge clk) begin
    #(-0.5 + PERIOD);
    if (dout_known) begin
      checks++;
      if (dout !== expected_dout) fail($sformatf("dout %h, expected %h", dout, expected_dout));
    end
  end

  // SEQUENCER OUTPUTS
  // Checked half a nanosecond after every clock edge, and at once when rst_n falls.
  always @(clk) begin
    #0.5;
    if (running) begin
      checks++;
      if (ready !== (rst_n && expected_ready) || hdr_en !== (expected_state != RET)
          || ret_en !== (expected_state == RET) || slp !== (expected_slp || (!rst_n && wr_en === 1'b0)))
        fail($sformatf("ready %b, hdr_en %b, ret_en %b, slp %b in %s", ready, hdr_en, ret_en, slp,
                       expected_state.name()));
    end
  end

  always @(negedge rst_n) begin
    #0.01;
    if (running) begin
      checks++;
      if (ready !== 1'b0 || hdr_en !== 1'b1 || ret_en !== 1'b0)
        fail($sformatf("reset left ready %b, hdr_en %b, ret_en %b", ready, hdr_en, ret_en));
    end
  end

  // The two switch enables are never high together, whatever sleep and the clock do.
  always @(hdr_en or ret_en) begin
    #0.01;
    if (hdr_en === 1'b1 && ret_en === 1'b1) fail("hdr_en and ret_en high together");
  end

  // slp rises at a falling edge of clk or under reset, and never while wr_en is high.
  realtime clk_fall = -1.0;
  always @(negedge clk) clk_fall = $realtime;

  always @(posedge slp) begin
    #0.01;
    checks++;
    if (wr_en !== 1'b0) fail("slp rose while wr_en was high");
    if (rst_n === 1'b1 && !(clk === 1'b0 && $realtime - clk_fall < 0.02)) fail("slp rose away from a falling edge");
  end

  // ONE BIT A SAMPLED STEP
  // sleep may move inside the setup and hold window of the state register, so every step out of
  // ACTIVE or RET, the two states that sample it, must move exactly one state bit. A flip-flop that
  // then fails to capture leaves the old state, never a mixture of two.
  logic [2:0] bits_before, moved;
  int sampled_steps = 0;
  always @(posedge clk_state) begin
    bits_before = state_bits;
    #0.01;
    if (running && rst_n && state_bits !== bits_before && (state_before == ACTIVE || state_before == RET)) begin
      checks++;
      sampled_steps++;
      moved = state_bits ^ bits_before;
      if (moved != 3'b001 && moved != 3'b010 && moved != 3'b100)
        fail($sformatf("state moved from %b to %b on a step that samples sleep", bits_before, state_bits));
    end
  end

  // STIMULUS
  task automatic cycle(input logic r, input logic [3:0] ra_in, input logic w, input logic [3:0] wa_in,
                       input logic [15:0] wd_in);
    @(posedge clk);
    #LAUNCH;
    ren = r; raddr = ra_in; wen = w; waddr = wa_in; wdata = wd_in;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) cycle(1'b0, raddr, 1'b0, ~waddr, ~wdata);
  endtask

  task automatic random_cycle();
    cycle($random(seed), $random(seed), $random(seed), $random(seed), $random(seed));
  endtask

  // One cycle of random requests with sleep at the given level, sampled at the next edge
  task automatic sleep_cycle(input logic level);
    random_cycle();
    sleep = level;
  endtask

  // Sleep low until the sequencer has been in ACTIVE for two edges
  task automatic settle();
    sleep_cycle(1'b0);
    while (expected_state != ACTIVE || state_before != ACTIVE) sleep_cycle(1'b0);
  endtask

  function automatic int unknown_outputs();
    logic [32:0] outputs;
    outputs = {ra, rd_en, le, pre_b, wa, wr_en, wd, wle, slp, ready, hdr_en, ret_en};
    unknown_outputs = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
  endfunction

  function automatic logic [15:0] checker_word(input int row);
    checker_word = row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic read_all();
    for (int row = 0; row < 16; row++) cycle(1'b1, row[3:0], 1'b0, 4'(15 - row), 16'h0);
  endtask

  task automatic check_array();
    for (int row = 0; row < 16; row++) begin
      checks++;
      if (macro.mem[row] !== expected_mem[row])
        fail($sformatf("row %0d holds %h, expected %h", row, macro.mem[row], expected_mem[row]));
    end
  endtask

  task automatic release_reset();
    @(negedge clk);
    #1.0 rst_n = 1'b1;
  endtask

  initial begin
    // RESET TEST
    // Inputs are known from the start; every output must be known after two cycles of reset,
    // in both clock phases.
    repeat (2) @(posedge clk);
    #1.0 reset_unknowns += unknown_outputs();
    @(negedge clk);
    #1.0 reset_unknowns += unknown_outputs();
    @(posedge clk);
    #1.0 reset_unknowns += unknown_outputs();
    @(negedge clk);
    #1.0 reset_unknowns += unknown_outputs();
    #1.0 rst_n = 1'b1;
    running = 1'b1;

    // The first edge after reset raises ready, and requests are taken from the one after.
    idle(1);

    // CHECKERBOARD, BACK TO BACK ON CONSECUTIVE ROWS
    // Each cycle writes one row and reads the row written in the cycle before.
    for (int row = 0; row < 16; row++) cycle(row > 0, 4'(row - 1), 1'b1, row[3:0], checker_word(row));
    cycle(1'b1, 4'd15, 1'b0, 4'd0, 16'h0);

    // SAME-ADDRESS READ DURING WRITE
    // Every row is read while its inverse is written to it, and the read returns the old word.
    for (int row = 0; row < 16; row++) cycle(1'b1, row[3:0], 1'b1, row[3:0], ~checker_word(row));

    // IDLE: dout holds with ren low, while other addresses and data move on the pins
    idle(3);
    read_all();

    // WRITES AFTER A CYCLE WITH WEN LOW, INVERTED DATA AND ANOTHER ADDRESS ON THE PINS
    for (int row = 3; row < 16; row += 5) begin
      cycle(1'b0, 4'd0, 1'b0, 4'(row + 7), checker_word(row));
      cycle(1'b0, 4'd0, 1'b1, row[3:0], 16'h1234 ^ row[15:0]);
    end
    read_all();

    // SLEEP
    // Entered after a cycle with ren and wen low; requests on the pins during the entry and in
    // retention are ignored.
    idle(1);
    @(posedge clk);
    #LAUNCH sleep = 1'b1;
    for (int step = 0; step < 4; step++) cycle(1'b1, 4'(step), 1'b1, 4'(step), 16'hDEAD);
    @(posedge clk);
    #LAUNCH begin
      sleep = 1'b0; ren = 1'b0; wen = 1'b0;
    end
    idle(1);
    read_all();

    // SLEEP WITH THE LAST WRITE
    // The write sampled together with sleep lands, and row 9 is read back at W1. Requests
    // during the entry, in retention and at W0 write other data to row 9 and are ignored.
    cycle(1'b0, 4'd0, 1'b1, 4'd9, 16'h1357);
    sleep = 1'b1;
    repeat (4) cycle(1'b1, 4'd9, 1'b1, 4'd9, 16'hFFFF);
    sleep = 1'b0;
    cycle(1'b1, 4'd9, 1'b0, 4'd0, 16'h0);
    idle(1);
    checks++;
    if (macro.mem[9] !== 16'h1357) fail($sformatf("row 9 holds %h after the wake-up", macro.mem[9]));

    // SLEEP PULSES
    // A pulse of one, two or three cycles rises in the low phase of a cycle in each state, so
    // that it is sampled at exactly that many edges. A one-cycle request sampled at E0 alone
    // leads into the entry states, RET and the wake-up cycle.
    for (int start = ACTIVE; start <= WAKE; start++)
      for (int length = 1; length <= 3; length++) begin
        settle();
        if (start != ACTIVE) begin
          sleep_cycle(1'b1);
          sleep_cycle(1'b0);
          repeat (start == WAKE ? 3 : start - ENTER1) sleep_cycle(1'b0);
        end
        @(negedge clk);
        #LAUNCH;
        checks++;
        if (expected_state != (start == WAKE ? ACTIVE : sequencer_state_t'(start))
            || (start == WAKE) != (state_before == RET))
          fail($sformatf("sleep pulse started in %s after %s", expected_state.name(), state_before.name()));
        sleep = 1'b1;
        repeat (length) random_cycle();
        sleep = 1'b0;
      end
    settle();

    // EVERY SLEEP PATTERN OF EIGHT CYCLES
    // Random requests in every cycle, sleep on the rising-edge grid
    for (int pattern = 0; pattern < 256; pattern++) begin
      for (int step = 0; step < 8; step++) sleep_cycle(pattern[step]);
      settle();
    end
    read_all();

    // CLOCK STOPPED IN RETENTION
    // Held low from the falling edge after E2 and high from E2 itself, for 20 us each. sleep
    // falls during the pause, so the first edge after it is W0. Row 12 is written with sleep
    // and read back at W1.
    for (int phase = 0; phase < 2; phase++) begin
      cycle(1'b0, 4'd0, 1'b1, 4'd12, 16'h0F0F ^ 16'(phase));
      sleep = 1'b1;
      repeat (2) cycle(1'b1, 4'd12, 1'b1, 4'd12, 16'hFFFF);
      @(posedge clk);
      if (phase == 0) @(negedge clk);
      clock_held = 1'b1;
      #(PAUSE / 2);
      sleep = 1'b0;
      ren = 1'b1; raddr = 4'd12; wen = 1'b0;
      #(PAUSE / 2 - 1.0);
      clock_held = 1'b0;
      cycle(1'b1, 4'd12, 1'b0, 4'd0, 16'h0);
      idle(2);
    end

    // RESET IN A WRITE PHASE
    // rst_n falls 1 ns into the low phase of a write to row 6, and requests on the pins while it
    // is low are ignored. The write must finish on row 6, and no other row may change.
    cycle(1'b0, 4'd0, 1'b1, 4'd6, 16'hC3A5);
    cycle(1'b0, 4'd0, 1'b0, 4'd0, 16'h0);
    @(negedge clk);
    #1.0 rst_n = 1'b0;
    cycle(1'b1, 4'd6, 1'b1, 4'd0, 16'h0);
    cycle(1'b0, 4'd0, 1'b0, 4'd0, 16'h0);
    release_reset();
    idle(1);
    read_all();
    check_array();

    // RESET DURING A WAKE-UP
    // rst_n falls in the high phase after W0 and in the low phase after it.
    for (int phase = 0; phase < 2; phase++) begin
      sleep = 1'b1;
      repeat (3) random_cycle();
      sleep = 1'b0;
      random_cycle();
      if (phase == 1) @(negedge clk);
      #1.0 rst_n = 1'b0;
      repeat (2) random_cycle();
      release_reset();
      settle();
    end

    // RESET IN RETENTION
    // With the clock running, and with the clock held low, where rst_n falls and rises in the
    // pause and the first edge after it raises ready.
    sleep = 1'b1;
    repeat (4) random_cycle();
    #2.0 rst_n = 1'b0;
    repeat (2) random_cycle();
    release_reset();
    sleep = 1'b0;
    settle();

    sleep = 1'b1;
    repeat (4) random_cycle();
    @(negedge clk);
    clock_held = 1'b1;
    #(PAUSE / 4) rst_n = 1'b0;
    #(PAUSE / 4) sleep = 1'b0;
    #(PAUSE / 4) rst_n = 1'b1;
    #(PAUSE / 4 - 1.0) clock_held = 1'b0;
    settle();
    read_all();
    idle(2);

    // SHORT RESET IN RETENTION
    // rst_n low for 5 ns with the clock held: slp falls as rst_n rises, which the datasheet allows
    // once the low time covers vdda's rise.
    sleep = 1'b1;
    repeat (4) random_cycle();
    @(negedge clk);
    clock_held = 1'b1;
    #(PAUSE / 4) rst_n = 1'b0;
    sleep = 1'b0;
    #5.0 rst_n = 1'b1;
    #(PAUSE / 4) clock_held = 1'b0;
    settle();
    read_all();
    idle(2);

    // The array itself against the reference, row by row, and the wordline pulses against the
    // requests taken
    check_array();
    checks += 2;
    if (macro.writes != writes_taken) fail($sformatf("%0d write pulses for %0d writes", macro.writes, writes_taken));
    if (macro.reads != reads_taken) fail($sformatf("%0d read pulses for %0d reads", macro.reads, reads_taken));

    checks++;
    if (sampled_steps < 4) fail($sformatf("only %0d steps out of ACTIVE or RET were seen", sampled_steps));

    failures += macro.violations;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
