`timescale 1ns/1ps

module pa_sequencer_reset;

  localparam real PERIOD       = 31.25;  // 32 MHz
  localparam int  AFTER_CLOCKS = 80;     // past BIAS, a ramp and a back-off

  // INPUTS AND REGISTERS START UNKNOWN
  // Nothing is initialised: every register of both sequencers and every input starts at X.
  logic       clk;
  logic       rst_n_idle, en_idle, ovp_idle;
  logic [5:0] target_idle;
  logic       rst_n_woken, en_woken, ovp_woken;
  logic [5:0] target_woken;

  logic [9:0] outputs_idle, outputs_woken;

  // EN low after reset, OVP high: stays in OFF with its clock gated
  pa_sequencer idle (
    .clk     (clk),
    .rst_n   (rst_n_idle),
    .en      (en_idle),
    .target  (target_idle),
    .ovp     (ovp_idle),
    .bias_en (outputs_idle[9]),
    .rf_en   (outputs_idle[8]),
    .code    (outputs_idle[7:2]),
    .ready   (outputs_idle[1]),
    .limit   (outputs_idle[0])
  );

  // EN high after reset: wakes up, ramps and backs off
  pa_sequencer woken (
    .clk     (clk),
    .rst_n   (rst_n_woken),
    .en      (en_woken),
    .target  (target_woken),
    .ovp     (ovp_woken),
    .bias_en (outputs_woken[9]),
    .rf_en   (outputs_woken[8]),
    .code    (outputs_woken[7:2]),
    .ready   (outputs_woken[1]),
    .limit   (outputs_woken[0])
  );

  // CLOCK
  initial begin
    #20.3;
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // UNKNOWN OUTPUT BITS
  logic [9:0] unknown_idle  = '0;
  logic [9:0] unknown_woken = '0;
  logic       counting      = 1'b0;
  logic       started_unknown;
  int         registers_in_reset;

  function automatic logic [9:0] unknown_bits(input logic [9:0] outputs);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      unknown_bits[bit_index] = (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
  endfunction

  // REGISTERS IN RESET
  // A register that only an internal path defines, as the ceiling through EN low, shows at no
  // output, so each flip-flop of both sequencers must be known while RST_N is low.
  function automatic int unknown_registers(input logic [46:0] registers);
    unknown_registers = 0;
    for (int bit_index = 0; bit_index < 47; bit_index++)
      if (registers[bit_index] !== 1'b0 && registers[bit_index] !== 1'b1) unknown_registers++;
  endfunction

  `define REGISTERS(dut) {dut.state, dut.count, dut.code, dut.ceiling, dut.bias_en, dut.rf_en, dut.ready, \
    dut.limit, dut.en_sync, dut.ovp_sync, dut.target_meta, dut.target_sync, dut.target_last}

  always @(negedge clk)
    if (counting) begin
      unknown_idle  |= unknown_bits(outputs_idle);
      unknown_woken |= unknown_bits(outputs_woken);
    end

  // SEQUENCE
  // RST_N leaves X for 0 before the first clock edge: an edge with RST_N unknown would take the
  // else branch and define the registers without the reset.
  initial begin
    #5.0;
    // every output unknown before reset, or the test shows nothing
    started_unknown = (&unknown_bits(outputs_idle)) && (&unknown_bits(outputs_woken));
    rst_n_idle  = 1'b0;
    #3.3;
    rst_n_woken = 1'b0;
    // the clock runs in reset with the inputs still unknown
    repeat (4) @(posedge clk);
    // defined inputs, then release away from the edges: idle in the low phase, woken in the high
    #4.9;
    en_idle      = 1'b0;
    target_idle  = 6'd0;
    ovp_idle     = 1'b1;
    en_woken     = 1'b1;
    target_woken = 6'd21;
    ovp_woken    = 1'b0;
    repeat (2) @(posedge clk);
    #21.7;
    registers_in_reset = unknown_registers(`REGISTERS(idle)) + unknown_registers(`REGISTERS(woken));
    rst_n_idle = 1'b1;
    counting   = 1'b1;
    @(posedge clk);
    #6.2;
    rst_n_woken = 1'b1;
    // OVP across 3 edges in the ramp: CODE 12 up to 14, then down to 11
    for (int clock = 0; clock < AFTER_CLOCKS && outputs_woken[7:2] !== 6'd12; clock++) @(negedge clk);
    #5.0;
    ovp_woken = 1'b1;
    #(3 * PERIOD);
    ovp_woken = 1'b0;
    repeat (AFTER_CLOCKS - 64) @(negedge clk);
    counting = 1'b0;
    if (!started_unknown) begin
      $display("FAIL: the outputs were not unknown before reset");
      $finish;
    end
    if (registers_in_reset != 0) begin
      $display("FAIL: %0d register bits unknown in reset", registers_in_reset);
      $finish;
    end
    if (outputs_woken !== {1'b1, 1'b1, 6'd11, 1'b1, 1'b1})
      $display("note: the woken sequencer ended at BIAS_EN RF_EN CODE READY LIMIT = %b", outputs_woken);
    $display("unknown output bits: idle %b, woken %b", unknown_idle, unknown_woken);
    $display("unknown_outputs = %0d", $countones(unknown_idle) + $countones(unknown_woken));
    $finish;
  end

endmodule
