// Self-checking testbench of the sequencer driving the column model.
`timescale 1ns / 1ps
module sequencer_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real VREF = 0.80;
  localparam real VCM = 0.30;
  localparam real COLUMN_PARKED = 0.0;
  localparam real COLUMN_TAU_NS = 10.0;
  localparam real OUT_TOLERANCE = 0.5e-3;
  localparam real PARK_TOLERANCE = 0.5e-3;
  localparam real TIME_LIMIT_NS = 100_000.0;
  localparam string PARAMETER_FILE = "column_model.params";

  // output order: pd park rst sel az_early az amp valid
  localparam logic [7:0] SLEEP = 8'b0011_0011;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd, park, rst, sel, az_early, az, amp, valid;
  logic [7:0] outputs;
  real col = COLUMN_PARKED;
  real vref = VREF;
  real vcm = VCM;
  real x, out;

  int failures = 0;
  int rows = 0;
  int valid_clocks = 0;

  sequencer dut (.*);
  // The model reads its default file in the working folder, because Icarus cannot pass a string
  // parameter on to an instance.
  column_model #(.NOISE(1'b0)) model (.*);

  assign outputs = {valid, amp, az, az_early, sel, rst, park, pd};

  always #(CLOCK_NS / 2) clk = !clk;

  function automatic string name_of(int index);
    case (index)
      0: return "pd";
      1: return "park";
      2: return "rst";
      3: return "sel";
      4: return "az_early";
      5: return "az";
      6: return "amp";
      default: return "valid";
    endcase
  endfunction

  task automatic fail(string message);
    $display("FAIL %0.3f ns: %s", $realtime, message);
    failures++;
  endtask

  // MODEL PARAMETERS
  // The expected output uses the gain and offset from the same file that the model reads.
  real gain, offset_mv;

  function automatic bit read_parameters(string path);
    int fd;
    string line, key;
    real value;
    bit have_gain = 0, have_offset = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open the parameter file %s", path);
      return 0;
    end
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if ($sscanf(line, "%s %f", key, value) != 2) continue;
      if (key == "gain") begin
        gain = value;
        have_gain = 1;
      end
      if (key == "offset_mv") begin
        offset_mv = value;
        have_offset = 1;
      end
    end
    $fclose(fd);
    if (!have_gain || !have_offset) $display("ERROR %s lacks gain or offset_mv", path);
    return have_gain && have_offset;
  endfunction

  // PIXEL AND COLUMN
  real v_sig = 1.50;
  real v_rst = 1.60;
  bit pixel_reset = 0;

  always @(posedge rst) pixel_reset = 1;
  always @(posedge pd) pixel_reset = 0;

  always #1 begin
    if (pd !== 1'b0) col = COLUMN_PARKED;
    else if (pixel_reset) col = v_rst + (col - v_rst) * $exp(-1.0 / COLUMN_TAU_NS);
    else if (sel === 1'b1) col = v_sig;
  end

  // START AND ROW HISTORY
  realtime start_rise = -1.0, start_fall = -1.0;
  bit row_active = 0;
  realtime row_start = 0.0;
  realtime reset_time = -1.0;
  realtime reset_done = -1.0;
  realtime row_end = 0.0;
  bit powered = 0;
  bit [7:0] seen_rise, seen_fall;

  always @(posedge start) start_rise = $realtime;
  always @(negedge start) start_fall = $realtime;

  // A change of start or rst_n passes two synchroniser flops and an output register, so it
  // reaches the outputs on the third rising clock edge after it.
  function automatic realtime third_clock_after(realtime when);
    realtime first = CLOCK_NS / 2 + CLOCK_NS * $floor((when - CLOCK_NS / 2) / CLOCK_NS + 1.0);
    return first + 2 * CLOCK_NS;
  endfunction

  // PHASE TABLE
  // Edge times in ns from the fall of pd. valid_end is the fall of valid.
  function automatic realtime wanted_edge(int index, logic level, realtime valid_end);
    case (index)
      0: return level ? valid_end + CLOCK_NS : 0.0;
      1: return level ? valid_end + CLOCK_NS : 400.0;
      2: return level ? 950.0 : 1150.0;
      3: return level ? 0.0 : valid_end + CLOCK_NS;
      4: return level ? valid_end + CLOCK_NS : 800.0;
      5: return level ? valid_end + CLOCK_NS : 850.0;
      6: return level ? 900.0 : valid_end + CLOCK_NS;
      default: return level ? 1900.0 : valid_end;
    endcase
  endfunction

  // valid stays for one clock, and after that for as long as start is high
  function automatic realtime release_time();
    realtime held = start_fall < start_rise ? 1.0e12 : third_clock_after(start_fall) - row_start;
    return held > 1950.0 ? held : 1950.0;
  endfunction

  // ROW MONITOR
  always @(negedge pd) if (rst_n) begin
    row_active = 1;
    row_start = $realtime;
    seen_rise = '0;
    seen_fall = '0;
    rows++;
    if (start_rise < row_end)
      fail("pd fell with no rise of start since the last row or reset");
    else if ($realtime != third_clock_after(start_rise))
      fail($sformatf("pd fell %0.1f ns after start rose, want %0.1f ns", $realtime - start_rise,
                     third_clock_after(start_rise) - start_rise));
  end

  always @(posedge pd) if (row_active && rst_n) begin
    #1;
    finish_row(1.0e12);
  end

  // every edge that the phase table holds before the cut must have been seen
  task automatic finish_row(realtime cut);
    realtime valid_end = release_time();
    for (int index = 0; index < 8; index++) begin
      if (wanted_edge(index, 1'b1, valid_end) < cut && !seen_rise[index])
        fail($sformatf("%s never rose in the row from %0.1f ns", name_of(index), row_start));
      if (wanted_edge(index, 1'b0, valid_end) < cut && !seen_fall[index])
        fail($sformatf("%s never fell in the row from %0.1f ns", name_of(index), row_start));
    end
    row_active = 0;
    row_end = $realtime;
  endtask

  // EDGE CHECKS
  // Each edge is judged 1 ps after it, once the row monitor has seen the same time step.
  task automatic check_edge(int index, logic level, realtime when);
    realtime want, got;
    if (level !== 1'b0 && level !== 1'b1) begin
      fail($sformatf("%s went to %b", name_of(index), level));
      return;
    end
    if (!rst_n || (reset_time >= 0.0 && when <= reset_done)) begin
      if (level !== SLEEP[index] || when > reset_done)
        fail($sformatf("%s changed to %b %0.1f ns after rst_n fell", name_of(index), level,
                       when - reset_time));
      return;
    end
    if (!row_active) begin
      fail($sformatf("%s changed to %b outside a row", name_of(index), level));
      return;
    end
    want = wanted_edge(index, level, release_time());
    got = when - row_start;
    if (got != want)
      fail($sformatf("%s %s %0.1f ns after pd fell, want %0.1f ns", name_of(index),
                     level ? "rose" : "fell", got, want));
    if (level) seen_rise[index] = 1;
    else seen_fall[index] = 1;
  endtask

  for (genvar index = 0; index < 8; index++) begin : watch
    realtime when;
    logic level;
    always @(outputs[index]) if (powered) begin
      when = $realtime;
      level = outputs[index];
      #0.001;
      check_edge(index, level, when);
    end
  end

  // ASYNCHRONOUS RESET
  // rst and valid fall at once. The other outputs pass the reset synchroniser and must be asleep
  // from the third clock edge on, without taking any edge of the row on the way.
  always @(negedge rst_n) if (powered) begin
    reset_time = $realtime;
    reset_done = third_clock_after(reset_time);
    if (row_active) finish_row($realtime - row_start);
    row_end = $realtime;
    #0.001;
    if (rst !== 1'b0 || valid !== 1'b0) fail($sformatf("rst %b and valid %b at reset", rst, valid));
    #(reset_done - $realtime);
    #0.001;
    if (outputs !== SLEEP)
      fail($sformatf("outputs %b %0.1f ns after rst_n fell, want %b", outputs, $realtime - reset_time, SLEEP));
  end

  // OUTPUT AT VALID
  real want_out;

  always @(posedge valid) if (rst_n) begin
    want_out = VREF + gain * (v_sig - v_rst) + offset_mv * 1e-3;
    if (!(out - want_out <= OUT_TOLERANCE && want_out - out <= OUT_TOLERANCE))
      fail($sformatf("out %0.5f V at valid, want %0.5f V for a %0.0f mV step", out, want_out,
                     (v_rst - v_sig) * 1e3));
  end

  task automatic expect_parked(string when);
    if (!(x - VCM <= PARK_TOLERANCE && VCM - x <= PARK_TOLERANCE))
      fail($sformatf("x %0.5f V %s, want vcm %0.5f V", x, when, VCM));
    if (!(out - VCM <= PARK_TOLERANCE && VCM - out <= PARK_TOLERANCE))
      fail($sformatf("out %0.5f V %s, want vcm %0.5f V", out, when, VCM));
  endtask

  // sleep parks x and out, so every row begins from vcm
  always @(posedge start) if (rst_n && pd === 1'b1) expect_parked("before a row");

  always @(posedge clk) if (valid === 1'b1) valid_clocks++;

  // SCENARIOS
  task automatic expect_count(string what, int got, int want);
    if (got != want) fail($sformatf("%s: %0d, want %0d", what, got, want));
  endtask

  task automatic expect_rows(string what, int want_rows, int want_valid_clocks);
    expect_count({what, ", rows"}, rows, want_rows);
    expect_count({what, ", valid clocks"}, valid_clocks, want_valid_clocks);
  endtask

  task automatic set_step(real step);
    v_rst = v_sig + step;
  endtask

  task automatic pulse_start(int clocks);
    @(negedge clk) start = 1'b1;
    repeat (clocks) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic begin_case();
    rows = 0;
    valid_clocks = 0;
  endtask

  task automatic wait_clocks(int clocks);
    repeat (clocks) @(negedge clk);
  endtask

  // one short start and a whole row
  task automatic read_row(string what, real step);
    begin_case();
    set_step(step);
    pulse_start(1);
    wait_clocks(60);
    expect_rows(what, 1, 1);
  endtask

  // rst_n falls off the clock grid, delay ns after the wanted edge of the row
  task automatic reset_after(realtime delay, int clocks);
    #(delay) rst_n = 1'b0;
    #(CLOCK_NS * clocks);
    expect_parked("after reset");
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    if (!read_parameters(PARAMETER_FILE)) $fatal(1, "no model parameters");

    // power-up in reset
    wait_clocks(4);
    if (outputs !== SLEEP) fail($sformatf("outputs %b in reset, want %b", outputs, SLEEP));
    rst_n = 1'b1;
    powered = 1;
    wait_clocks(4);

    // short start: one row, valid for one clock
    read_row("short start", 0.25);

    // start held past valid: the hold lasts while start is high, and no second row follows
    begin_case();
    set_step(0.05);
    pulse_start(70);
    wait_clocks(60);
    expect_rows("long start", 1, 70 - 38);

    // start falling before valid: the row completes with valid for one clock
    begin_case();
    set_step(0.0);
    pulse_start(12);
    wait_clocks(60);
    expect_rows("early fall of start", 1, 1);

    // pulses that rise during the row, in wake and in amplify, are ignored
    begin_case();
    set_step(0.15);
    pulse_start(1);
    wait_clocks(5);
    pulse_start(1);
    wait_clocks(20);
    pulse_start(3);
    wait_clocks(60);
    expect_rows("pulses during a row", 1, 1);

    // reset during the pixel reset pulse, then a row that must read right
    begin_case();
    set_step(0.2);
    pulse_start(1);
    @(posedge rst);
    reset_after(73.0, 4);
    wait_clocks(10);
    expect_rows("reset in the pixel reset pulse", 1, 0);

    read_row("row after a reset", 0.1);

    // reset in the hold while start is high, which must start no row after reset either
    begin_case();
    set_step(0.25);
    @(negedge clk) start = 1'b1;
    @(posedge valid);
    wait_clocks(5);
    reset_after(17.0, 6);
    wait_clocks(10);
    start = 1'b0;
    wait_clocks(10);
    expect_rows("reset in the hold", 1, 4);

    read_row("row after a reset in the hold", 0.05);

    // reset 10 ns before az_early falls, so the synchroniser window holds two edges of the row
    begin_case();
    set_step(0.2);
    pulse_start(1);
    @(negedge pd);
    reset_after(790.0, 4);
    wait_clocks(10);
    expect_rows("reset before the sample", 1, 0);

    read_row("row after a reset before the sample", 0.15);

    if (row_active) fail("a row is still running at the end");
    $display("failures = %0d", failures);
    $finish;
  end

  // A row that never comes would stall the scenarios, which counts as a failure.
  initial begin
    #(TIME_LIMIT_NS);
    fail("time limit reached before the scenarios ended");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
