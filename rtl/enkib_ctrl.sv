// Binary search and one-step tracking of the ENKIB gate code, with the lock flag.
module enkib_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,   // 1 when VG lies above the crossing
  output logic [8:0] code,
  output logic       lock,
  output logic       enable  // outputs on from the first reversal after the search until the next reset
);

  localparam logic [8:0] TOP = 9'd511;
  localparam logic [2:0] OUTWARD_LIMIT = 3'd4;
  // The outputs' gate filter is charged from VG once enable rises, which pulls VG away by several LSB. Lock waits this
  // many decisions after that, and again after leaving an end, so that it means the outputs are valid.
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE
  logic       started;
  logic       searching;
  logic       settling;     // first cycle of a two-cycle trial
  logic [3:0] trial_bit;
  logic       moved;        // a tracking step has been taken since the search or an end
  logic       last_down;
  logic [2:0] outward;
  logic       counting;     // the wait runs from the first reversal after the search or an end
  logic [4:0] settle;       // decisions left before lock may rise

  logic [8:0] decided;
  logic       at_end;
  logic       reversal;

  // The trial bit is cleared when VG lies above the crossing.
  always_comb begin
    decided = code;
    if (cmp) decided[trial_bit] = 1'b0;
  end

  assign at_end = (code == 9'd0 && cmp) || (code == TOP && !cmp);
  assign reversal = moved && last_down != cmp;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      // The top code keeps the comparator's bias charged through reset.
      code      <= TOP;
      lock      <= 1'b0;
      enable    <= 1'b0;
      started   <= 1'b0;
      searching <= 1'b1;
      settling  <= 1'b0;
      trial_bit <= 4'd8;
      moved     <= 1'b0;
      last_down <= 1'b0;
      outward   <= 3'd0;
      counting  <= 1'b0;
      settle    <= SETTLE_CYCLES;
    end else if (!started) begin
      started   <= 1'b1;
      code      <= 9'h100;
      trial_bit <= 4'd8;
      settling  <= 1'b1;
    end else if (searching) begin
      if (settling) begin
        settling <= 1'b0;
      end else if (trial_bit == 4'd0) begin
        code      <= decided;
        searching <= 1'b0;
      end else begin
        code                   <= decided;
        code[trial_bit - 4'd1] <= 1'b1;
        trial_bit              <= trial_bit - 4'd1;
        // Bits 8, 7 and 6 step too far to settle in one period.
        settling               <= (trial_bit - 4'd1) >= 4'd6;
      end
    end else begin
      if (counting && settle != 5'd0) settle <= settle - 5'd1;
      if (at_end) begin
        moved <= 1'b0;
        if (outward == OUTWARD_LIMIT - 3'd1) begin
          lock     <= 1'b0;
          counting <= 1'b0;
          settle   <= SETTLE_CYCLES;
        end else begin
          outward <= outward + 3'd1;
        end
      end else begin
        outward   <= 3'd0;
        moved     <= 1'b1;
        last_down <= cmp;
        // A search that found no crossing sees no reversal, so the outputs stay off.
        if (reversal) begin
          enable   <= 1'b1;
          counting <= 1'b1;
          if (counting && settle == 5'd0) lock <= 1'b1;
        end
        code <= cmp ? code - 9'd1 : code + 9'd1;
      end
    end

endmodule
