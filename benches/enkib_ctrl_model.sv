// Reference model of the ENKIB controller, written from its described behaviour and not from the RTL.
module enkib_ctrl_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [8:0] code,
  output logic       lock,
  output logic       enable
);

  localparam integer TOP = 511;
  localparam integer RESET_CODE = 511;
  localparam integer SYNC_EDGES = 2;     // rising edges before the release reaches the state
  localparam integer FIRST_BIT = 8;
  localparam integer OUTWARD_DROP = 4;   // outward decisions in a row at an end that drop lock
  localparam integer SETTLE = 16;        // decisions after the outputs turn on, or after leaving an end, before lock

  typedef enum {HELD, SEARCH, TRACK} phase_type;

  phase_type phase;
  integer    value;
  integer    released_edges;
  integer    trial;
  integer    dwell;
  integer    last_step;     // -1 down, +1 up, 0 none since the search or an end
  integer    outward_run;
  integer    step;
  integer    settle_left;   // decisions left of the wait, counted once waiting is set
  logic      waiting;
  logic      locked;
  logic      enabled;
  logic      settled;

  // The trials of bits 8, 7 and 6 wait one extra cycle for the DAC to settle.
  function automatic integer dwell_of(input integer bit_index);
    return bit_index >= 6 ? 2 : 1;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          = HELD;
      value          = RESET_CODE;
      released_edges = 0;
      locked         = 1'b0;
      enabled        = 1'b0;
      waiting        = 1'b0;
      settle_left    = SETTLE;
    end else begin
      case (phase)

        // RESET RELEASE
        HELD:
          if (released_edges < SYNC_EDGES) begin
            released_edges = released_edges + 1;
          end else begin
            phase = SEARCH;
            trial = FIRST_BIT;
            value = 2 ** FIRST_BIT;
            dwell = 0;
          end

        // BINARY SEARCH
        SEARCH: begin
          dwell = dwell + 1;
          if (dwell == dwell_of(trial)) begin
            if (cmp) value = value - 2 ** trial;
            if (trial == 0) begin
              phase       = TRACK;
              last_step   = 0;
              outward_run = 0;
            end else begin
              trial = trial - 1;
              value = value + 2 ** trial;
              dwell = 0;
            end
          end
        end

        // TRACKING
        // The first reversal turns the outputs on and starts the wait; a drop of lock at an end restarts it.
        TRACK: begin
          step = cmp ? -1 : 1;
          settled = waiting && settle_left == 0;
          if (waiting && settle_left > 0) settle_left = settle_left - 1;
          if (value + step < 0 || value + step > TOP) begin
            outward_run = outward_run + 1;
            last_step   = 0;
            if (outward_run >= OUTWARD_DROP) begin
              locked      = 1'b0;
              waiting     = 1'b0;
              settle_left = SETTLE;
            end
          end else begin
            outward_run = 0;
            if (last_step != 0 && step != last_step) begin
              if (settled) locked = 1'b1;
              enabled = 1'b1;
              waiting = 1'b1;
            end
            value     = value + step;
            last_step = step;
          end
        end

      endcase
    end

    code   <= value[8:0];
    lock   <= locked;
    enable <= enabled;
  end

endmodule
