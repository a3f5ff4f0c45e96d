// Margin self-test sequencer for the Wicketmatch Sense macro.
module margin_sequencer #(
  parameter int FALL_CYCLES = 6,    // CLK rise to the synchronised READY fall
  parameter int RETURN_CYCLES = 24  // CLK rise to READY back, past the macro's watchdog
) (
  input  logic        clock,
  input  logic        reset_n,

  output logic        CLK,
  output logic [15:0] KEY,
  output logic [1:0]  PM,
  output logic [1:0]  LM,
  output logic        WE,
  output logic [7:0]  WL,
  output logic [15:0] WD,
  output logic [15:0] WM,
  input  logic [7:0]  MATCH,
  input  logic        READY,

  output logic        done,
  output logic        passed,
  output logic [1:0]  tightest,
  output logic [3:0]  code_passed
);

  localparam int LAST_SEARCH = 18;
  localparam int COUNT_BITS = $clog2(RETURN_CYCLES + 1);

  // PATTERN
  // Words 0 to 5 are cared in every bit, word 6 has its upper byte X and word 7 is word 0
  // with bit 3 invalid.
  function automatic logic [15:0] word_data(input logic [2:0] word);
    case (word)
      3'd0: word_data = 16'hA5C3;
      3'd1: word_data = 16'h5A3C;
      3'd2: word_data = 16'hF00F;
      3'd3: word_data = 16'h0FF0;
      3'd4: word_data = 16'h1234;
      3'd5: word_data = 16'hEDCB;
      3'd6: word_data = 16'h00FF;
      default: word_data = 16'hA5CB;
    endcase
  endfunction

  function automatic logic [15:0] word_mask(input logic [2:0] word);
    case (word)
      3'd6: word_mask = 16'h00FF;
      3'd7: word_mask = 16'hFFF7;
      default: word_mask = 16'hFFFF;
    endcase
  endfunction

  // Keys 0 to 6 match their own word. Keys 7 to 15 give every word a one-bit miss, and
  // word 7's invalid bit is the one miss of keys 0 and 7. The last three keys miss words
  // 0 to 5 in several bits, and FFFF matches word 6.
  function automatic logic [15:0] search_key(input logic [4:0] index);
    case (index)
      5'd0:  search_key = 16'hA5C3;
      5'd1:  search_key = 16'h5A3C;
      5'd2:  search_key = 16'hF00F;
      5'd3:  search_key = 16'h0FF0;
      5'd4:  search_key = 16'h1234;
      5'd5:  search_key = 16'hEDCB;
      5'd6:  search_key = 16'h00FF;
      5'd7:  search_key = 16'hA5CB;
      5'd8:  search_key = 16'h25C3;
      5'd9:  search_key = 16'h5A3D;
      5'd10: search_key = 16'hF08F;
      5'd11: search_key = 16'h0EF0;
      5'd12: search_key = 16'h123C;
      5'd13: search_key = 16'hFDCB;
      5'd14: search_key = 16'h00EF;
      5'd15: search_key = 16'hA1C3;
      5'd16: search_key = 16'h0000;
      5'd17: search_key = 16'hFFFF;
      default: search_key = 16'h6996;
    endcase
  endfunction

  function automatic logic [7:0] expected_match(input logic [15:0] key);
    for (int word = 0; word < 8; word++) begin
      logic [15:0] data, mask;
      data = word_data(3'(word));
      mask = word_mask(3'(word));
      expected_match[word] = ~|(data & ~mask) && ~|((key ^ data) & mask);
    end
  endfunction

  // READY FALL FLAG
  // The flag is set by READY falling, whatever the clock, and is cleared before every
  // search, so a search is counted only once the macro has really accepted its CLK edge.
  logic flag_clear;
  logic ready_fell;

  always_ff @(negedge READY or posedge flag_clear)
    if (flag_clear) ready_fell <= 1'b0;
    else ready_fell <= 1'b1;

  // SYNCHRONISERS
  logic fell_meta, fell_sync;
  logic ready_meta, ready_sync;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      fell_meta <= 1'b0;
      fell_sync <= 1'b0;
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      fell_meta <= ready_fell;
      fell_sync <= fell_meta;
      ready_meta <= READY;
      ready_sync <= ready_meta;
    end

  // SEQUENCE
  typedef enum logic [3:0] {
    WAIT_IDLE, WRITE_SET, WRITE_PULSE, WRITE_CLOSE,
    SEARCH_SETUP, SEARCH_ARM, SEARCH_LAUNCH, WAIT_FALL, WAIT_RETURN, SEARCH_CHECK, FINISH
  } state_t;

  state_t                state;
  logic [2:0]            word;
  logic [4:0]            index;
  logic [1:0]            code;
  logic [COUNT_BITS-1:0] count;
  logic                  code_failed;
  logic                  search_passed;

  // An unknown MATCH fails the search in simulation as well.
  always_comb begin
    search_passed = 1'b0;
    if (MATCH == expected_match(KEY)) search_passed = 1'b1;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state <= WAIT_IDLE;
      word <= '0;
      index <= '0;
      code <= '0;
      count <= '0;
      code_failed <= 1'b0;
      code_passed <= '0;
      done <= 1'b0;
      flag_clear <= 1'b1;
      CLK <= 1'b0;
      KEY <= '0;
      WE <= 1'b0;
      WL <= '0;
    end else begin
      case (state)
        WAIT_IDLE: begin
          count <= count + 1'b1;
          if (ready_sync) begin
            WL <= 8'd1;
            state <= WRITE_SET;
          end else if (count == COUNT_BITS'(RETURN_CYCLES - 1)) begin
            state <= FINISH;
          end
        end

        // WRITES
        WRITE_SET: begin
          WE <= 1'b1;
          state <= WRITE_PULSE;
        end

        WRITE_PULSE: begin
          WE <= 1'b0;
          state <= WRITE_CLOSE;
        end

        WRITE_CLOSE: begin
          WL <= {WL[6:0], 1'b0};
          if (word == 3'd7) begin
            state <= SEARCH_SETUP;
          end else begin
            word <= word + 1'b1;
            state <= WRITE_SET;
          end
        end

        // SEARCHES
        SEARCH_SETUP: begin
          KEY <= search_key(index);
          flag_clear <= 1'b1;
          state <= SEARCH_ARM;
        end

        SEARCH_ARM: begin
          flag_clear <= 1'b0;
          state <= SEARCH_LAUNCH;
        end

        SEARCH_LAUNCH: begin
          CLK <= 1'b1;
          count <= '0;
          state <= WAIT_FALL;
        end

        WAIT_FALL: begin
          CLK <= 1'b0;
          count <= count + 1'b1;
          if (fell_sync) begin
            state <= WAIT_RETURN;
          end else if (count == COUNT_BITS'(FALL_CYCLES - 1)) begin
            code_failed <= 1'b1;
            state <= WAIT_RETURN;
          end
        end

        // A READY that never comes back leaves the macro unusable, so the test ends here
        // with no passing code from this one on.
        WAIT_RETURN: begin
          count <= count + 1'b1;
          if (ready_sync) begin
            state <= SEARCH_CHECK;
          end else if (count == COUNT_BITS'(RETURN_CYCLES - 1)) begin
            state <= FINISH;
          end
        end

        SEARCH_CHECK: begin
          if (index == 5'(LAST_SEARCH)) begin
            code_passed[code] <= search_passed && !code_failed;
            code_failed <= 1'b0;
            index <= '0;
            if (code == 2'd3) begin
              state <= FINISH;
            end else begin
              code <= code + 1'b1;
              state <= SEARCH_SETUP;
            end
          end else begin
            if (!search_passed) code_failed <= 1'b1;
            index <= index + 1'b1;
            state <= SEARCH_SETUP;
          end
        end

        default: begin
          done <= 1'b1;
        end
      endcase
    end

  // MACRO PINS
  assign PM = code;
  assign LM = code;
  assign WD = word_data(word);
  assign WM = word_mask(word);

  // RESULT
  assign passed = |code_passed;

  always_comb begin
    tightest = 2'd0;
    for (int candidate = 3; candidate >= 0; candidate--)
      if (code_passed[candidate]) tightest = 2'(candidate);
  end

endmodule
