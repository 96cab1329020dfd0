// Self-checking bench of rf_ctrl driving a behavioural model of the rest of rf16x16.

`timescale 1ns/10ps

// MACRO MODEL
// Decoders, array and read columns as the transistors behave: a write lands while wr_en is high,
// a read senses the row while rd_en is high, and each output latch follows while le is high.
module rf_macro_model (
  input  logic [3:0]  ra,
  input  logic        rd_en,
  input  logic        le,
  input  logic        pre_b,
  input  logic [3:0]  wa,
  input  logic        wr_en,
  input  logic [15:0] wd,
  input  logic        slp,
  output logic [15:0] dout
);

  logic [15:0] mem [16];
  logic [15:0] sense;
  int violations = 0;
  realtime wr_rise, rd_rise;

  always @(wr_en or wa or wd)
    if (wr_en === 1'b1) mem[wa] = wd;
    else if (wr_en !== 1'b0) begin
      // an unknown enable may have written any row
      for (int row = 0; row < 16; row++) mem[row] = 'x;
    end

  assign sense = (rd_en === 1'b1) ? mem[ra] : 'x;

  always @(le or sense)
    if (le === 1'b1) dout = sense;
    else if (le !== 1'b0) dout = 'x;

  // TIMING RULES OF THE ARRAY
  // Each is checked 10 ps after the event, past the delta cycles of a zero-delay netlist.
  always @(posedge wr_en) wr_rise = $realtime;
  always @(posedge rd_en) rd_rise = $realtime;

  // An address or data move counts only where the enable was already high and still is; a
  // move in the same time step as the enable's edge is a delta race of the zero-delay cells.
  realtime wa_moved, ra_moved;

  always @(wa or wd) begin
    wa_moved = $realtime;
    #0.01;
    if (wr_en === 1'b1 && wa_moved > wr_rise) begin
      violations++;
      $display("%t: write address or data moved while wr_en was high", wa_moved);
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
  end

endmodule


module rf_ctrl_tb;

  localparam realtime PERIOD = 8.0;       // 125 MHz
  localparam realtime LAUNCH = 0.3;       // inputs launched by flip-flops after the rising edge

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic        ren = 1'b0;
  logic [3:0]  raddr = '0;
  logic        wen = 1'b0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0;

  logic [3:0]  ra, wa;
  logic        rd_en, le, pre_b, wr_en, slp;
  logic [15:0] wd, dout;

  rf_ctrl dut (.*);
  rf_macro_model macro (.*);

  // REFERENCE
  logic [15:0] expected_mem [16];
  logic [15:0] expected_dout;
  logic        dout_known = 1'b0;
  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  // A request is taken at the rising edge; the read comes before the write of the same cycle.
  always @(posedge clk)
    if (rst_n && !sleep) begin
      if (ren) begin
        expected_dout = expected_mem[raddr];
        dout_known = 1'b1;
      end
      if (wen) expected_mem[waddr] = wdata;
    end

  // dout is checked at the end of every cycle, once a read has given it a value.
  always @(posedge clk) begin
    #(-0.5 + PERIOD);
    if (dout_known) begin
      checks++;
      if (dout !== expected_dout) begin
        failures++;
        $display("%t: dout %h, expected %h", $realtime, dout, expected_dout);
      end
    end
  end

  task automatic cycle(input logic r, input logic [3:0] ra_in, input logic w, input logic [3:0] wa_in,
                       input logic [15:0] wd_in);
    @(posedge clk);
    #LAUNCH;
    ren = r; raddr = ra_in; wen = w; waddr = wa_in; wdata = wd_in;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) cycle(1'b0, raddr, 1'b0, ~waddr, ~wdata);
  endtask

  function automatic int unknown_outputs();
    logic [28:0] outputs;
    outputs = {ra, rd_en, le, pre_b, wa, wr_en, wd, slp};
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
    // Entered after a cycle with ren and wen low, left one cycle before the next access;
    // requests on the pins during sleep are ignored.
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

    // RESET IN A WRITE PHASE
    // rst_n falls 1 ns into the low phase of a write to row 6, and requests on the pins while it
    // is low are ignored. The write must finish on row 6, and no other row may change.
    cycle(1'b0, 4'd0, 1'b1, 4'd6, 16'hC3A5);
    cycle(1'b0, 4'd0, 1'b0, 4'd0, 16'h0);
    @(negedge clk);
    #1.0 rst_n = 1'b0;
    cycle(1'b1, 4'd6, 1'b1, 4'd0, 16'h0);
    cycle(1'b0, 4'd0, 1'b0, 4'd0, 16'h0);
    @(negedge clk);
    #1.0 rst_n = 1'b1;
    idle(1);
    read_all();
    idle(2);

    // The array itself against the reference, row by row
    for (int row = 0; row < 16; row++)
      if (macro.mem[row] !== expected_mem[row]) begin
        failures++;
        $display("row %0d holds %h, expected %h", row, macro.mem[row], expected_mem[row]);
      end

    failures += macro.violations;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
