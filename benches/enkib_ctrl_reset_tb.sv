// Four-state reset test of the controller, counting unknown outputs after reset.
`timescale 1ns / 1ps
module enkib_ctrl_reset_tb;

  localparam real    PERIOD = 1000.0;
  localparam integer ROUNDS = 2;
  localparam integer RESET_CYCLES = 4;
  localparam integer RUN_CYCLES = 200;
  localparam integer SAMPLES = ROUNDS * (1 + RESET_CYCLES + RUN_CYCLES);
  localparam real    CROSSING = 300.5;

  // Every input starts unknown, and cmp is unknown again whenever reset is asserted.
  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic [8:0] code;
  logic       lock;
  logic       enable;
  logic       chop;
  logic [4:0] rotate;

  enkib_ctrl dut (.clk, .rst_n, .cmp, .code, .lock, .enable, .chop, .rotate);

  always #(PERIOD / 2.0) clk = ~clk;

  integer samples = 0;
  integer unknown = 0;

  task automatic sample;
    samples = samples + 1;
    if ($isunknown(code))   unknown = unknown + 1;
    if ($isunknown(lock))   unknown = unknown + 1;
    if ($isunknown(enable)) unknown = unknown + 1;
    if ($isunknown(chop))   unknown = unknown + 1;
    if ($isunknown(rotate)) unknown = unknown + 1;
    if ($isunknown({code, lock, enable, chop, rotate}) && unknown <= 20)
      $display("unknown output at %0t ns: code %b lock %b enable %b chop %b rotate %b", $time / 1000, code, lock, enable,
               chop, rotate);
  endtask

  initial begin : run
    integer round;

    // The clock runs for three cycles with reset unknown, so the flip-flops hold X before the reset.
    repeat (3) @(negedge clk);

    for (round = 0; round < ROUNDS; round = round + 1) begin

      // RESET ASSERTED BETWEEN EDGES
      #100 rst_n = 1'b0;
      cmp = 1'bx;
      #1 sample();
      repeat (RESET_CYCLES) begin
        @(negedge clk);
        sample();
      end

      // RELEASE, SEARCH AND TRACKING
      // The comparator sees only the code and the chop, so an unknown output gives an unknown decision.
      #250 rst_n = 1'b1;
      repeat (RUN_CYCLES) begin
        @(negedge clk);
        sample();
        cmp = (code > CROSSING) ^ chop;
      end
    end

    // A sample that was not taken counts as unknown.
    if (samples != SAMPLES) unknown = unknown + 5 * (SAMPLES > samples ? SAMPLES - samples : samples - SAMPLES);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
