// Reference model of the ENKIB controller, written from its described behaviour and not from the RTL.
module enkib_ctrl_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [8:0] code,
  output logic       lock,
  output logic       enable,
  output logic       chop,
  output logic [4:0] rotate
);

  localparam integer TOP = 511;
  localparam integer RESET_CODE = 511;
  localparam integer SYNC_EDGES = 2;     // rising edges before the release reaches the state
  localparam integer FIRST_BIT = 8;
  localparam integer DEVICES = 5;
  localparam integer OUTWARD_DROP = 4;   // outward decisions in a row at an end that drop lock
  localparam integer SETTLE = 16;        // decisions after the outputs turn on, or after leaving an end, before lock

  typedef enum {HELD, SEARCH, TRACK} phase_type;

  phase_type phase;
  integer    value [0:1];     // tracked code of each chop phase
  integer    last_step [0:1]; // -1 down, +1 up, 0 none since the search or an outward decision
  logic      turned [0:1];    // reversed since the search or an end
  integer    released_edges;
  integer    trial;
  integer    dwell;
  integer    outward_run;
  integer    step;
  integer    settle_left;     // decisions left of the wait, counted once waiting is set
  integer    device;
  integer    phase_now;       // chop phase of the cycle that ends at this edge
  integer    search_value;
  logic      waiting;
  logic      locked;
  logic      enabled;
  logic      settled;
  logic      high;            // VG above the crossing, with the chop undone

  // The trials of bits 8, 7 and 6 wait one extra cycle for the DAC to settle.
  function automatic integer dwell_of(input integer bit_index);
    return bit_index >= 6 ? 2 : 1;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          = HELD;
      value[0]       = RESET_CODE;
      value[1]       = RESET_CODE;
      released_edges = 0;
      locked         = 1'b0;
      enabled        = 1'b0;
      waiting        = 1'b0;
      settle_left    = SETTLE;
      phase_now      = 0;
      device         = 0;
    end else if (phase == HELD && released_edges < SYNC_EDGES) begin
      released_edges = released_edges + 1;
    end else begin
      high = cmp ^ (phase_now == 1);

      case (phase)

        // RESET RELEASE
        HELD: begin
          phase        = SEARCH;
          trial        = FIRST_BIT;
          search_value = 2 ** FIRST_BIT;
          dwell        = 0;
          value[0]     = search_value;
          value[1]     = search_value;
        end

        // BINARY SEARCH
        SEARCH: begin
          dwell = dwell + 1;
          if (dwell == dwell_of(trial)) begin
            if (high) search_value = search_value - 2 ** trial;
            if (trial == 0) begin
              phase        = TRACK;
              last_step    = '{0, 0};
              turned       = '{1'b0, 1'b0};
              outward_run  = 0;
            end else begin
              trial        = trial - 1;
              search_value = search_value + 2 ** trial;
              dwell        = 0;
            end
          end
          value[0] = search_value;
          value[1] = search_value;
        end

        // TRACKING
        // Each decision moves only the code of its own chop phase. Both codes must reverse before the outputs turn
        // on, and a drop of lock at an end restarts that.
        TRACK: begin
          step = high ? -1 : 1;
          settled = waiting && settle_left == 0;
          if (waiting && settle_left > 0) settle_left = settle_left - 1;
          if (value[phase_now] + step < 0 || value[phase_now] + step > TOP) begin
            outward_run          = outward_run + 1;
            last_step[phase_now] = 0;
            if (outward_run >= OUTWARD_DROP) begin
              locked      = 1'b0;
              waiting     = 1'b0;
              settle_left = SETTLE;
              turned      = '{1'b0, 1'b0};
            end
          end else begin
            outward_run = 0;
            if (last_step[phase_now] != 0 && step != last_step[phase_now]) begin
              turned[phase_now] = 1'b1;
              if (settled) locked = 1'b1;
            end
            if (turned[0] && turned[1]) begin
              enabled = 1'b1;
              waiting = 1'b1;
            end
            value[phase_now]     = value[phase_now] + step;
            last_step[phase_now] = step;
          end
        end

      endcase

      // The chop toggles on every edge from the release, and the device advances as it returns to 0.
      if (phase_now == 1) device = (device + 1) % DEVICES;
      phase_now = 1 - phase_now;
    end

    code   <= value[phase_now][8:0];
    lock   <= locked;
    enable <= enabled;
    chop   <= phase_now[0];
    rotate <= 5'b00001 << device;
  end

endmodule
