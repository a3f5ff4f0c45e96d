`timescale 1ps/1fs

module logic_bench;

  // RUN SETTINGS
  // +period_ps=N sets the sequencer clock, +params=PATH the model times and +case=NAME the
  // macro: good, late (from a parameter file whose codes 0 and 1 fail), drop (one CLK
  // edge never reaches the model) or stuck (READY never falls at the sequencer).
  localparam int SEARCHES = 19;
  localparam int LIMIT_CYCLES = 20000;
  // The dropped edge is search 9 of code 0. Search 8 also misses every word, so the MATCH
  // left from it reads right and only the missing READY fall can fail the code.
  localparam int DROPPED_EDGE = 10;

  real   period_ps;
  string case_name;
  logic [3:0] expected_passed;
  logic [1:0] expected_tightest;
  int    expected_searches;
  int    failures = 0;
  logic  dropping_case = 1'b0, stuck = 1'b0;

  initial begin
    if (!$value$plusargs("period_ps=%f", period_ps) || period_ps <= 0.0)
      $fatal(1, "logic_bench: no +period_ps");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case");
    expected_searches = 4 * SEARCHES;
    expected_tightest = 2'd0;
    if (case_name == "late") begin
      expected_passed = 4'b1100;
      expected_tightest = 2'd2;
    end else if (case_name == "drop") begin
      dropping_case = 1'b1;
      expected_passed = 4'b1110;
      expected_tightest = 2'd1;
      expected_searches = 4 * SEARCHES - 1;
    end else if (case_name == "stuck") begin
      stuck = 1'b1;
      expected_passed = 4'b0000;
    end else if (case_name == "good") begin
      expected_passed = 4'b1111;
    end else begin
      $fatal(1, "logic_bench: unknown case %s", case_name);
    end
  end

  task automatic fail(string what);
    failures++;
    $display("logic_bench: %0t ps: %s", $realtime, what);
  endtask

  // SEQUENCER AND MACRO
  logic        clock = 1'b0;
  logic        reset_n;
  logic        sequencer_clk, macro_clk;
  logic [15:0] KEY, WD, WM;
  logic [1:0]  PM, LM;
  logic        WE;
  logic [7:0]  WL, MATCH;
  logic        macro_ready, sequencer_ready;
  logic        done, passed;
  logic [1:0]  tightest;
  logic [3:0]  code_passed;

  margin_sequencer sequencer (
    .clock, .reset_n, .CLK(sequencer_clk), .KEY, .PM, .LM, .WE, .WL, .WD, .WM, .MATCH,
    .READY(sequencer_ready), .done, .passed, .tightest, .code_passed);

  wicketmatch_model macro (
    .CLK(macro_clk), .KEY, .PM, .LM, .WE, .WL, .WD, .WM, .MATCH, .READY(macro_ready));

  // FAULTY MACROS
  // The edge count moves on at CLK falling, so the gate is set before the dropped edge.
  int   clock_edges = 0;
  logic dropping;

  always @(negedge sequencer_clk) if (reset_n === 1'b1) clock_edges++;
  assign dropping = dropping_case && clock_edges == DROPPED_EDGE - 1;
  assign macro_clk = sequencer_clk & !dropping;
  assign sequencer_ready = stuck ? 1'b1 : macro_ready;

  // CLOCK AND RESET
  initial begin
    reset_n = 1'b0;
    #(3 * period_ps) reset_n = 1'b1;
  end

  always #(period_ps / 2.0) clock = !clock;

  // PROTOCOL
  int   searches = 0;
  logic [7:0] written = '0;

  always @(negedge macro_ready) if (reset_n === 1'b1) searches++;

  always @(KEY, PM, LM)
    if (reset_n === 1'b1 && !stuck && macro_ready !== 1'b1) fail("KEY, PM or LM moved while READY was low");

  always @(posedge sequencer_clk)
    if (reset_n === 1'b1 && !stuck && macro_ready !== 1'b1) fail("CLK rose while READY was low");

  always @(posedge WE) begin
    if (sequencer_clk !== 1'b0 || macro_ready !== 1'b1) fail("WE rose while CLK was high or READY low");
    if (!$onehot(WL)) fail($sformatf("WE rose with WL = %b", WL));
    written |= WL;
  end

  always @(WL, WD, WM) if (WE === 1'b1) fail("WL, WD or WM moved while WE was high");

  // RESULT
  initial begin
    @(posedge reset_n);
    fork
      @(posedge done);
      repeat (LIMIT_CYCLES) @(posedge clock);
    join_any
    disable fork;
    #(2 * period_ps);
    if (done !== 1'b1) fail($sformatf("no result within %0d cycles", LIMIT_CYCLES));
    if (code_passed !== expected_passed)
      fail($sformatf("codes passed %b, expected %b", code_passed, expected_passed));
    if (passed !== |expected_passed) fail($sformatf("passed is %b", passed));
    if (|expected_passed && tightest !== expected_tightest)
      fail($sformatf("tightest code %0d, expected %0d", tightest, expected_tightest));
    if (written !== 8'hFF) fail($sformatf("words written %b", written));
    if (searches != expected_searches)
      fail($sformatf("%0d searches made, expected %0d", searches, expected_searches));
    $display("logic_bench: case %s, codes passed %b, tightest %0d, %0d searches",
             case_name, code_passed, tightest, searches);
    $display("logic_bench: failures %0d", failures);
    $finish;
  end

endmodule
