`timescale 1ps/1fs

module logic_reset;

  localparam real PERIOD_PS = 2500.0;
  localparam int  RUN_CYCLES = 64;
  localparam int  OUTPUT_BITS = 70;

  logic        clock = 1'b0;
  logic        reset_n;
  logic [7:0]  MATCH;
  logic        READY;
  logic        CLK, WE, done, passed;
  logic [15:0] KEY, WD, WM;
  logic [1:0]  PM, LM, tightest;
  logic [7:0]  WL;
  logic [3:0]  code_passed;

  margin_sequencer sequencer (
    .clock, .reset_n, .CLK, .KEY, .PM, .LM, .WE, .WL, .WD, .WM, .MATCH, .READY,
    .done, .passed, .tightest, .code_passed);

  wire [OUTPUT_BITS-1:0] outputs = {CLK, KEY, PM, LM, WE, WL, WD, WM, done, passed, tightest, code_passed};
  logic [OUTPUT_BITS-1:0] unknown = '0;

  task automatic sample(string when);
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("logic_reset: output bit %0d is %b %s", bit_index, outputs[bit_index], when);
      end
  endtask

  always #(PERIOD_PS / 2.0) clock = !clock;

  // The macro's pins are unknown through reset, as at power-up, and the outputs must not
  // follow them. The reset is asserted before the first clock edge, so only the
  // asynchronous reset can set the outputs at the first sample.
  initial begin
    MATCH = 'x;
    READY = 1'bx;
    #(PERIOD_PS / 8.0) reset_n = 1'b0;
    #(PERIOD_PS / 8.0) sample("in reset before a clock edge");
    repeat (3) begin
      @(negedge clock);
      sample("in reset");
    end

    MATCH = '0;
    READY = 1'b1;
    @(negedge clock) reset_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge clock);
      sample("after reset");
    end
    $display("logic_reset: unknown outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
