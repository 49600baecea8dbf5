// Row sequencer of the lemcds column: wake, reset, sample, amplify, hold and sleep.
module sequencer #(
    parameter int WAKE_TICK   = 8,   // park opens 0.4 us after pd release
    parameter int SAMPLE_TICK = 16,  // az_early falls 0.8 us after pd release
    parameter int AMP_TICK    = 18,  // amp closes 0.9 us after pd release
    parameter int RST_TICKS   = 4,   // pixel reset pulse of 200 ns
    parameter int VALID_TICK  = 38   // valid 1.9 us after pd release
) (
    input  logic clk,       // 20 MHz
    input  logic rst_n,
    input  logic start,     // a rising edge begins one row; held high, it extends the hold
    output logic pd,
    output logic park,
    output logic rst,
    output logic sel,
    output logic az_early,
    output logic az,
    output logic amp,
    output logic valid
);

  typedef enum logic [1:0] {
    SLEEP,
    ROW,
    HOLD,
    RELEASE
  } state_t;

  state_t state, next_state;
  logic [5:0] tick;
  logic [1:0] start_sync;  // start may come from another clock
  logic start_level;
  logic start_seen;        // start was low since the last row, so a high level is a new edge
  logic begin_row;

  assign start_level = start_sync[1];
  assign begin_row   = state == SLEEP && start_level && start_seen;

  // START SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_sync <= '1;  // reads as high, so a row after reset needs start low first
    else start_sync <= {start_sync[0], start};
  end

  // NEXT STATE
  // A start pulse that rises during a row is ignored; start high when valid rises holds the row.
  always_comb begin
    next_state = state;
    case (state)
      SLEEP:   if (begin_row) next_state = ROW;
      ROW:     if (tick == 6'(VALID_TICK - 1)) next_state = HOLD;
      HOLD:    if (!start_level) next_state = RELEASE;
      default: next_state = SLEEP;
    endcase
  end

  // RESET ORDER
  // rst and valid fall as soon as rst_n is asserted, and no row can begin. The state and the other
  // outputs are reset through a synchroniser two to three clocks later, so the pixel reset is off
  // before sel falls and pd parks the column, whatever the delays of the buffers and level
  // shifters. A park that pulls the column down under a selected pixel still in reset couples
  // its photodiode into the next frame.
  logic [1:0] reset_sync;
  logic reset_seen;

  assign reset_seen = reset_sync[1];

  // Set at once by rst_n, so the row stops on the next edge instead of running on until the
  // synchroniser resets it.
  logic reset_pending;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pending <= 1'b1;
    else reset_pending <= reset_sync[0] || reset_sync[1];
  end

  // verilator lint_off SYNCASYNCNET
  always_ff @(posedge clk) reset_sync <= {reset_sync[0], !rst_n};
  // verilator lint_on SYNCASYNCNET

  // STATE AND TICK COUNTER
  always_ff @(posedge clk) begin
    if (reset_seen) begin
      state <= SLEEP;
      tick  <= '0;
    end else if (!reset_pending) begin
      state <= next_state;
      tick  <= state == ROW ? tick + 6'd1 : '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_seen <= 1'b0;
    else if (begin_row) start_seen <= 1'b0;
    else if (!start_level && state != ROW) start_seen <= 1'b1;
  end

  // OUTPUT REGISTERS
  // Outputs are registered from the next state, so they change on the same edge as the state.
  // RELEASE keeps amp closed for one clock after valid falls, so out holds while the next stage
  // lets go of it; only then do S_az and S_park pull out and x to vcm.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst   <= 1'b0;
      valid <= 1'b0;
    end else begin
      rst   <= next_state == ROW && state == ROW && tick >= 6'(AMP_TICK) && tick < 6'(AMP_TICK + RST_TICKS);
      valid <= next_state == HOLD;
    end
  end

  always_ff @(posedge clk) begin
    if (reset_seen) begin
      pd       <= 1'b1;
      park     <= 1'b1;
      sel      <= 1'b0;
      az_early <= 1'b1;
      az       <= 1'b1;
      amp      <= 1'b0;
    end else if (!reset_pending) begin
      case (next_state)
        SLEEP: begin
          // az_early and az stay closed in sleep, so out and x are parked at vcm
          pd       <= 1'b1;
          park     <= 1'b1;
          sel      <= 1'b0;
          az_early <= 1'b1;
          az       <= 1'b1;
          amp      <= 1'b0;
        end
        ROW: begin
          pd       <= 1'b0;
          park     <= state != ROW || tick < 6'(WAKE_TICK - 1);
          sel      <= 1'b1;
          az_early <= state != ROW || tick < 6'(SAMPLE_TICK - 1);
          az       <= state != ROW || tick < 6'(SAMPLE_TICK);
          amp      <= state == ROW && tick >= 6'(AMP_TICK - 1);
        end
        default: begin
          pd       <= 1'b0;
          park     <= 1'b0;
          sel      <= 1'b1;
          az_early <= 1'b0;
          az       <= 1'b0;
          amp      <= 1'b1;
        end
      endcase
    end
  end

endmodule
