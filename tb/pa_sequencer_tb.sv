`timescale 1ns/1ps

module pa_sequencer_tb;

  // TIMING
  localparam real PERIOD          = 31.25;  // 32 MHz
  localparam int  BIAS_CLOCKS     = 48;
  localparam int  EN_EDGES        = 3;      // two synchroniser flops, then the state
  localparam int  OVP_EDGES       = 3;      // the same for OVP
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
  logic       ovp    = 1'b0;
  logic       bias_en, rf_en, ready, limit;
  logic [5:0] code;

  pa_sequencer dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .target  (target),
    .ovp     (ovp),
    .bias_en (bias_en),
    .rf_en   (rf_en),
    .code    (code),
    .ready   (ready),
    .limit   (limit)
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

  // DETECTOR SIDE
  // OVP high across exactly `clocks` rising edges, from a point away from the edges.
  task automatic ovp_pulse(input int clocks);
    away_from_edges();
    ovp = 1'b1;
    #(clocks * PERIOD);
    ovp = 1'b0;
  endtask

  // OBSERVATION
  // Icarus 13's $isunknown reads some concatenations as unknown, so the bench tests the reduction XOR.
  function automatic bit unknown(input logic [9:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  localparam int SEEN_BIAS_EN = 0;
  localparam int SEEN_RF_EN   = 1;
  localparam int SEEN_READY   = 2;
  localparam int SEEN_CODE    = 3;
  localparam int SEEN_LIMIT   = 4;

  function automatic int seen(input int what);
    case (what)
      SEEN_BIAS_EN: return (bias_en === 1'bx || bias_en === 1'bz) ? -1 : int'(bias_en);
      SEEN_RF_EN:   return (rf_en === 1'bx || rf_en === 1'bz) ? -1 : int'(rf_en);
      SEEN_READY:   return (ready === 1'bx || ready === 1'bz) ? -1 : int'(ready);
      SEEN_LIMIT:   return (limit === 1'bx || limit === 1'bz) ? -1 : int'(limit);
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
  logic       limit_last = 1'b0;
  logic [5:0] code_last  = '0;
  real        vcasc_last = 0.0;
  int         gated_edges = 0;

  // The input values the sequencer may act on: each is taken once it has been held for its edges.
  logic [5:0] target_taken    = '0;
  logic       en_taken        = 1'b0;
  logic       en_taken_before = 1'b0;  // at the rising edge before
  int         target_held     = TARGET_EDGES;
  int         en_held         = EN_EDGES;

  // OVP may pulse for less than its edges, so the bench samples it as the two flops do.
  logic [1:0] ovp_samples = '0;
  logic       ovp_taken   = 1'b0;

  always @(target) target_held = 0;
  always @(en) en_held = 0;

  always @(posedge clk) begin
    en_taken_before = en_taken;
    if (target_held < TARGET_EDGES) target_held++;
    if (target_held >= TARGET_EDGES) target_taken = target;
    if (en_held < EN_EDGES) en_held++;
    if (en_held >= EN_EDGES) en_taken = en;
    ovp_taken   = ovp_samples[1];
    ovp_samples = {ovp_samples[0], ovp};
  end

  // CEILING
  // The lowest code a back-off reached since EN was last taken low; the goal is the lower of it
  // and TARGET.
  int ceiling_model = 63;

  function automatic int goal_under(input int ceiling);
    return (int'(target_taken) < ceiling) ? int'(target_taken) : ceiling;
  endfunction

  function automatic int toward(input int from, input int goal);
    if (!en_taken) return -1;
    if (goal > from) return 1;
    if (goal < from) return -1;
    return 0;
  endfunction

  always @(posedge dut.gated_clk) gated_edges++;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    int goal_before, goal_after, backed;
    bit backing, limited;
    // RAMP or ON before the edge: RF_EN high with EN taken at the edge before, since EN low leads to DOWN
    backing     = rf_last && en_taken_before && en_taken && ovp_taken;
    backed      = (code_last > 0) ? int'(code_last) - 1 : 0;
    goal_before = goal_under(ceiling_model);
    if (!rst_n || reset_seen || !en_taken) ceiling_model = 63;
    else if (backing && backed < ceiling_model) ceiling_model = backed;
    goal_after = goal_under(ceiling_model);
    limited    = (ceiling_model < int'(target_taken));
    if (checking) begin
      if (unknown({bias_en, rf_en, code, ready, limit})) clock_fail("an output is unknown");
      else begin
        if (!reset_seen) begin
          if (int'(code) > int'(code_last) + 1 || int'(code_last) > int'(code) + 1)
            clock_fail($sformatf("CODE went from %0d to %0d in one clock", code_last, code));
          if ((rf_last && !rf_en) || (bias_last && !bias_en))
            if (code_last != 0) clock_fail($sformatf("an enable fell at CODE %0d", code_last));
          if (rf_last && !rf_en && bias_en) clock_fail("RF_EN fell while BIAS_EN stayed high");
          // one code down a clock while OVP is taken in RAMP or ON
          if (backing && int'(code) != backed)
            clock_fail($sformatf("CODE went from %0d to %0d with OVP taken", code_last, code));
          // no move before the synchronisers and the filter have passed an input on
          if (!backing && rf_last && rf_en && code != code_last
              && int'(code) - int'(code_last) != toward(code_last, goal_before))
            clock_fail($sformatf("CODE went from %0d to %0d with EN %b, TARGET %0d and ceiling %0d taken",
                                 code_last, code, en_taken, target_taken, ceiling_model));
          if (ready_last && !ready && en_taken && goal_before == code_last)
            clock_fail("READY fell before a change of EN or TARGET was taken");
          if (bias_last != bias_en && bias_en != en_taken)
            clock_fail($sformatf("BIAS_EN went to %b before EN was taken", bias_en));
          if (!rf_last && rf_en && !en_taken) clock_fail("RF_EN rose before EN was taken");
          if (rf_last && rf_en && (vcasc - vcasc_last > 1.01 * LSB || vcasc_last - vcasc > 1.01 * LSB))
            clock_fail($sformatf("VCASC stepped by %0.1f mV in one clock", (vcasc - vcasc_last) * 1e3));
          if (!rf_last && rf_en && (vcasc - VT_REP - code * LSB > LSB / 2 || VT_REP + code * LSB - vcasc > LSB / 2))
            clock_fail($sformatf("VCASC %0.3f V not settled when RF_EN rose", vcasc));
          // while TARGET's samples disagree LIMIT may hold
          if (limit != limited && !(target_held < TARGET_EDGES && limit == limit_last))
            clock_fail($sformatf("LIMIT %b with ceiling %0d and TARGET %0d taken", limit, ceiling_model,
                                 target_taken));
        end
        if (rf_en && !bias_en) clock_fail("RF_EN high while BIAS_EN is low");
        if (!rf_en && code != 0) clock_fail($sformatf("CODE %0d with RF_EN low", code));
        if (ready && !rf_en) clock_fail("READY high while RF_EN is low");
        if (limit && !rf_en) clock_fail("LIMIT high while RF_EN is low");
        if (ready && code != goal_after)
          clock_fail($sformatf("READY at CODE %0d with TARGET %0d and ceiling %0d", code, target_taken,
                               ceiling_model));
      end
    end
    code_last  = code;
    rf_last    = rf_en;
    bias_last  = bias_en;
    ready_last = ready;
    limit_last = limit;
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

  // ON at goal for clocks, LIMIT at limited (-1 for either)
  task automatic check_holds(input int goal, input int clocks, input int limited = 0);
    repeat (clocks) begin
      @(negedge clk);
      if (ready !== 1'b1 || code !== goal[5:0]) begin
        fail($sformatf("left ON at CODE %0d: READY %b, CODE %0d", goal, ready, code));
        return;
      end
      if (limited >= 0 && limit !== limited[0]) begin
        fail($sformatf("LIMIT %b in ON at CODE %0d, not %0d", limit, code, limited));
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

  // EN back before the ramp down ended: RF_EN stays high to ON at goal; gives the lowest CODE
  task automatic check_return_to(input int goal, output int lowest);
    int clocks;
    lowest = code;
    clocks = 0;
    while (ready !== 1'b1 && clocks < 64 + LATENCY_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (rf_en !== 1'b1) begin
        fail("RF_EN fell after EN returned");
        break;
      end
      if (code < lowest) lowest = code;
    end
    if (ready !== 1'b1 || code != goal)
      fail($sformatf("did not return to ON at %0d: READY %b, CODE %0d", goal, ready, code));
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
    if (limit !== 1'b0) fail("LIMIT still high after RF_EN fell");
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
    check_return_to(50, lowest);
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

  // OVERVOLTAGE CASES
  // OVP raised across k rising edges: two edges pass the synchroniser, then CODE steps down one
  // a clock for k clocks, and RAMP goes to ON a clock after the last step.

  // READY high at every clock for clocks
  task automatic check_ready_stays(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      if (ready !== 1'b1) begin
        fail($sformatf("READY fell at CODE %0d during a back-off in ON", code));
        return;
      end
    end
  endtask

  // OVP across k edges in ON: READY stays high, then ON k codes lower with LIMIT high
  task automatic trip_in_on(input int clocks);
    int start;
    start = code;
    fork
      ovp_pulse(clocks);
      check_ready_stays(OVP_EDGES + clocks);
    join
    check_holds(start - clocks, 8, 1);
  endtask

  task automatic case_trip_in_ramp();
    int clocks;
    begin_case("trip_in_ramp");
    expect_off();
    drive_target(6'd63);
    drive_en(1'b1);
    wait_for(SEEN_CODE, 30, LATENCY_CLOCKS + BIAS_CLOCKS + 35, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 30");
    // from 30: up to 32 through the synchroniser, then down 5 to 27
    ovp_pulse(5);
    wait_for(SEEN_READY, 1, LATENCY_CLOCKS, clocks);
    if (clocks != OVP_EDGES) fail($sformatf("READY rose %0d clocks after OVP fell, not %0d", clocks, OVP_EDGES));
    if (code !== 6'd27) fail($sformatf("ON at CODE %0d after the back-off, not 27", code));
    check_holds(27, 8, 1);
    check_power_down();
    // EN low cleared the ceiling
    wake(63);
    check_power_down();
    end_case();
  endtask

  task automatic case_trip_in_on();
    begin_case("trip_in_on");
    wake(50);
    trip_in_on(4);
    trip_in_on(2);
    if (code !== 6'd44) fail($sformatf("ON at CODE %0d after two back-offs from 50, not 44", code));
    check_power_down();
    end_case();
  endtask

  task automatic case_target_while_limited();
    begin_case("target_while_limited");
    wake(50);
    trip_in_on(5);
    // raised: CODE stays at the ceiling, ON
    drive_target(6'd60);
    check_holds(45, LATENCY_CLOCKS + 8, 1);
    // lowered below the ceiling: down to it, LIMIT falls
    drive_target(6'd40);
    check_ramp_to(40);
    check_holds(40, 4, 0);
    // raised again: up to the ceiling only
    drive_target(6'd63);
    check_ramp_to(45);
    check_holds(45, 8, 1);
    // equal to the ceiling: LIMIT falls, ON stays
    drive_target(6'd45);
    check_holds(45, LATENCY_CLOCKS, -1);
    check_holds(45, 4, 0);
    check_power_down();
    end_case();
  endtask

  task automatic case_en_toggle_clears();
    int lowest;
    begin_case("en_toggle_clears");
    wake(60);
    trip_in_on(6);
    drive_en(1'b0);
    repeat (EN_EDGES + 2) @(negedge clk);
    if (limit !== 1'b0) fail("LIMIT stayed high with EN low");
    drive_en(1'b1);
    check_return_to(60, lowest);
    check_holds(60, 8, 0);
    check_power_down();
    end_case();
  endtask

  task automatic case_ovp_whole_ramp();
    int clocks;
    begin_case("ovp_whole_ramp");
    expect_off();
    drive_target(6'd40);
    away_from_edges();
    ovp = 1'b1;
    repeat (2) @(negedge clk);
    drive_en(1'b1);
    wait_for(SEEN_BIAS_EN, 1, LATENCY_CLOCKS, clocks);
    if (clocks < 0) fail("BIAS_EN did not rise after EN");
    wait_for(SEEN_RF_EN, 1, BIAS_CLOCKS + 4, clocks);
    if (clocks != BIAS_CLOCKS) fail($sformatf("BIAS lasted %0d clocks with OVP high, not %0d", clocks, BIAS_CLOCKS));
    // CODE held at 0 in RAMP; LIMIT from the first RAMP clock
    for (int clock = 1; clock <= 70; clock++) begin
      @(negedge clk);
      if (code !== 6'd0 || ready !== 1'b0 || limit !== 1'b1) begin
        fail($sformatf("with OVP high in RAMP: CODE %0d, READY %b, LIMIT %b", code, ready, limit));
        break;
      end
    end
    away_from_edges();
    ovp = 1'b0;
    wait_for(SEEN_READY, 1, LATENCY_CLOCKS, clocks);
    if (clocks != OVP_EDGES) fail($sformatf("READY rose %0d clocks after OVP fell, not %0d", clocks, OVP_EDGES));
    check_holds(0, 8, 1);
    check_power_down();
    end_case();
  endtask

  task automatic case_ovp_pulsing();
    int clocks, previous, lowest;
    logic on_seen;
    begin_case("ovp_pulsing");
    expect_off();
    drive_target(6'd63);
    drive_en(1'b1);
    wait_for(SEEN_CODE, 40, LATENCY_CLOCKS + BIAS_CLOCKS + 45, clocks);
    if (clocks < 0) fail("the ramp never reached CODE 40");
    lowest  = 63;  // lowest CODE after a step down
    on_seen = 1'b0;
    // seeded pulses of 3 to 80 ns, some between two rising edges, 60 to 600 ns apart
    fork
      repeat (12) begin
        #(60.0 + ($unsigned($random(seed)) % 540));
        away_from_edges();
        ovp = 1'b1;
        #(3.0 + ($unsigned($random(seed)) % 77));
        away_from_edges();
        ovp = 1'b0;
      end
      // once ON, READY stays high
      repeat (12 * 680 / 31 + 8 + OVP_EDGES + 1) begin
        previous = code;
        @(negedge clk);
        if (code < previous && code < lowest) lowest = code;
        if (ready === 1'b1) on_seen = 1'b1;
        else if (on_seen) fail($sformatf("READY fell at CODE %0d with OVP pulsing", code));
      end
    join
    if (lowest == 63) fail("no pulse was taken");
    check_holds(lowest, 8, 1);
    check_power_down();
    end_case();
  endtask

  // DOWN with OVP high: one code a clock from start - 1, LIMIT low
  task automatic check_steps_down(input int start, input int clocks);
    for (int clock = 1; clock <= clocks; clock++) begin
      @(negedge clk);
      if (int'(code) != start - clock || limit !== 1'b0 || rf_en !== 1'b1) begin
        fail($sformatf("with OVP high in DOWN: CODE %0d, LIMIT %b, RF_EN %b", code, limit, rf_en));
        break;
      end
    end
  endtask

  task automatic case_ovp_in_down();
    int clocks, lowest;
    begin_case("ovp_in_down");
    wake(50);
    drive_en(1'b0);
    wait_for(SEEN_CODE, 40, LATENCY_CLOCKS + 15, clocks);
    if (clocks < 0) fail("the ramp down never reached CODE 40");
    // one code a clock as without OVP
    fork
      ovp_pulse(10);
      check_steps_down(40, 12);
    join
    // EN back in DOWN with OVP gone: no ceiling
    drive_en(1'b1);
    check_return_to(50, lowest);
    check_holds(50, 4, 0);
    // OVP high through the whole ramp down: one code a clock to OFF
    drive_en(1'b0);
    wait_for(SEEN_CODE, 48, LATENCY_CLOCKS + 2, clocks);
    if (clocks < 0) fail("the ramp down never reached CODE 48");
    away_from_edges();
    ovp = 1'b1;
    check_steps_down(48, 48);
    wait_for(SEEN_RF_EN, 0, 2, clocks);
    if (clocks != 1) fail($sformatf("RF_EN fell %0d clocks after CODE reached 0 with OVP high, not 1", clocks));
    away_from_edges();
    ovp = 1'b0;
    end_case();
  endtask

  task automatic case_ovp_in_off_and_bias();
    int edges;
    begin_case("ovp_in_off_and_bias");
    expect_off();
    drive_target(6'd30);
    repeat (2) @(negedge clk);
    edges = gated_edges;
    fork
      ovp_pulse(40);
      repeat (42) begin
        @(negedge clk);
        if ({bias_en, rf_en, code, ready, limit} !== '0) fail("an output moved with OVP high in OFF");
      end
    join
    if (gated_edges != edges) fail($sformatf("%0d gated clock edges with OVP high in OFF", gated_edges - edges));
    // OVP high from the 5th to the 35th clock of BIAS
    drive_en(1'b1);
    fork
      check_wake(30);
      begin
        wait (bias_en === 1'b1);
        repeat (5) @(negedge clk);
        ovp_pulse(30);
      end
    join
    check_power_down();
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
    case_trip_in_ramp();
    case_trip_in_on();
    case_target_while_limited();
    case_en_toggle_clears();
    case_ovp_whole_ramp();
    case_ovp_pulsing();
    case_ovp_in_down();
    case_ovp_in_off_and_bias();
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
