// Start handshake of the sequencer: short, long and early-falling start pulses.
`timescale 1ns / 1ps
module sequencer_start_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd, park, rst, sel, az_early, az, amp, valid;
  int failures = 0;
  int rows = 0;
  int valid_clocks = 0;

  sequencer dut (.*);

  always #25 clk = !clk;

  // ROW AND VALID COUNTERS
  always @(negedge pd) rows++;
  always @(posedge clk) if (valid) valid_clocks++;

  // TIMING FROM PD RELEASE
  // out must hold for one clock after valid falls, before S_az closes
  realtime pd_fall, valid_fall;
  always @(negedge pd) pd_fall = $realtime;
  always @(negedge valid) valid_fall = $realtime;
  always @(posedge az_early) if (pd_fall > 0 && valid_fall > pd_fall && $realtime - valid_fall < 49.0) begin
    $display("FAIL az_early rose %0.1f ns after valid fell", $realtime - valid_fall);
    failures++;
  end
  task automatic expect_edge(string what, realtime want);
    if (pd_fall > 0 && $realtime - pd_fall != want) begin
      $display("FAIL %s %0.1f ns after pd fell, want %0.1f ns", what, $realtime - pd_fall, want);
      failures++;
    end
  endtask

  always @(negedge park) expect_edge("park fell", 400.0);
  always @(negedge az_early) expect_edge("az_early fell", 800.0);
  always @(negedge az) expect_edge("az fell", 850.0);
  always @(posedge amp) expect_edge("amp rose", 900.0);
  always @(posedge rst) expect_edge("rst rose", 950.0);
  always @(negedge rst) expect_edge("rst fell", 1150.0);
  always @(posedge valid) expect_edge("valid rose", 1900.0);

  task automatic expect_equal(string what, int got, int want);
    if (got !== want) begin
      $display("FAIL %s: got %0d, want %0d", what, got, want);
      failures++;
    end
  endtask

  task automatic run_row(int high_clocks, int settle_clocks);
    rows = 0;
    valid_clocks = 0;
    @(negedge clk) start = 1'b1;
    repeat (high_clocks) @(negedge clk);
    start = 1'b0;
    repeat (settle_clocks) @(negedge clk);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // short start: one row, valid for one clock, back to sleep
    run_row(1, 60);
    expect_equal("short start rows", rows, 1);
    expect_equal("short start valid clocks", valid_clocks, 1);
    expect_equal("short start ends asleep", pd, 1);

    // start held past valid: the hold lasts while start is high, and no second row follows
    run_row(80, 60);
    expect_equal("long start rows", rows, 1);
    expect_equal("long start valid clocks", valid_clocks, 80 - 38);
    expect_equal("long start ends asleep", pd, 1);

    // a second pulse during a row is ignored
    rows = 0;
    valid_clocks = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (80) @(negedge clk);
    expect_equal("pulse during a row rows", rows, 1);
    expect_equal("pulse during a row valid clocks", valid_clocks, 1);

    // start that is already high at reset release starts nothing
    start = 1'b1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rows = 0;
    rst_n = 1'b1;
    repeat (60) @(negedge clk);
    expect_equal("start high through reset rows", rows, 0);
    start = 1'b0;
    repeat (2) @(negedge clk);

    if (failures == 0) $display("PASS sequencer start handshake");
    $finish;
  end

endmodule
