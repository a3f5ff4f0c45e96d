// Real-number model of the Wicketmatch Sense search macro, timed from its block benches.
`timescale 1ps/1fs

module wicketmatch_model (
  input  logic        CLK,
  input  logic [15:0] KEY,
  input  logic [1:0]  PM,
  input  logic [1:0]  LM,
  input  logic        WE,
  input  logic [7:0]  WL,
  input  logic [15:0] WD,
  input  logic [15:0] WM,
  output logic [7:0]  MATCH,
  output logic        READY
);

  localparam real TICKS = 1.0e12;  // time units per second
  localparam int WORDS = 8;

  // PARAMETER NAMES
  localparam int COUNT = 35;
  string names [COUNT] = '{
    "ready_fall_s", "launch_s", "reference_precharge_s",
    "precharge_end_0_s", "precharge_end_1_s", "precharge_end_2_s", "precharge_end_3_s",
    "reference_detect_0_s", "reference_detect_3_s", "latch_0_s", "latch_1_s", "latch_2_s", "latch_3_s",
    "reset_s", "ready_s", "arm_s",
    "match_precharge_s", "miss1_precharge_s", "miss1_detect_0_s", "miss1_detect_3_s",
    "multi_detect_0_s", "multi_detect_3_s",
    "match_energy_j", "match_power_w", "miss1_energy_j", "miss1_power_w",
    "multi_energy_j", "multi_power_w", "reference_energy_j", "reference_power_w",
    "control_energy_j", "precharge_line_energy_j", "latch_line_energy_j",
    "key_hold_energy_j", "key_toggle_energy_j"
  };
  real value [COUNT];

  // TIMING, in seconds from the accepted CLK edge unless named otherwise
  // Detect times are given at PM 0 and PM 3 and interpolated in the precharge-end delay,
  // because a longer precharge end lets every ML settle and detect sooner.
  real ready_fall_s;            // READY falling
  real launch_s;                // PRE_N falling: search latch, dummy search line, PRE_N driver
  real reference_precharge_s;   // PRE_N falling to RMLOUT falling
  real precharge_end_s [4];     // RMLOUT falling to PRE_N rising, by PM
  real reference_detect_s [2];  // PRE_N rising to RMLOUT rising, at PM 0 and 3
  real latch_s [4];             // RMLOUT rising to LATCH falling, by LM
  real reset_s;                 // LATCH falling to every ML and SN cleared
  real ready_s;                 // reset done to READY rising
  real arm_s;                   // CLK falling to READY rising, for a CLK held past the search
  real match_precharge_s;       // PRE_N falling to MLOUT falling, match
  real miss1_precharge_s;       // PRE_N falling to MLOUT falling, one-bit miss
  real miss1_detect_s [2];      // PRE_N rising to MLOUT rising, one-bit miss, at PM 0 and 3
  real multi_detect_s [2];      // PRE_N rising to MLOUT rising, multi-bit miss, at PM 0 and 3

  // ENERGY PER SEARCH
  // A row draws its energy plus its power times the time that PRE_N is low.
  real match_energy_j, match_power_w;
  real miss1_energy_j, miss1_power_w;
  real multi_energy_j, multi_power_w;
  real reference_energy_j, reference_power_w;
  real control_energy_j;        // codes 0/0, match latches included
  real precharge_line_energy_j; // added at PM 1 to 3
  real latch_line_energy_j;     // added at LM 1 to 3
  real key_hold_energy_j;       // per key bit, unchanged
  real key_toggle_energy_j;     // added per changed key bit

  // STORED WORDS
  logic [15:0] q0 [WORDS];  // WD
  logic [15:0] q1 [WORDS];  // WD xor WM

  // SEARCH STATE AND RECORDS
  logic        busy;
  logic [15:0] previous_key;
  realtime     clock_time, clock_fall_time;
  real         access_s;       // CLK to LATCH falling, last search
  real         cycle_s;        // CLK to READY rising, last search
  real         energy_j;       // last search
  real         precharge_s;    // PRE_N low, last search
  int          searches;
  int          late_detects;   // misses detected after LATCH, stored as matches
  int          late_precharges;// matches still precharging as PRE_N rose, result unknown
  int          ignored_clocks; // CLK edges while a search runs
  event        strobe;         // LATCH falling

  // PARAMETER FILE
  function automatic int find(string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic read_parameters();
    string path, line, name, extra;
    bit seen [COUNT];
    real number;
    int handle, fields, index, line_number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "wicketmatch_model: no +params=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "wicketmatch_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, number, extra);
      if (fields <= 0 || name[0] == "#") continue;
      if (fields != 2) $fatal(1, "wicketmatch_model: %s line %0d is not 'name value'", path, line_number);
      index = find(name);
      if (index < 0) $fatal(1, "wicketmatch_model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "wicketmatch_model: %s line %0d: %s given twice", path, line_number, name);
      if (number < 0.0 && name.substr(name.len() - 2, name.len() - 1) == "_s")
        $fatal(1, "wicketmatch_model: %s line %0d: %s is negative", path, line_number, name);
      seen[index] = 1;
      value[index] = number;
    end
    $fclose(handle);
    foreach (names[i]) if (!seen[i]) $fatal(1, "wicketmatch_model: %s has no %s", path, names[i]);
  endtask

  function automatic real get(string name);
    return value[find(name)];
  endfunction

  initial begin
    READY = 0;
    MATCH = 'x;
    busy = 1;
    read_parameters();

    ready_fall_s = get("ready_fall_s");
    launch_s = get("launch_s");
    reference_precharge_s = get("reference_precharge_s");
    for (int code = 0; code < 4; code++) begin
      precharge_end_s[code] = get($sformatf("precharge_end_%0d_s", code));
      latch_s[code] = get($sformatf("latch_%0d_s", code));
    end
    foreach (reference_detect_s[point]) begin
      reference_detect_s[point] = get($sformatf("reference_detect_%0d_s", 3 * point));
      miss1_detect_s[point] = get($sformatf("miss1_detect_%0d_s", 3 * point));
      multi_detect_s[point] = get($sformatf("multi_detect_%0d_s", 3 * point));
    end
    reset_s = get("reset_s");
    ready_s = get("ready_s");
    arm_s = get("arm_s");
    match_precharge_s = get("match_precharge_s");
    miss1_precharge_s = get("miss1_precharge_s");
    match_energy_j = get("match_energy_j");
    match_power_w = get("match_power_w");
    miss1_energy_j = get("miss1_energy_j");
    miss1_power_w = get("miss1_power_w");
    multi_energy_j = get("multi_energy_j");
    multi_power_w = get("multi_power_w");
    reference_energy_j = get("reference_energy_j");
    reference_power_w = get("reference_power_w");
    control_energy_j = get("control_energy_j");
    precharge_line_energy_j = get("precharge_line_energy_j");
    latch_line_energy_j = get("latch_line_energy_j");
    key_hold_energy_j = get("key_hold_energy_j");
    key_toggle_energy_j = get("key_toggle_energy_j");

    if (ready_fall_s > launch_s + reference_precharge_s + precharge_end_s[0] + reference_detect_s[0] + latch_s[0])
      $fatal(1, "wicketmatch_model: READY falls after LATCH");

    // The search lines start from a low key, as from a bench that holds KEY low at power-up.
    previous_key = '0;
    searches = 0;
    late_detects = 0;
    late_precharges = 0;
    ignored_clocks = 0;
    clock_fall_time = 0;
    busy = 0;
    READY = 1;
  end

  // WRITES
  // A word follows WD and WM while WE and its WL are high.
  always @(WE, WL, WD, WM) begin
    for (int word = 0; word < WORDS; word++) begin
      if (WE === 1'b1 && WL[word] === 1'b1) begin
        q0[word] = WD;
        q1[word] = WD ^ WM;
      end else if (WE !== 1'b0 && WL[word] !== 1'b0) begin
        q0[word] = 'x;
        q1[word] = 'x;
      end
    end
  end

  // COMPARE
  // A stored 1 (Q0) misses key 0 through its SLB stack, a stored 0 (Q1) misses key 1
  // through its SL stack. X stores neither and the invalid state stores both.
  function automatic int misses(int word, logic [15:0] search_key);
    logic [15:0] stacks;
    stacks = (q0[word] & ~search_key) | (q1[word] & search_key);
    if ($isunknown(stacks)) return -1;
    return $countones(stacks);
  endfunction

  // DETECT
  function automatic real detect(real at_code_0, real at_code_3, logic [1:0] code);
    real share;
    if (precharge_end_s[3] <= precharge_end_s[0]) return at_code_0;
    share = (precharge_end_s[code] - precharge_end_s[0]) / (precharge_end_s[3] - precharge_end_s[0]);
    return at_code_0 + share * (at_code_3 - at_code_0);
  endfunction

  // CLOCK
  always @(negedge CLK) clock_fall_time = $realtime;

  always @(posedge CLK) begin
    if (busy) begin
      ignored_clocks++;
      $display("wicketmatch_model: %0.1f ps: CLK edge while READY is low, ignored", $realtime);
    end else begin
      busy = 1;
      clock_time = $realtime;
      fork search(KEY, PM, LM); join_none
    end
  end

  // SEARCH
  task automatic search(input logic [15:0] key, input logic [1:0] pm, input logic [1:0] lm);
    real precharge_start, precharge_end, detect_start, latch_fall, ready_rise;
    real armed, energy;
    logic [7:0] result;
    int count;
    logic [1:0] pm_code, lm_code;
    logic known;

    // Each input is tested alone, because Icarus 13 can report a concatenation of known
    // values as unknown once it has been tested before.
    known = !($isunknown(key) || $isunknown(pm) || $isunknown(lm));
    if (!known)
      $display("wicketmatch_model: %0.1f ps: KEY, PM or LM unknown at CLK, MATCH unknown, code 3 timing",
               $realtime);
    pm_code = known ? pm : 2'd3;
    lm_code = known ? lm : 2'd3;

    // sequence
    precharge_start = launch_s;
    precharge_end = precharge_start + reference_precharge_s + precharge_end_s[pm_code];
    detect_start = precharge_end + detect(reference_detect_s[0], reference_detect_s[1], pm_code);
    latch_fall = detect_start + latch_s[lm_code];
    ready_rise = latch_fall + reset_s + ready_s;
    precharge_s = precharge_end - precharge_start;

    // words
    energy = control_energy_j + reference_energy_j + reference_power_w * precharge_s;
    if (pm_code != 0) energy += precharge_line_energy_j;
    if (lm_code != 0) energy += latch_line_energy_j;
    energy += 16 * key_hold_energy_j;
    if (known) energy += key_toggle_energy_j * $countones(key ^ previous_key);
    for (int word = 0; word < WORDS; word++) begin
      count = known ? misses(word, key) : -1;
      if (count < 0) begin
        result[word] = 1'bx;
        energy += multi_energy_j + multi_power_w * precharge_s;
      end else if (count == 0) begin
        // A match whose MLOUT has not fallen when PRE_N rises may still complete before
        // LATCH, lifted by the keeper and SN, or read as a miss, so its result is unknown.
        result[word] = match_precharge_s <= precharge_s ? 1'b1 : 1'bx;
        energy += match_energy_j + match_power_w * precharge_s;
        if (result[word] !== 1'b1) begin
          late_precharges++;
          $display("wicketmatch_model: %0.1f ps: word %0d matches but ends its precharge %0.1f ps after PRE_N rises",
                   $realtime, word, (match_precharge_s - precharge_s) * TICKS);
        end
      end else if (count == 1) begin
        // A one-bit miss that never precharged keeps MLOUT high and reads as a miss anyway.
        result[word] = miss1_precharge_s <= precharge_s && precharge_end + detect(miss1_detect_s[0], miss1_detect_s[1], pm_code) > latch_fall;
        energy += miss1_energy_j + miss1_power_w * precharge_s;
        if (result[word]) begin
          late_detects++;
          $display("wicketmatch_model: %0.1f ps: word %0d misses one bit but detects %0.1f ps after LATCH",
                   $realtime, word, (precharge_end + detect(miss1_detect_s[0], miss1_detect_s[1], pm_code) - latch_fall) * TICKS);
        end
      end else begin
        result[word] = precharge_end + detect(multi_detect_s[0], multi_detect_s[1], pm_code) > latch_fall;
        energy += multi_energy_j + multi_power_w * precharge_s;
        if (result[word]) begin
          late_detects++;
          $display("wicketmatch_model: %0.1f ps: word %0d misses %0d bits but detects after LATCH",
                   $realtime, word, count);
        end
      end
    end
    if (known) previous_key = key;

    // pins
    #(ready_fall_s * TICKS) READY = 0;
    #((latch_fall - ready_fall_s) * TICKS) MATCH = result;
    access_s = latch_fall;
    -> strobe;
    #((ready_rise - latch_fall) * TICKS);

    // READY rises only while CLK is low.
    if (CLK !== 1'b0) begin
      @(negedge CLK);
      #(arm_s * TICKS);
    end else if (clock_fall_time > clock_time) begin
      armed = clock_fall_time + arm_s * TICKS;
      if (armed > $realtime) #(armed - $realtime);
    end
    cycle_s = ($realtime - clock_time) / TICKS;
    energy_j = energy;
    searches++;
    READY = 1;
    busy = 0;
  endtask

endmodule
