// Real-number model of the lemcds column: CDS output from the phase signals and the column voltage.
`timescale 1ns / 1ps

module column_model #(
    parameter string PARAMS = "column_model.params",  // written by the model bench
    parameter bit    NOISE  = 1'b1,                   // +noise=0 or +noise=1 overrides
    parameter int    SEED   = 20260101                // +seed=N overrides
) (
    input  logic pd, park, az_early, az, amp,   // phase signals, as the sequencer drives them
    input  real  col,                           // column voltage, V
    input  real  vref, vcm,                     // references, V
    output real  x, out                         // summing node and CDS output, V
);

  // TIME STEP
  // Every continuous part (settling, slew, droop) advances on this one step.
  localparam realtime STEP = 1ns;
  localparam real STEP_NS = 1.0;

  // PARAMETERS FROM THE MODEL BENCH
  localparam int COUNT = 8;
  real value [COUNT];

  function automatic string name_of(int index);
    case (index)
      0: return "gain";
      1: return "offset_mv";
      2: return "ota_offset_mv";
      3: return "slew_v_per_us";
      4: return "tau_ns";
      5: return "wake_ns";
      6: return "droop_uv_per_us";
      default: return "noise_uv";
    endcase
  endfunction

  real gain;              // Cin / Cf
  real offset;            // V at out, after CDS
  real ota_offset;        // V at x in autozero
  real slew_per_step;     // V
  real settle_share;      // share of the error removed in one step
  real wake;              // ns from the fall of pd
  real droop;             // V/ns while amp is high
  real noise_sigma;       // V at the column

  task automatic read_params();
    int    file, count, index;
    bit    seen [COUNT];
    string line, name, extra;
    real   number;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "column_model: cannot open parameter file %s", PARAMS);
    for (int i = 0; i < COUNT; i++) seen[i] = 1'b0;
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %f %s", name, number, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || number != number)
        $fatal(1, "column_model: %s: unparsed line: %s", PARAMS, line);
      index = -1;
      for (int i = 0; i < COUNT; i++) if (name_of(i) == name) index = i;
      if (index < 0) $fatal(1, "column_model: %s: unknown parameter %s", PARAMS, name);
      if (seen[index]) $fatal(1, "column_model: %s: %s given twice", PARAMS, name);
      seen[index] = 1'b1;
      value[index] = number;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "column_model: %s: missing parameter %s", PARAMS, name_of(i));

    gain = value[0];
    offset = value[1] * 1e-3;
    ota_offset = value[2] * 1e-3;
    slew_per_step = value[3] * 1e-3 * STEP_NS;
    settle_share = 1.0 - $exp(-STEP_NS / value[4]);
    wake = value[5];
    droop = value[6] * 1e-9;
    noise_sigma = value[7] * 1e-6;
    if (gain <= 0.0 || value[3] <= 0.0 || value[4] <= 0.0 || wake < 0.0 || noise_sigma < 0.0)
      $fatal(1, "column_model: %s: gain, slew and tau must be positive, wake and noise not negative", PARAMS);
  endtask

  // SETTLING
  // A first-order step towards the goal, its size limited by the slew rate.
  function automatic real toward(real level, real goal);
    real move;
    move = (goal - level) * settle_share;
    if (move > slew_per_step) move = slew_per_step;
    if (move < -slew_per_step) move = -slew_per_step;
    return level + move;
  endfunction

  // ROW STATE
  realtime t_release;     // fall of pd
  realtime t_amp;         // rise of amp
  real     v_sig;         // column sampled at the fall of az_early
  real     draw;          // column noise of this sample, V
  bit      noise_on;
  int      seed;
  int      plusarg;

  initial begin
    read_params();
    noise_on = NOISE;
    if ($value$plusargs("noise=%d", plusarg)) noise_on = (plusarg != 0);
    seed = SEED;
    if ($value$plusargs("seed=%d", plusarg)) seed = plusarg;
    t_release = 0;
    t_amp = 0;
    v_sig = 0.0;
    draw = 0.0;
    x = vcm;
    out = vcm;
  end

  // EDGES
  always @(negedge pd) t_release = $realtime;

  always @(posedge pd) begin
    x = vcm;
    out = vcm;
  end

  // Sampling draws the noise in nanovolts, because $dist_normal returns an integer.
  always @(negedge az_early) if (pd === 1'b0) begin
    v_sig = col;
    draw = noise_on ? $dist_normal(seed, 0, $rtoi(noise_sigma * 1e9)) * 1e-9 : 0.0;
  end

  always @(posedge amp) if (pd === 1'b0) t_amp = $realtime;

  // CONTINUOUS PARTS
  always #(STEP) begin
    if (pd !== 1'b0 || $realtime - t_release < wake) begin
      x = vcm;
      out = vcm;
    end else begin
      if (park === 1'b1) x = vcm;
      else if (az_early === 1'b1 || amp === 1'b1) x = toward(x, vcm + ota_offset);

      if (az_early === 1'b1) out = x;
      else if (amp === 1'b1)
        out = toward(out, vref + gain * (v_sig + draw - col) + offset + droop * ($realtime - t_amp));
    end
  end

endmodule
