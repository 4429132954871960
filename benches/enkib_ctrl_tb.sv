// Self-checking testbench of the controller against its reference model and a settling comparator.
`timescale 1ns / 1ps
module enkib_ctrl_tb;

  localparam real    PERIOD = 1000.0;
  localparam real    TAU = 100.0;           // VG time constant, the largest the filter may have
  localparam integer TOP = 511;
  localparam integer SEARCH_CYCLES = 15;    // two synchroniser edges, twelve search cycles, then the result
  localparam integer SETTLE_CYCLES = 16;    // decisions after enable, or after leaving an end, before lock may rise
  localparam integer FIRST_REVERSAL = 2;    // tracking decisions from an exact search result to its first reversal
  localparam integer NEAR = 2;              // LSB from the crossing beyond which lock must be low
  localparam integer NOISE_SEED = 12345;
  localparam integer MESSAGES = 40;

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic [8:0] code, model_code;
  logic       lock, model_lock;
  logic       enable, model_enable;

  enkib_ctrl dut (.clk, .rst_n, .cmp, .code, .lock, .enable);
  enkib_ctrl_model model (.clk, .rst_n, .cmp, .code(model_code), .lock(model_lock), .enable(model_enable));

  always #(PERIOD / 2.0) clk = ~clk;

  // COMPARATOR
  // VG follows the code with the filter's time constant, and the latch compares it with the crossing on the falling
  // edge, 500 ns after the code changed. sigma adds seeded Gaussian noise in LSB.
  real    crossing = 300.5;
  real    sigma = 0.0;
  real    vg = TOP;
  real    decay;
  integer seed = NOISE_SEED;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // BOOKKEEPING
  integer     failures = 0;
  integer     checks = 0;
  integer     messages = 0;
  integer     missing = 0;
  integer     cases = 0;
  integer     case_start;
  integer     case_planned;
  string      case_name;
  integer     cycle_index = 0;  // cycles since the last release
  logic [8:0] pre_code;
  logic       pre_cmp;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      if (messages < MESSAGES)
        $display("FAIL %s: %s at cycle %0d (code %0d lock %b enable %b, model %0d %b %b, crossing %.2f)", case_name,
                 what, cycle_index, code, lock, enable, model_code, model_lock, model_enable, crossing);
      messages = messages + 1;
    end
  endtask

  task automatic start_case(input string name, input integer planned);
    case_name    = name;
    case_start   = checks;
    case_planned = planned;
  endtask

  // A check that did not run counts as a failure.
  task automatic finish_case;
    integer done;
    done = checks - case_start;
    if (done != case_planned) begin
      $display("FAIL %s: %0d checks ran where %0d were planned", case_name, done, case_planned);
      missing = missing + (done > case_planned ? done - case_planned : case_planned - done);
    end
    cases = cases + 1;
  endtask

  function automatic integer distance(input real x);
    return ($itor(code) > x) ? $rtoi($itor(code) - x + 0.999999) : $rtoi(x - $itor(code) + 0.999999);
  endfunction

  // Largest code not above the crossing, which is where an exact search must end.
  function automatic integer search_result(input real x);
    if (x < 0.0) return 0;
    if (x >= TOP) return TOP;
    return $rtoi($floor(x));
  endfunction

  // ONE CLOCK CYCLE
  // Ends just after the falling edge: the outputs are compared with the model, then the latch decides.
  task automatic cycle;
    @(posedge clk);
    pre_code = code;
    pre_cmp  = cmp;
    vg = pre_code + (vg - pre_code) * decay;
    @(negedge clk);
    vg = code + (vg - code) * decay;
    cycle_index = cycle_index + 1;
    check(code === model_code, "code differs from the model");
    check(lock === model_lock, "lock differs from the model");
    check(enable === model_enable, "enable differs from the model");
    cmp = (vg + (sigma > 0.0 ? sigma * gaussian() : 0.0)) > crossing;
  endtask

  localparam integer CYCLE_CHECKS = 3;

  // RESET
  // Asserted 100 ns and released 150 ns after a falling edge, away from both clock edges.
  localparam integer RESET_CHECKS = 3;

  task automatic reset_and_release(input integer held_cycles);
    #100 rst_n = 1'b0;
    #1;
    check(code === 9'd511, "code is not 511 right after reset");
    check(lock === 1'b0, "lock is not low right after reset");
    check(enable === 1'b0, "enable is not low right after reset");
    repeat (held_cycles) cycle();
    #150 rst_n = 1'b1;
    cycle_index = 0;
  endtask

  function automatic integer reset_planned(input integer held_cycles);
    return RESET_CHECKS + CYCLE_CHECKS * held_cycles;
  endfunction

  // CASES
  // Search and tracking at one fixed crossing.
  localparam integer SWEEP_TRACK = 24;

  task automatic fixed_crossing(input real x);
    logic   in_range;
    integer enabled_for;
    crossing = x;
    sigma    = 0.0;
    in_range   = x >= 0.0 && x < TOP;
    start_case($sformatf("crossing at %.2f", x), reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + SWEEP_TRACK)
                                                 + 2 + (FIRST_REVERSAL + SETTLE_CYCLES) + 4);
    reset_and_release(3);
    repeat (SEARCH_CYCLES) cycle();
    check(code === search_result(x), "search result");
    check(enable === 1'b0, "enable at the end of the search, before a reversal");

    // The outputs turn on at the first reversal, and lock waits SETTLE_CYCLES decisions after that.
    enabled_for = 0;
    repeat (FIRST_REVERSAL + SETTLE_CYCLES) begin
      cycle();
      check(lock === 1'b0 || enabled_for > SETTLE_CYCLES, "lock before the outputs have settled");
      if (enable === 1'b1) enabled_for = enabled_for + 1;
    end
    check(enabled_for == (in_range ? SETTLE_CYCLES + 1 : 0), "enable from the first reversal");
    repeat (SWEEP_TRACK - FIRST_REVERSAL - SETTLE_CYCLES) cycle();
    check(lock === in_range, "lock after tracking");
    check(enable === in_range, "enable after tracking");
    check(!in_range || code === search_result(x) || code === search_result(x) + 1, "tracking code beside the crossing");
    finish_case();
  endtask

  // Crossing moves while tracking.
  task automatic moving_crossing;
    integer index;
    start_case("moving crossing", reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + 10 + 80 + 40 + 40) + 80 + 1 + 40 + 2);
    crossing = 300.5;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + 10) cycle();

    // SLOW RAMP UP, 1 LSB IN 4 CYCLES
    for (index = 0; index < 80; index = index + 1) begin
      if (index % 4 == 0) crossing = crossing + 1.0;
      cycle();
      check(distance(crossing) <= NEAR, "code does not follow a slow ramp");
    end

    // STEP OF 30 LSB DOWN
    crossing = crossing - 30.0;
    repeat (40) cycle();
    check(code === search_result(crossing) || code === search_result(crossing) + 1, "code after a 30 LSB step");

    // FAST RAMP DOWN, 1 LSB IN 2 CYCLES
    for (index = 0; index < 40; index = index + 1) begin
      if (index % 2 == 0) crossing = crossing - 1.0;
      cycle();
      check(distance(crossing) <= NEAR + 1, "code does not follow a fast ramp");
    end
    check(lock === 1'b1, "lock after the ramps");
    check(enable === 1'b1, "enable after the ramps");
    finish_case();
  endtask

  // Reset asserted while tracking, during the search, and as a pulse shorter than a cycle.
  task automatic reset_cases;
    integer held;
    start_case("reset during tracking", reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 10) + 2
                                        + reset_planned(5) + 5 * 3 + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 10) + 3);
    crossing = 150.5;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + SETTLE_CYCLES + 10) cycle();
    check(lock === 1'b1, "lock before the reset");
    check(enable === 1'b1, "enable before the reset");

    #100 rst_n = 1'b0;
    #1;
    check(code === 9'd511, "code is not 511 right after reset");
    check(lock === 1'b0, "lock is not low right after reset");
    check(enable === 1'b0, "enable is not low right after reset");
    for (held = 0; held < 5; held = held + 1) begin
      cycle();
      check(code === 9'd511, "code is not 511 while reset is held");
      check(lock === 1'b0, "lock is not low while reset is held");
      check(enable === 1'b0, "enable is not low while reset is held");
    end
    #150 rst_n = 1'b1;
    cycle_index = 0;

    repeat (SEARCH_CYCLES) cycle();
    check(code === 9'd150, "search result after the reset");
    repeat (SETTLE_CYCLES + 10) cycle();
    check(lock === 1'b1, "lock after the second search");
    check(enable === 1'b1, "enable after the second search");
    finish_case();

    start_case("reset during the search", reset_planned(2) + CYCLE_CHECKS * 6 + reset_planned(2)
                                          + CYCLE_CHECKS * SEARCH_CYCLES + 1);
    crossing = 77.5;
    reset_and_release(2);
    repeat (6) cycle();
    reset_and_release(2);
    repeat (SEARCH_CYCLES) cycle();
    check(code === 9'd77, "search result after a reset in the search");
    finish_case();

    start_case("short reset pulse", 3 + CYCLE_CHECKS * (SEARCH_CYCLES + 10) + 1);
    crossing = 400.5;
    #100 rst_n = 1'b0;
    #1;
    check(code === 9'd511, "code is not 511 after a short reset");
    check(lock === 1'b0, "lock is not low after a short reset");
    check(enable === 1'b0, "enable is not low after a short reset");
    #199 rst_n = 1'b1;
    cycle_index = 0;
    repeat (SEARCH_CYCLES + 10) cycle();
    check(code === 9'd400 || code === 9'd401, "tracking after a short reset");
    finish_case();
  endtask

  // lock falls on the fourth outward decision in a row at an end and rises again once tracking leaves it.
  task automatic end_case(input string name, input real beside_crossing, input real beyond, input real back);
    integer run;
    logic   at_end;
    start_case(name, reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 8) + 1 + CYCLE_CHECKS * 12 + 4 + 1
                     + CYCLE_CHECKS * 10 + 2 + (CYCLE_CHECKS + 1) * SETTLE_CYCLES + CYCLE_CHECKS * 14 + 3);
    crossing = beside_crossing;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + SETTLE_CYCLES + 8) cycle();
    check(lock === 1'b1, "lock beside the end");

    // OUTWARD DECISIONS
    crossing = beyond;
    run      = 0;
    repeat (12) begin
      cycle();
      at_end = (pre_code == 0 && pre_cmp) || (pre_code == TOP && !pre_cmp);
      run    = at_end ? run + 1 : 0;
      if (run >= 1 && run <= 3) check(lock === 1'b1, "lock fell before the fourth outward decision");
      if (run == 4) check(lock === 1'b0, "lock did not fall at the fourth outward decision");
    end
    check(enable === 1'b1, "enable fell with lock");
    repeat (10) cycle();
    check(lock === 1'b0, "lock rose again at the end");
    check(enable === 1'b1, "enable fell at the end");

    // LEAVING THE END
    // The wait starts again at the first reversal after the end, so lock stays low while the outputs catch up.
    crossing = back;
    repeat (SETTLE_CYCLES) begin
      cycle();
      check(lock === 1'b0, "lock rose again before the outputs caught up");
    end
    repeat (14) cycle();
    check(lock === 1'b1, "lock did not rise again after leaving the end");
    check(enable === 1'b1, "enable after leaving the end");
    check(code === search_result(back) || code === search_result(back) + 1, "code after leaving the end");
    finish_case();
  endtask

  // Crossing within one LSB of an end, where lock must hold.
  task automatic near_end_case(input real x);
    start_case($sformatf("crossing at %.2f beside an end", x), reset_planned(3)
                                                               + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 6)
                                                               + (CYCLE_CHECKS + 1) * 40);
    crossing = x;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + SETTLE_CYCLES + 6) cycle();
    repeat (40) begin
      cycle();
      check(lock === 1'b1, "lock toggles beside an end");
    end
    finish_case();
  endtask

  // Crossing beyond an end for a number of cycles from the release, then at its place. lock must stay low until the
  // code comes near it.
  task automatic far_crossing(input string name, input real far, input integer far_cycles, input real x,
                              input integer cycles);
    logic found;
    start_case(name, reset_planned(3) + (CYCLE_CHECKS + 2) * (far_cycles + cycles) + 3);
    crossing = far;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (far_cycles) begin
      cycle();
      check(lock !== 1'b1 || distance(crossing) <= NEAR, "lock high far from the crossing");
      check(enable !== 1'b1, "outputs on with no crossing in the window");
    end
    crossing = x;
    found    = 1'b0;
    repeat (cycles) begin
      cycle();
      check(lock !== 1'b1 || distance(crossing) <= NEAR, "lock high far from the crossing");
      check(enable !== 1'b1 || found, "outputs on before the code reached the crossing");
      if (distance(crossing) <= 1) found = 1'b1;
    end
    check(lock === 1'b1, "lock at the end of the sequence");
    check(enable === 1'b1, "enable at the end of the sequence");
    check(distance(crossing) <= 1, "code at the end of the sequence");
    finish_case();
  endtask

  // Seeded comparator noise near the crossing.
  task automatic noisy_crossing(input real x, input real noise, input integer cycles, input integer bound);
    integer widest;
    integer lock_falls;
    logic   previous_lock;
    start_case($sformatf("noise of %.2f LSB at %.2f", noise, x), reset_planned(3) + CYCLE_CHECKS * SEARCH_CYCLES
                                                                  + (CYCLE_CHECKS + 1) * cycles);
    crossing = x;
    sigma    = noise;
    reset_and_release(3);
    repeat (SEARCH_CYCLES) cycle();
    widest        = 0;
    lock_falls    = 0;
    previous_lock = lock;
    repeat (cycles) begin
      cycle();
      check(distance(crossing) <= bound, "code strays from the crossing under noise");
      if (distance(crossing) > widest) widest = distance(crossing);
      if (previous_lock === 1'b1 && lock === 1'b0) lock_falls = lock_falls + 1;
      previous_lock = lock;
    end
    $display("%s: %0d cycles, widest distance %0d LSB, lock fell %0d times", case_name, cycles, widest, lock_falls);
    sigma = 0.0;
    finish_case();
  endtask

  // SEQUENCE
  localparam integer CASES = 515 + 14 + 1 + 3 + 2 + 2 + 3 + 3;

  initial begin : run
    integer position;
    integer level;
    integer levels [0:6];
    decay = $exp(-PERIOD / 2.0 / TAU);
    levels = '{256, 128, 384, 64, 192, 320, 448};
    @(negedge clk);

    // EVERY CROSSING FROM BELOW CODE 0 TO ABOVE CODE 511
    for (position = -1; position <= TOP; position = position + 1) fixed_crossing(position + 0.5);
    fixed_crossing(-40.5);
    fixed_crossing(560.5);

    // ONE LSB FROM THE LEVELS OF THE TWO-CYCLE TRIALS
    // A crossing exactly on a code would leave the decision to the settling residue, so each lies a tenth of an LSB
    // above the code that the search must find.
    for (level = 0; level < 7; level = level + 1) begin
      fixed_crossing(levels[level] - 0.9);
      fixed_crossing(levels[level] + 1.1);
    end

    moving_crossing();
    reset_cases();

    end_case("bottom end", 0.5, -3.0, 5.5);
    end_case("top end", 510.5, 514.0, 505.5);
    near_end_case(0.25);
    near_end_case(510.75);

    // REVIEW SEQUENCES
    far_crossing("crossing beyond 511 for 60 cycles, then at 250", 600.0, 60, 250.0, 300);
    far_crossing("crossing beyond 511 through the search, then at 250", 600.0, SEARCH_CYCLES - 1, 250.0, 300);
    far_crossing("crossing below 0 for 60 cycles, then at 250", -100.0, 60, 250.0, 300);

    noisy_crossing(200.5, 0.5, 3000, 4);
    noisy_crossing(0.3, 0.5, 1000, 4);
    noisy_crossing(510.7, 0.5, 1000, 4);

    if (cases != CASES) begin
      $display("FAIL %0d cases ran where %0d were planned", cases, CASES);
      missing = missing + 1;
    end
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + missing);
    $finish;
  end

  // A bench that hangs prints no failure count, so the figure is missing and the run fails.
  initial begin
    #(PERIOD * 200000);
    $display("bench did not finish within 200000 cycles");
    $finish;
  end

endmodule
