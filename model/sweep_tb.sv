// Rows of the column model with the sequencer's timing, for the linearity and noise records.
`timescale 1ns / 1ps

module sweep_tb;

  // ROW TIMING
  // The sequencer's edges in ns from the fall of pd, 0.3 ns off the model's own steps.
  localparam real PARK_NS = 400.3;
  localparam real SAMPLE_NS = 800.3;
  localparam real AZ_NS = 850.3;
  localparam real AMP_NS = 900.3;
  localparam real RESET_NS = 950.3;    // the column starts to rise to its reset level
  localparam real VALID_NS = 1900.3;
  localparam real SLEEP_NS = 2000.3;
  localparam real ROW_NS = 2500.0;
  localparam real COLUMN_TAU_NS = 50.0;
  localparam real V_SIG = 1.2;

  logic pd = 1'b1, park = 1'b1, az_early = 1'b1, az = 1'b1, amp = 1'b0;
  real  col = V_SIG, vref = 0.80, vcm = 0.30;
  real  x, out;

  column_model dut (
      .pd(pd), .park(park), .az_early(az_early), .az(az), .amp(amp),
      .col(col), .vref(vref), .vcm(vcm), .x(x), .out(out)
  );

  string   record_name = "record.txt";
  int      record, rows, linearity;
  real     step_mv, step;
  realtime start;

  // A linearity record steps the column from 0 to 250 mV over its rows, a noise record repeats
  // one step.
  task automatic row(real step);
    start = $realtime;
    col = V_SIG;
    pd = 1'b0;
    #(PARK_NS) park = 1'b0;
    #(SAMPLE_NS - PARK_NS) az_early = 1'b0;
    #(AZ_NS - SAMPLE_NS) az = 1'b0;
    #(AMP_NS - AZ_NS) amp = 1'b1;
    #(RESET_NS - AMP_NS);
    while ($realtime - start < VALID_NS) begin
      col = V_SIG + step * (1.0 - $exp(-($realtime - start - RESET_NS) / COLUMN_TAU_NS));
      #1;
    end
    $fwrite(record, "%.9f %.9f\n", step, out);
    #(SLEEP_NS - ($realtime - start));
    {pd, park, az_early, az, amp} = 5'b11110;
    #(ROW_NS - ($realtime - start));
  endtask

  initial begin
    if (!$value$plusargs("rows=%d", rows)) $fatal(1, "sweep_tb: give +rows=N");
    linearity = $test$plusargs("linearity");
    step_mv = 100.0;
    void'($value$plusargs("step_mv=%f", step_mv));
    void'($value$plusargs("record=%s", record_name));
    if (rows < 2) $fatal(1, "sweep_tb: at least two rows");
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "sweep_tb: cannot write %s", record_name);
    $fwrite(record, "# step_v out_v\n");

    #100.3;
    for (int index = 0; index < rows; index++) begin
      step = linearity ? 0.250 * index / (rows - 1) : step_mv * 1e-3;
      row(step);
    end
    $fclose(record);
    $display("sweep_tb: %0d rows", rows);
    $finish;
  end

endmodule
