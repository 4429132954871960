// Binary search and chopped one-step tracking of the ENKIB gate code, with device rotation and the lock flag.
module enkib_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,     // 1 when VG lies above the crossing, inverted while chop is 1
  output logic [8:0] code,
  output logic       lock,
  output logic       enable,  // outputs on once both trackers have reversed after the search, until the next reset
  output logic       chop,    // 1 swaps the comparator's inputs
  output logic [4:0] rotate   // one-hot, the unit device in A's place
);

  localparam logic [8:0] TOP = 9'd511;
  localparam logic [2:0] OUTWARD_LIMIT = 3'd4;
  // The outputs' gate filter is charged from VG once enable rises, which pulls VG away by several LSB. Lock waits this
  // many decisions after that, and again after leaving an end, so that without mismatch the outputs are in their band.
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CHOP AND ROTATION
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      chop   <= 1'b0;
      rotate <= 5'b00001;
    end else begin
      chop <= !chop;
      if (chop) rotate <= {rotate[3:0], rotate[4]};
    end

  // STATE
  logic       started;
  logic       searching;
  logic       settling;     // first cycle of a two-cycle trial
  logic [3:0] trial_bit;
  logic [8:0] track [2];    // one code a chop phase
  logic [1:0] moved;        // a step has been taken since the search or an outward decision
  logic [1:0] last_down;
  logic [1:0] reversed;     // a reversal since the search or an end
  logic [2:0] outward;
  logic       counting;     // the wait runs once both trackers have reversed
  logic [4:0] settle;       // decisions left before lock may rise

  logic       above;
  logic [8:0] present;
  logic [8:0] decided;
  logic       at_end;
  logic       reversal;
  logic       both_reversed;

  // The latch decides on the falling edge and the decision is taken on the next rising edge, so chop still holds the
  // phase in which that decision was made.
  assign above   = cmp ^ chop;
  assign present = track[chop];
  assign code    = present;

  // The trial bit is cleared when VG lies above the crossing.
  always_comb begin
    decided = present;
    if (above) decided[trial_bit] = 1'b0;
  end

  assign at_end        = (present == 9'd0 && above) || (present == TOP && !above);
  assign reversal      = moved[chop] && last_down[chop] != above;
  assign both_reversed = (reversed[chop] || reversal) && reversed[!chop];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      // The top code keeps the comparator's bias charged through reset.
      track[0]  <= TOP;
      track[1]  <= TOP;
      lock      <= 1'b0;
      enable    <= 1'b0;
      started   <= 1'b0;
      searching <= 1'b1;
      settling  <= 1'b0;
      trial_bit <= 4'd8;
      moved     <= 2'b00;
      last_down <= 2'b00;
      reversed  <= 2'b00;
      outward   <= 3'd0;
      counting  <= 1'b0;
      settle    <= SETTLE_CYCLES;
    end else if (!started) begin
      started   <= 1'b1;
      track[0]  <= 9'h100;
      track[1]  <= 9'h100;
      trial_bit <= 4'd8;
      settling  <= 1'b1;
    end else if (searching) begin
      if (settling) begin
        settling <= 1'b0;
      end else if (trial_bit == 4'd0) begin
        track[0]  <= decided;
        track[1]  <= decided;
        searching <= 1'b0;
      end else begin
        track[0]                   <= decided;
        track[1]                   <= decided;
        track[0][trial_bit - 4'd1] <= 1'b1;
        track[1][trial_bit - 4'd1] <= 1'b1;
        trial_bit                  <= trial_bit - 4'd1;
        // Bits 8, 7 and 6 step too far to settle in one period.
        settling                   <= (trial_bit - 4'd1) >= 4'd6;
      end
    end else begin
      if (counting && settle != 5'd0) settle <= settle - 5'd1;
      if (at_end) begin
        moved[chop] <= 1'b0;
        if (outward == OUTWARD_LIMIT - 3'd1) begin
          lock     <= 1'b0;
          counting <= 1'b0;
          settle   <= SETTLE_CYCLES;
          reversed <= 2'b00;
        end else begin
          outward <= outward + 3'd1;
        end
      end else begin
        outward         <= 3'd0;
        moved[chop]     <= 1'b1;
        last_down[chop] <= above;
        if (reversal) reversed[chop] <= 1'b1;
        // A search that found no crossing sees no reversal, so the outputs stay off.
        if (both_reversed) begin
          enable   <= 1'b1;
          counting <= 1'b1;
        end
        if (reversal && counting && settle == 5'd0) lock <= 1'b1;
        track[chop] <= above ? present - 9'd1 : present + 9'd1;
      end
    end

endmodule
