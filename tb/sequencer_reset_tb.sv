// Power-up of the sequencer in reset: every output must be known once the reset has taken hold.
`timescale 1ns / 1ps
module sequencer_reset_tb;

  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd, park, rst, sel, az_early, az, amp, valid;
  logic [7:0] outputs;
  logic [7:0] unknown = '0;

  sequencer dut (.*);

  assign outputs = {valid, amp, az, az_early, sel, rst, park, pd};

  always #25 clk = !clk;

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

  // An output is counted once, however many samples find it unknown.
  task automatic sample(string when);
    for (int index = 0; index < 8; index++)
      if ($isunknown(outputs[index])) begin
        if (!unknown[index]) $display("UNKNOWN %s is %b %s", name_of(index), outputs[index], when);
        unknown[index] = 1'b1;
      end
  endtask

  // rst_n is low from time 0, so Icarus gives the flops no falling edge and the clock must reset them.
  initial begin
    repeat (RESET_CLOCKS) @(negedge clk);
    sample("at the end of reset");
    rst_n = 1'b1;
    #1 sample("after the release of rst_n");
    repeat (RUN_CLOCKS) begin
      @(negedge clk);
      sample("with start low after reset");
    end
    $display("unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
