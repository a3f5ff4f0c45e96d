// Replays a pin schedule on the model and logs each search.
`timescale 1ps/1fs

module model_tb;

  logic        CLK = 0;
  logic [15:0] KEY = '0;
  logic [1:0]  PM = '0, LM = '0;
  logic        WE = 0;
  logic [7:0]  WL = '0;
  logic [15:0] WD = '0, WM = '0;
  logic [7:0]  MATCH;
  logic        READY;

  wicketmatch_model dut (.*);

  // SCHEDULE
  // One line per event: time in ps, then CLK, KEY, PM, LM, WE, WL, WD and WM.
  initial begin
    string path;
    int handle, fields;
    real at;
    logic        clk_next, we_next;
    logic [15:0] key_next, wd_next, wm_next;
    logic [1:0]  pm_next, lm_next;
    logic [7:0]  wl_next;

    if (!$value$plusargs("schedule=%s", path)) $fatal(1, "model_tb: no +schedule=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model_tb: cannot open %s", path);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%f %b %h %b %b %b %h %h %h\n", at, clk_next, key_next, pm_next, lm_next,
                       we_next, wl_next, wd_next, wm_next);
      if (fields == -1) break;
      if (fields != 9) $fatal(1, "model_tb: %s: an event line does not have 9 fields", path);
      if (at < $realtime) $fatal(1, "model_tb: %s: event at %0f ps comes before %0t", path, at, $realtime);
      #(at - $realtime);
      {CLK, KEY, PM, LM, WE, WL, WD, WM} = {clk_next, key_next, pm_next, lm_next, we_next, wl_next,
                                           wd_next, wm_next};
    end
    $fclose(handle);

    // Let the last search end, then report.
    if (dut.busy) @(posedge READY);
    #1000;
    $display("end searches %0d late_detects %0d late_precharges %0d ignored_clocks %0d",
             dut.searches, dut.late_detects, dut.late_precharges, dut.ignored_clocks);
    $finish;
  end

  // LOG
  always @(dut.strobe) $display("strobe %0.3f %b", $realtime, MATCH);

  always @(posedge READY)
    if (dut.searches > 0)
      $display("search %0d clock %0.3f access %0.6e cycle %0.6e energy %0.6e precharge %0.6e",
               dut.searches, dut.clock_time, dut.access_s, dut.cycle_s, dut.energy_j, dut.precharge_s);

endmodule
