// Self-checking testbench of the controller against its reference model and a chopped, rotated comparator.
`timescale 1ns / 1ps
module enkib_ctrl_tb;

  localparam real    PERIOD = 1000.0;
  localparam real    TAU = 100.0;           // VG time constant, the largest the filter may have
  localparam integer TOP = 511;
  localparam integer SEARCH_CYCLES = 15;    // two synchroniser edges, twelve search cycles, then the result
  localparam integer SETTLE_CYCLES = 16;    // decisions after enable, or after leaving an end, before lock may rise
  localparam integer FIRST_REVERSAL = 4;    // tracking decisions from an exact search result until both codes reversed
  localparam integer SYNC_CYCLES = 2;       // cycles after the release with chop and rotate still held
  localparam integer DEVICES = 5;
  localparam integer PATTERN = 2 * DEVICES; // cycles of the chop and rotate pattern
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
  logic       chop, model_chop;
  logic [4:0] rotate, model_rotate;

  enkib_ctrl dut (.clk, .rst_n, .cmp, .code, .lock, .enable, .chop, .rotate);
  enkib_ctrl_model model (.clk, .rst_n, .cmp, .code(model_code), .lock(model_lock), .enable(model_enable),
                          .chop(model_chop), .rotate(model_rotate));

  always #(PERIOD / 2.0) clk = ~clk;

  // COMPARATOR
  // VG follows the code with the filter's time constant, and the latch compares it with the crossing on the falling
  // edge, 500 ns after the code changed. sigma adds seeded Gaussian noise in LSB. The comparator's own offset changes
  // sign with chop, each unit device in A's place adds its own, and chop = 1 inverts the decision.
  real    crossing = 300.5;
  real    sigma = 0.0;
  real    chop_offset = 0.0;
  real    device_offset [0:DEVICES-1] = '{0.0, 0.0, 0.0, 0.0, 0.0};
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
  integer     live = 0;         // cycles since the release, 0 while reset is held
  logic [8:0] pre_code;
  logic       pre_above;
  logic       previous_chop;
  integer     pattern_seen [0:PATTERN-1];  // chop phase and device of the last ten cycles

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      if (messages < MESSAGES)
        $display("FAIL %s: %s at cycle %0d (code %0d lock %b enable %b chop %b rotate %b, model %0d %b %b %b %b, crossing %.2f)",
                 case_name, what, cycle_index, code, lock, enable, chop, rotate, model_code, model_lock, model_enable,
                 model_chop, model_rotate, crossing);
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

  // Index of the one-hot rotate, or -1.
  function automatic integer device_of(input logic [4:0] value);
    integer index;
    device_of = -1;
    if ($countones(value) == 1 && !$isunknown(value))
      for (index = 0; index < DEVICES; index = index + 1)
        if (value[index]) device_of = index;
  endfunction

  // Each of the ten pairs of chop phase and device once in the last ten cycles.
  function automatic logic pattern_complete;
    integer index;
    integer count [0:PATTERN-1];
    for (index = 0; index < PATTERN; index = index + 1) count[index] = 0;
    for (index = 0; index < PATTERN; index = index + 1)
      if (pattern_seen[index] >= 0) count[pattern_seen[index]] = count[pattern_seen[index]] + 1;
    pattern_complete = 1'b1;
    for (index = 0; index < PATTERN; index = index + 1)
      if (count[index] != 1) pattern_complete = 1'b0;
  endfunction

  always @(negedge rst_n) live = 0;

  // ONE CLOCK CYCLE
  // Ends just after the falling edge: the outputs are compared with the model, then the latch decides.
  task automatic cycle;
    integer device;
    real    offset;
    @(posedge clk);
    pre_code  = code;
    pre_above = cmp ^ previous_chop;
    vg = pre_code + (vg - pre_code) * decay;
    @(negedge clk);
    vg = code + (vg - code) * decay;
    cycle_index = cycle_index + 1;
    live = rst_n === 1'b1 ? live + 1 : 0;
    check(code === model_code, "code differs from the model");
    check(lock === model_lock, "lock differs from the model");
    check(enable === model_enable, "enable differs from the model");
    check(chop === model_chop, "chop differs from the model");
    check(rotate === model_rotate, "rotate differs from the model");

    // CHOP AND ROTATION
    device = device_of(rotate);
    check(device >= 0, "rotate is not one-hot");
    if (live <= SYNC_CYCLES)
      check(chop === 1'b0 && rotate === 5'b00001, "chop or rotate moved before the release");
    else
      check(chop === !previous_chop, "chop did not alternate");
    pattern_seen[cycle_index % PATTERN] = live > SYNC_CYCLES && device >= 0 ? 2 * device + chop : -1;
    check(live < SYNC_CYCLES + PATTERN || pattern_complete(), "a device or a chop phase missing from ten cycles");
    previous_chop = chop;

    // LATCH
    offset = (chop ? -chop_offset : chop_offset) + (device >= 0 ? device_offset[device] : 0.0);
    cmp = ((vg + offset + (sigma > 0.0 ? sigma * gaussian() : 0.0)) > crossing) ^ chop;
  endtask

  localparam integer CYCLE_CHECKS = 8;

  // RESET
  // Asserted 100 ns and released 150 ns after a falling edge, away from both clock edges.
  localparam integer RESET_CHECKS = 5;

  task automatic check_reset(input string when);
    check(code === 9'd511, {"code is not 511 ", when});
    check(lock === 1'b0, {"lock is not low ", when});
    check(enable === 1'b0, {"enable is not low ", when});
    check(chop === 1'b0, {"chop is not low ", when});
    check(rotate === 5'b00001, {"rotate is not on device 0 ", when});
  endtask

  task automatic reset_and_release(input integer held_cycles);
    #100 rst_n = 1'b0;
    #1;
    check_reset("right after reset");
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

  // Crossing moves while tracking. Each code steps on every second decision, so a step of 30 LSB takes 60 cycles.
  task automatic moving_crossing;
    integer index;
    start_case("moving crossing", reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + 10 + 80 + 70 + 40) + 80 + 1 + 40 + 2);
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
    repeat (70) cycle();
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
                                        + RESET_CHECKS + 5 * (CYCLE_CHECKS + RESET_CHECKS)
                                        + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 10) + 3);
    crossing = 150.5;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + SETTLE_CYCLES + 10) cycle();
    check(lock === 1'b1, "lock before the reset");
    check(enable === 1'b1, "enable before the reset");

    #100 rst_n = 1'b0;
    #1;
    check_reset("right after reset");
    for (held = 0; held < 5; held = held + 1) begin
      cycle();
      check_reset("while reset is held");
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

    start_case("short reset pulse", RESET_CHECKS + CYCLE_CHECKS * (SEARCH_CYCLES + 10) + 1);
    crossing = 400.5;
    #100 rst_n = 1'b0;
    #1;
    check_reset("after a short reset");
    #199 rst_n = 1'b1;
    cycle_index = 0;
    repeat (SEARCH_CYCLES + 10) cycle();
    check(code === 9'd400 || code === 9'd401, "tracking after a short reset");
    finish_case();
  endtask

  // lock falls on the fourth outward decision in a row at an end and rises again once tracking leaves it. Both codes
  // climb back at one LSB in two cycles and must reverse before the wait starts again.
  localparam integer LEAVE_CYCLES = 20;
  task automatic end_case(input string name, input real beside_crossing, input real beyond, input real back);
    integer run;
    logic   at_end;
    logic   dropped;
    start_case(name, reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + SETTLE_CYCLES + 8) + 1 + (CYCLE_CHECKS + 1) * 12 + 2
                     + CYCLE_CHECKS * 10 + 2 + (CYCLE_CHECKS + 1) * SETTLE_CYCLES + CYCLE_CHECKS * LEAVE_CYCLES + 3);
    crossing = beside_crossing;
    sigma    = 0.0;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + SETTLE_CYCLES + 8) cycle();
    check(lock === 1'b1, "lock beside the end");

    // OUTWARD DECISIONS
    crossing = beyond;
    run      = 0;
    dropped  = 1'b0;
    repeat (12) begin
      cycle();
      at_end = (pre_code == 0 && pre_above) || (pre_code == TOP && !pre_above);
      run    = at_end ? run + 1 : 0;
      if (run == 4) dropped = 1'b1;
      if (dropped)
        check(run != 4 || lock === 1'b0, "lock did not fall at the fourth outward decision");
      else
        check(run == 0 || lock === 1'b1, "lock fell before the fourth outward decision");
    end
    check(dropped, "no four outward decisions in a row");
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
    repeat (LEAVE_CYCLES) cycle();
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

  // Mean code against the offset-free crossing with a chop offset and the five device offsets, or the end code when
  // the window holds no crossing.
  localparam real    CHOP_TOLERANCE = 0.5;    // LSB, chop offset alone
  localparam real    DEVICE_TOLERANCE = 1.0;  // LSB, with device offsets as well
  localparam integer OFFSET_TRACK = 300;
  localparam integer MEAN_CYCLES = 100;

  // Device offsets in LSB, each set summing to zero.
  task automatic set_devices(input integer set);
    case (set)
      1:       device_offset = '{2.0, -2.0, 1.0, -0.5, -0.5};
      2:       device_offset = '{-1.5, 1.8, -2.0, 0.9, 0.8};
      3:       device_offset = '{1.5, 1.5, -1.0, -1.0, -1.0};
      default: device_offset = '{0.0, 0.0, 0.0, 0.0, 0.0};
    endcase
  endtask

  task automatic offset_case(input real x, input real chop_lsb, input integer set);
    real    sum;
    real    mean;
    real    tolerance;
    logic   in_range;
    set_devices(set);
    tolerance = set != 0 ? DEVICE_TOLERANCE : CHOP_TOLERANCE;
    in_range  = x >= 0.0 && x < TOP;
    start_case($sformatf("crossing at %.2f, chop offset %.2f, device offsets %.2f %.2f %.2f %.2f %.2f", x, chop_lsb,
                         device_offset[0], device_offset[1], device_offset[2], device_offset[3], device_offset[4]),
               reset_planned(3) + CYCLE_CHECKS * (SEARCH_CYCLES + OFFSET_TRACK) + 3);
    crossing    = x;
    sigma       = 0.0;
    chop_offset = chop_lsb;
    reset_and_release(3);
    repeat (SEARCH_CYCLES + OFFSET_TRACK - MEAN_CYCLES) cycle();
    sum = 0.0;
    repeat (MEAN_CYCLES) begin
      cycle();
      sum = sum + code;
    end
    mean = sum / MEAN_CYCLES;
    if (in_range) begin
      $display("%s: mean code %.3f, %.3f LSB from the crossing", case_name, mean, mean - x);
      check(mean - x <= tolerance && x - mean <= tolerance, "mean code away from the offset-free crossing");
    end else begin
      $display("%s: mean code %.3f", case_name, mean);
      check(mean == (x < 0.0 ? 0.0 : TOP), "code off the end with no crossing in the window");
    end
    check(lock === in_range, "lock after tracking with offsets");
    check(enable === in_range, "enable after tracking with offsets");
    chop_offset = 0.0;
    set_devices(0);
    finish_case();
  endtask

  // SEQUENCE
  localparam integer CASES = 515 + 14 + 1 + 3 + 2 + 2 + 3 + 3 + 13;

  initial begin : run
    integer position;
    integer level;
    integer levels [0:6];
    decay = $exp(-PERIOD / 2.0 / TAU);
    previous_chop = 1'b0;
    for (position = 0; position < PATTERN; position = position + 1) pattern_seen[position] = -1;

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
    far_crossing("crossing beyond 511 for 60 cycles, then at 250", 600.0, 60, 250.0, 600);
    far_crossing("crossing beyond 511 through the search, then at 250", 600.0, SEARCH_CYCLES - 1, 250.0, 600);
    far_crossing("crossing below 0 for 60 cycles, then at 250", -100.0, 60, 250.0, 600);

    noisy_crossing(200.5, 0.5, 3000, 4);
    noisy_crossing(0.3, 0.5, 1000, 4);
    noisy_crossing(510.7, 0.5, 1000, 4);

    // OFFSETS
    offset_case(250.6, 3.0, 0);
    offset_case(250.6, -3.0, 0);
    offset_case(8.3, 2.5, 0);
    offset_case(503.4, -2.2, 0);
    offset_case(131.7, 1.3, 0);
    offset_case(377.2, -0.6, 0);
    offset_case(250.6, 3.0, 1);
    offset_case(9.8, -2.0, 2);
    offset_case(501.3, 1.6, 3);
    offset_case(131.7, 0.0, 1);
    offset_case(377.2, -0.6, 2);
    offset_case(560.5, 3.0, 1);
    offset_case(-40.5, -3.0, 2);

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
