`timescale 1ns/1ps

module pa_sequencer_tb;

  // TIMING
  localparam real PERIOD          = 31.25;  // 32 MHz
  localparam int  BIAS_CLOCKS     = 48;
  localparam int  EN_EDGES        = 3;      // two synchroniser flops, then the state
  localparam int  TARGET_EDGES    = 4;      // two synchroniser flops, a second agreeing sample, then the state
  localparam int  LATENCY_CLOCKS  = 6;      // bound on any reaction, a split TARGET write included
  localparam int  WATCHDOG_CLOCKS = 40000;

  // GATE VOLTAGE MODEL
  // VCASC at codes 0 and 63 from the dac bench at tt, trim 15; the loop's estimated time constant;
  // the clamp's 2.5 us.
  localparam real VT_REP      = 0.642;
  localparam real V_FS        = 1.172;
  localparam real LSB         = V_FS / 63.0;
  localparam real TAU_BUFFER  = 150.0;
  localparam real TAU_CLAMP   = 2500.0;
  localparam real MODEL_STEP  = 0.25;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       en     = 1'b0;
  logic [5:0] target = '0;
  logic       bias_en, rf_en, ready;
  logic [5:0] code;

  pa_sequencer dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .target  (target),
    .bias_en (bias_en),
    .rf_en   (rf_en),
    .code    (code),
    .ready   (ready)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // DAC AND BUFFER
  // VCASC follows V_T,rep + code * V_FS/63 to first order while BIAS_EN is high; the clamp pulls it
  // to VSS slowly while BIAS_EN is low.
  real vcasc = 0.0;
  real buffer_keep, clamp_keep;

  initial begin
    buffer_keep = $exp(-MODEL_STEP / TAU_BUFFER);
    clamp_keep  = $exp(-MODEL_STEP / TAU_CLAMP);
  end

  always #(MODEL_STEP)
    if (bias_en === 1'b1) vcasc = VT_REP + code * LSB + (vcasc - VT_REP - code * LSB) * buffer_keep;
    else vcasc = vcasc * clamp_keep;

  // FAILURE COUNTS
  int    case_failures  = 0;
  int    total_failures = 0;
  int    clock_failures = 0;
  string case_name      = "start";

  task automatic fail(input string what);
    case_failures++;
    $display("FAIL %0.3f ns, %s: %s", $realtime, case_name, what);
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
  endtask

  task automatic end_case();
    total_failures += case_failures;
    $display("case %s: %0d failed checks", case_name, case_failures);
  endtask

  task automatic clock_fail(input string what);
    clock_failures++;
    $display("FAIL %0.3f ns, every clock, in %s: %s", $realtime, case_name, what);
  endtask

  // MCU SIDE
  int seed = 915;

  // Keeps an input change at least 1 ns from either clock edge, where Icarus would race.
  task automatic away_from_edges();
    real half, phase;
    half  = PERIOD / 2.0;
    phase = $realtime - $floor($realtime / half) * half;
    if (phase < 1.0) #(1.0 - phase + 0.25);
    else if (phase > half - 1.0) #(half - phase + 1.25);
  endtask

  task automatic mcu_pause();
    #(1.0 + ($unsigned($random(seed)) % 29000) * 0.001);
    away_from_edges();
  endtask

  task automatic drive_en(input logic value);
    mcu_pause();
    en = value;
  endtask

  // The port is written in two halves, the low bits 2 ns ahead of the high bits.
  task automatic drive_target(input logic [5:0] value);
    mcu_pause();
    target[2:0] = value[2:0];
    #2.0;
    away_from_edges();
    target[5:3] = value[5:3];
  endtask

  task automatic drive_reset(input logic value);
    mcu_pause();
    rst_n = value;
  endtask

  // OBSERVATION
  // Icarus 13's $isunknown reads some concatenations as unknown, so the bench tests the reduction XOR.
  function automatic bit unknown(input logic [8:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  localparam int SEEN_BIAS_EN = 0;
  localparam int SEEN_RF_EN   = 1;
  localparam int SEEN_READY   = 2;
  localparam int SEEN_CODE    = 3;

  function automatic int seen(input int what);
    case (what)
      SEEN_BIAS_EN: return (bias_en === 1'bx || bias_en === 1'bz) ? -1 : int'(bias_en);
      SEEN_RF_EN:   return (rf_en === 1'bx || rf_en === 1'bz) ? -1 : int'(rf_en);
      SEEN_READY:   return (ready === 1'bx || ready === 1'bz) ? -1 : int'(ready);
      default:      return ((^code) === 1'bx) ? -1 : int'(code);
    endcase
  endfunction

  // Waits at falling clock edges, at most max_clocks, until the output shows value; -1 if it never does.
  task automatic wait_for(input int what, input int value, input int max_clocks, output int clocks);
    clocks = 0;
    while (seen(what) != value && clocks < max_clocks) begin
      @(negedge clk);
      clocks++;
    end
    if (seen(what) != value) clocks = -1;
  endtask

  // CHECKS AT EVERY CLOCK
  logic       checking   = 1'b0;
  logic       reset_seen = 1'b0;
  logic       rf_last    = 1'b0;
  logic       bias_last  = 1'b0;
  logic       ready_last = 1'b0;
  logic [5:0] code_last  = '0;
  real        vcasc_last = 0.0;
  int         gated_edges = 0;

  // The input values the sequencer may act on: each is taken once it has been held for its edges.
  logic [5:0] target_taken = '0;
  logic       en_taken     = 1'b0;
  int         target_held  = TARGET_EDGES;
  int         en_held      = EN_EDGES;

  always @(target) target_held = 0;
  always @(en) en_held = 0;

  always @(posedge clk) begin
    if (target_held < TARGET_EDGES) target_held++;
    if (target_held >= TARGET_EDGES) target_taken = target;
    if (en_held < EN_EDGES) en_held++;
    if (en_held >= EN_EDGES) en_taken = en;
  end

  function automatic int toward_target(input int from);
    if (!en_taken) return -1;
    if (target_taken > from) return 1;
    if (target_taken < from) return -1;
    return 0;
  endfunction

  always @(posedge dut.gated_clk) gated_edges++;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    if (checking) begin
      if (unknown({bias_en, rf_en, code, ready})) clock_fail("an output is unknown");
      else begin
        if (!reset_seen) begin
          if (int'(code) > int'(code_last) + 1 || int'(code_last) > int'(code) + 1)
            clock_fail($sformatf("CODE went from %0d to %0d in one clock", code_last, code));
          if ((rf_last && !rf_en) || (bias_last && !bias_en))
            if (code_last != 0) clock_fail($sformatf("an enable fell at CODE %0d", code_last));
          if (rf_last && !rf_en && bias_en) clock_fail("RF_EN fell while BIAS_EN stayed high");
          // no move before the synchronisers and the filter have passed an input on
          if (rf_last && rf_en && code != code_last && int'(code) - int'(code_last) != toward_target(code_last))
            clock_fail($sformatf("CODE went from %0d to %0d with EN %b and TARGET %0d taken", code_last, code,
                                 en_taken, target_taken));
          if (ready_last && !ready && en_taken && target_taken == code_last)
            clock_fail("READY fell before a change of EN or TARGET was taken");
          if (bias_last != bias_en && bias_en != en_taken)
            clock_fail($sformatf("BIAS_EN went to %b before EN was taken", bias_en));
          if (!rf_last && rf_en && !en_taken) clock_fail("RF_EN rose before EN was taken");
          if (rf_last && rf_en && (vcasc - vcasc_last > 1.01 * LSB || vcasc_last - vcasc > 1.01 * LSB))
            clock_fail($sformatf("VCASC stepped by %0.1f mV in one clock", (vcasc - vcasc_last) * 1e3));
          if (!rf_last && rf_en && (vcasc - VT_REP - code * LSB > LSB / 2 || VT_REP + code * LSB - vcasc > LSB / 2))
            clock_fail($sformatf("VCASC %0.3f V not settled when RF_EN rose", vcasc));
        end
        if (rf_en && !bias_en) clock_fail("RF_EN high while BIAS_EN is low");
        if (!rf_en && code != 0) clock_fail($sformatf("CODE %0d with RF_EN low", code));
        if (ready && !rf_en) clock_fail("READY high while RF_EN is low");
        if (ready && code != target_taken)
          clock_fail($sformatf("READY at CODE %0d with TARGET %0d", code, target_taken));
      end
    end
    code_last  = code;
    rf_last    = rf_en;
    bias_last  = bias_en;
    ready_last = ready;
    vcasc_last = vcasc;
    reset_seen = !rst_n;
  end

  // SEQUENCES
  task automatic expect_off();
    if (bias_en !== 1'b0 || rf_en !== 1'b0 || code !== '0 || ready !== 1'b0)
      fail("the case did not start in OFF");
  endtask

  // After EN rises in OFF: 48 clocks of BIAS, then one code a clock to goal and READY a clock later.
  task automatic check_wake(input int goal);
    int clocks;
    wait_for(SEEN_BIAS_EN, 1, LATENCY_CLOCKS, clocks);
    if (clocks < 0) begin
      fail("BIAS_EN did not rise after EN");
      return;
    end
    wait_for(SEEN_RF_EN, 1, BIAS_CLOCKS + 4, clocks);
    if (clocks != BIAS_CLOCKS) fail($sformatf("BIAS lasted %0d clocks, not %0d", clocks, BIAS_CLOCKS));
    if (clocks < 0) return;
    wait_for(SEEN_CODE, goal, 64 + 4, clocks);
    if (clocks != goal) fail($sformatf("CODE reached %0d after %0d clocks of RAMP, not %0d", goal, clocks, goal));
    if (clocks < 0) return;
    wait_for(SEEN_READY, 1, 3, clocks);
    if (clocks != 1) fail($sformatf("READY rose %0d clocks after CODE reached %0d, not 1", clocks, goal));
    check_holds(goal, 8);
  endtask

  task automatic check_holds(input int goal, input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      if (ready !== 1'b1 || code !== goal[5:0]) begin
        fail($sformatf("left ON at CODE %0d: READY %b, CODE %0d", goal, ready, code));
        return;
      end
    end
  endtask

  task automatic wake(input int goal);
    expect_off();
    drive_target(goal[5:0]);
    repeat (2) @(negedge clk);
    drive_en(1'b1);
    check_wake(goal);
  endtask

  // After TARGET changes: CODE may hold or keep its old direction within the latency, then moves
  // one code a clock to goal, and READY follows a clock later.
  task automatic check_ramp_to(input int goal);
    int clocks, previous, toward, start_distance, farthest, distance;
    clocks         = 0;
    start_distance = (goal > code) ? goal - code : code - goal;
    farthest       = start_distance;
    while (code != goal && clocks < 64 + LATENCY_CLOCKS) begin
      previous = code;
      @(negedge clk);
      clocks++;
      if (rf_en !== 1'b1) begin
        fail("RF_EN fell on the way to TARGET");
        return;
      end
      toward = (goal > previous) ? 1 : -1;
      if (int'(code) - previous != toward && clocks > LATENCY_CLOCKS) begin
        fail($sformatf("CODE went from %0d to %0d on its way to %0d", previous, code, goal));
        return;
      end
      distance = (goal > code) ? goal - code : code - goal;
      if (distance > farthest) farthest = distance;
    end
    if (code != goal) begin
      fail($sformatf("CODE did not reach %0d", goal));
      return;
    end
    if (farthest > start_distance + 3)
      fail($sformatf("CODE went %0d codes the wrong way before turning", farthest - start_distance));
    wait_for(SEEN_READY, 1, 3, clocks);
    if (clocks != 1) fail($sformatf("READY rose %0d clocks after CODE reached %0d, not 1", clocks, goal));
  endtask

  // EN falls with RF_EN high: within the latency CODE may hold or keep rising, then one code a
  // clock to 0, and RF_EN and BIAS_EN fall together a clock later.
  task automatic check_power_down();
    int clocks, previous, start_code;
    clocks     = 0;
    drive_en(1'b0);
    start_code = code;
    while (code != 0 && clocks < 64 + LATENCY_CLOCKS) begin
      previous = code;
      @(negedge clk);
      clocks++;
      if (rf_en !== 1'b1 || bias_en !== 1'b1) begin
        fail($sformatf("RF_EN or BIAS_EN fell at CODE %0d, before the ramp down ended", code));
        return;
      end
      if (int'(code) != previous - 1 && clocks > LATENCY_CLOCKS) begin
        fail($sformatf("CODE went from %0d to %0d during the ramp down", previous, code));
        return;
      end
      if (ready && clocks > LATENCY_CLOCKS) fail("READY high during the ramp down");
    end
    if (code != 0) begin
      fail("CODE did not reach 0 after EN fell");
      return;
    end
    wait_for(SEEN_RF_EN, 0, LATENCY_CLOCKS, clocks);
    if (clocks < 0 || (start_code != 0 && clocks != 1))
      fail($sformatf("RF_EN fell %0d clocks after CODE reached 0, not 1", clocks));
    if (bias_en !== 1'b0) fail("BIAS_EN still high after RF_EN fell");
  endtask

  // A TARGET value held for half a clock across one rising edge, so the first flop takes it once.
  task automatic target_glitch(input logic [5:0] value);
    logic [5:0] held;
    held = target;
    @(posedge clk);
    #(PERIOD * 0.7);
    target = value;
    @(posedge clk);
    #(PERIOD * 0.2);
    target = held;
  endtask

  // CASES
  task automatic case_wake_from_off();
    begin_case("wake_from_off");
    wake(63);
    check_power_down();
    wake(37);
    check_power_down();
    wake(1);
    check_power_down();
    wake(0);
    check_power_down();
    end_case();
  endtask

  task automatic case_en_low_in_bias();
    int clocks, fell;
    begin_case("en_low_in_bias");
    expect_off();
    drive_target(6'd40);
    drive_en(1'b1);
    wait_for(SEEN_BIAS_EN, 1, LATENCY_CLOCKS, clocks);
    if (clocks < 0) fail("BIAS_EN did not rise after EN");
    repeat (20) @(negedge clk);
    drive_en(1'b0);
    fell = -1;
    for (int clock = 1; clock <= BIAS_CLOCKS + 16; clock++) begin
      @(negedge clk);
      if (rf_en !== 1'b0) begin
        fail("RF_EN rose after EN fell in BIAS");
        break;
      end
      if (bias_en === 1'b0 && fell < 0) fell = clock;
    end
    if (fell < 0 || fell > LATENCY_CLOCKS)
      fail($sformatf("BIAS_EN fell %0d clocks after EN, not within %0d", fell, LATENCY_CLOCKS));
    end_case();
  endtask

  task automatic case_en_low_in_ramp();
    int clocks;
    begin_case("en_low_in_ramp");
    expect_off();
    drive_target(6'd63);
    drive_en(1'b1);
    wait_for(SEEN_CODE, 25, LATENCY_CLOCKS + BIAS_CLOCKS + 30, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 25");
    check_power_down();
    // EN low while ramping down toward a lower TARGET
    wake(50);
    drive_target(6'd5);
    wait_for(SEEN_CODE, 30, LATENCY_CLOCKS + 25, clocks);
    if (clocks < 0) fail("the ramp down never reached CODE 30");
    check_power_down();
    end_case();
  endtask

  task automatic case_en_low_in_on();
    begin_case("en_low_in_on");
    wake(45);
    check_power_down();
    end_case();
  endtask

  task automatic case_en_again_in_down();
    int clocks, start_code, lowest;
    begin_case("en_again_in_down");
    wake(50);
    drive_en(1'b0);
    wait_for(SEEN_CODE, 30, LATENCY_CLOCKS + 25, clocks);
    if (clocks < 0) fail("the ramp down never reached CODE 30");
    drive_en(1'b1);
    start_code = code;
    lowest     = code;
    clocks     = 0;
    while (ready !== 1'b1 && clocks < 64 + LATENCY_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (rf_en !== 1'b1) begin
        fail("RF_EN fell after EN returned in DOWN");
        break;
      end
      if (code < lowest) lowest = code;
    end
    if (ready !== 1'b1 || code != 50) fail($sformatf("did not return to ON at 50: READY %b, CODE %0d", ready, code));
    if (lowest < start_code - 3)
      fail($sformatf("CODE fell from %0d to %0d after EN returned", start_code, lowest));
    check_power_down();
    end_case();
  endtask

  task automatic case_target_in_ramp();
    int clocks;
    begin_case("target_in_ramp");
    expect_off();
    drive_target(6'd60);
    drive_en(1'b1);
    wait_for(SEEN_CODE, 20, LATENCY_CLOCKS + BIAS_CLOCKS + 25, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 20");
    drive_target(6'd8);
    check_ramp_to(8);
    // raised during an upward ramp
    drive_target(6'd40);
    wait_for(SEEN_CODE, 20, LATENCY_CLOCKS + 15, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 20");
    drive_target(6'd55);
    check_ramp_to(55);
    check_holds(55, 4);
    check_power_down();
    end_case();
  endtask

  task automatic case_target_in_on();
    int clocks;
    begin_case("target_in_on");
    wake(40);
    drive_target(6'd12);
    check_ramp_to(12);
    check_holds(12, 4);
    drive_target(6'd55);
    check_ramp_to(55);
    check_holds(55, 4);
    drive_target(6'd54);
    check_ramp_to(54);
    check_holds(54, 4);
    check_power_down();
    end_case();
  endtask

  task automatic case_target_glitch();
    int clocks, previous;
    begin_case("target_glitch");
    wake(33);
    target_glitch(6'd30);
    for (int clock = 0; clock < 12; clock++) begin
      @(negedge clk);
      if (ready !== 1'b1 || code !== 6'd33) begin
        fail($sformatf("a TARGET glitch moved ON: READY %b, CODE %0d", ready, code));
        break;
      end
    end
    // glitch toward 0 during an upward ramp
    drive_target(6'd60);
    wait_for(SEEN_CODE, 40, LATENCY_CLOCKS + 10, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 40");
    target_glitch(6'd0);
    clocks = 0;
    while (ready !== 1'b1 && clocks < 64 + LATENCY_CLOCKS) begin
      previous = code;
      @(negedge clk);
      clocks++;
      if (code < previous) begin
        fail($sformatf("a TARGET glitch turned the ramp at CODE %0d", previous));
        break;
      end
    end
    if (ready !== 1'b1 || code != 60) fail($sformatf("did not reach ON at 60: READY %b, CODE %0d", ready, code));
    check_power_down();
    end_case();
  endtask

  task automatic case_reset_mid_ramp();
    int clocks;
    begin_case("reset_mid_ramp");
    expect_off();
    drive_target(6'd63);
    drive_en(1'b1);
    wait_for(SEEN_CODE, 25, LATENCY_CLOCKS + BIAS_CLOCKS + 30, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 25");
    drive_reset(1'b0);
    #1.0;
    if ({bias_en, rf_en, code, ready} !== '0) fail("RST_N did not clear the outputs at once");
    repeat (3) @(negedge clk);
    if ({bias_en, rf_en, code, ready} !== '0) fail("the outputs did not stay cleared in reset");
    // EN is still high: a fresh wake-up from OFF
    drive_reset(1'b1);
    check_wake(63);
    check_power_down();
    end_case();
  endtask

  task automatic case_clock_gate();
    int edges, clocks;
    begin_case("clock_gate");
    expect_off();
    drive_target(6'd20);
    repeat (2) @(negedge clk);
    edges = gated_edges;
    repeat (40) @(negedge clk);
    if (gated_edges != edges) fail($sformatf("%0d gated clock edges in OFF with EN low", gated_edges - edges));
    drive_en(1'b1);
    edges = gated_edges;
    repeat (2) @(negedge clk);
    if (gated_edges == edges) fail("the gated clock did not open within 2 clocks of EN");
    check_wake(20);
    check_power_down();
    repeat (2) @(negedge clk);
    edges = gated_edges;
    repeat (40) @(negedge clk);
    if (gated_edges != edges) fail($sformatf("%0d gated clock edges after the ramp down to OFF", gated_edges - edges));
    // closed again after EN low in BIAS
    drive_en(1'b1);
    wait_for(SEEN_BIAS_EN, 1, LATENCY_CLOCKS, clocks);
    if (clocks < 0) fail("BIAS_EN did not rise after EN");
    repeat (10) @(negedge clk);
    drive_en(1'b0);
    wait_for(SEEN_BIAS_EN, 0, LATENCY_CLOCKS, clocks);
    if (clocks < 0) fail("BIAS_EN did not fall after EN");
    repeat (2) @(negedge clk);
    edges = gated_edges;
    repeat (40) @(negedge clk);
    if (gated_edges != edges) fail($sformatf("%0d gated clock edges after BIAS to OFF", gated_edges - edges));
    end_case();
  endtask

  // RUN
  task automatic finish_bench();
    total_failures += clock_failures;
    $display("checks at every clock: %0d failed", clock_failures);
    $display("failures = %0d", total_failures);
    $finish;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    drive_reset(1'b1);
    repeat (2) @(negedge clk);
    checking = 1'b1;
    case_wake_from_off();
    case_en_low_in_bias();
    case_en_low_in_ramp();
    case_en_low_in_on();
    case_en_again_in_down();
    case_target_in_ramp();
    case_target_in_on();
    case_target_glitch();
    case_reset_mid_ramp();
    case_clock_gate();
    finish_bench();
  end

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    begin_case("watchdog");
    fail($sformatf("the bench did not finish within %0d clocks", WATCHDOG_CLOCKS));
    end_case();
    finish_bench();
  end

endmodule
