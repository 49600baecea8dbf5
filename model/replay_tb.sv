// Plays a recorded readout's phase edges and column waveform into the column model.
`timescale 1ns / 1ps

// The model reads column_model.params from the folder that vvp runs in. Icarus 13 cannot bind a
// parameter of this module to the model's string parameter, only a literal.
module replay_tb;

  logic pd = 1'b1, park = 1'b1, az_early = 1'b1, az = 1'b1, amp = 1'b0;
  real  col = 0.0, vref = 0.80, vcm = 0.30;
  real  x, out;

  column_model #(.NOISE(1'b0)) dut (
      .pd(pd), .park(park), .az_early(az_early), .az(az), .amp(amp),
      .col(col), .vref(vref), .vcm(vcm), .x(x), .out(out)
  );

  string stimulus_name = "stimulus.txt";
  string trace_name = "trace.txt";
  int    stimulus, trace, count, rows;
  int    pd_bit, park_bit, az_early_bit, az_bit, amp_bit;
  real   time_ns, col_v, vref_v, vcm_v;
  string line, extra;

  // TRACE
  // Written half a step after the model's own updates, so that the two never race.
  initial begin
    #0.5;
    forever begin
      if (trace != 0) $fwrite(trace, "%.3f %.9f %.9f\n", $realtime, x, out);
      #1;
    end
  end

  // STIMULUS
  // Lines of time_ns pd park az_early az amp col_v vref_v vcm_v, in increasing time.
  initial begin
    void'($value$plusargs("stimulus=%s", stimulus_name));
    void'($value$plusargs("trace=%s", trace_name));
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "replay_tb: cannot open stimulus %s", stimulus_name);
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "replay_tb: cannot write trace %s", trace_name);
    $fwrite(trace, "# time_ns x_v out_v\n");

    rows = 0;
    while ($fgets(line, stimulus)) begin
      count = $sscanf(line, "%f %d %d %d %d %d %f %f %f %s", time_ns, pd_bit, park_bit, az_early_bit, az_bit,
                      amp_bit, col_v, vref_v, vcm_v, extra);
      if (count <= 0 || line.substr(0, 0) == "#") continue;
      if (count != 9) $fatal(1, "replay_tb: %s: unparsed line: %s", stimulus_name, line);
      if (time_ns < $realtime - 0.0005) $fatal(1, "replay_tb: %s: time goes back at %s", stimulus_name, line);
      if (time_ns > $realtime) #(time_ns - $realtime);
      pd = pd_bit[0];
      park = park_bit[0];
      az_early = az_early_bit[0];
      az = az_bit[0];
      amp = amp_bit[0];
      col = col_v;
      vref = vref_v;
      vcm = vcm_v;
      rows++;
    end
    $fclose(stimulus);
    if (rows < 2) $fatal(1, "replay_tb: %s: fewer than two stimulus lines", stimulus_name);
    #1;
    $fclose(trace);
    trace = 0;
    $display("replay_tb: %0d stimulus lines played", rows);
    $finish;
  end

endmodule
