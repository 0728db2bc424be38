`timescale 1ns/1ps

module pa_sequencer_reset;

  localparam real PERIOD       = 31.25;  // 32 MHz
  localparam int  AFTER_CLOCKS = 80;     // past BIAS and a ramp to TARGET

  // INPUTS AND REGISTERS START UNKNOWN
  // Nothing is initialised: every register of both sequencers and every input starts at X.
  logic       clk;
  logic       rst_n_idle, en_idle;
  logic [5:0] target_idle;
  logic       rst_n_woken, en_woken;
  logic [5:0] target_woken;

  logic [8:0] outputs_idle, outputs_woken;

  // EN low after reset: stays in OFF with its clock gated
  pa_sequencer idle (
    .clk     (clk),
    .rst_n   (rst_n_idle),
    .en      (en_idle),
    .target  (target_idle),
    .bias_en (outputs_idle[8]),
    .rf_en   (outputs_idle[7]),
    .code    (outputs_idle[6:1]),
    .ready   (outputs_idle[0])
  );

  // EN high after reset: wakes up and ramps
  pa_sequencer woken (
    .clk     (clk),
    .rst_n   (rst_n_woken),
    .en      (en_woken),
    .target  (target_woken),
    .bias_en (outputs_woken[8]),
    .rf_en   (outputs_woken[7]),
    .code    (outputs_woken[6:1]),
    .ready   (outputs_woken[0])
  );

  // CLOCK
  initial begin
    #20.3;
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // UNKNOWN OUTPUT BITS
  logic [8:0] unknown_idle  = '0;
  logic [8:0] unknown_woken = '0;
  logic       counting      = 1'b0;
  logic       started_unknown;

  function automatic logic [8:0] unknown_bits(input logic [8:0] outputs);
    for (int bit_index = 0; bit_index < 9; bit_index++)
      unknown_bits[bit_index] = (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
  endfunction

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
    en_woken     = 1'b1;
    target_woken = 6'd21;
    repeat (2) @(posedge clk);
    #21.7;
    rst_n_idle = 1'b1;
    counting   = 1'b1;
    @(posedge clk);
    #6.2;
    rst_n_woken = 1'b1;
    repeat (AFTER_CLOCKS) @(negedge clk);
    counting = 1'b0;
    if (!started_unknown) begin
      $display("FAIL: the outputs were not unknown before reset");
      $finish;
    end
    if (outputs_woken !== {1'b1, 1'b1, 6'd21, 1'b1})
      $display("note: the woken sequencer ended at BIAS_EN RF_EN CODE READY = %b", outputs_woken);
    $display("unknown output bits: idle %b, woken %b", unknown_idle, unknown_woken);
    $display("unknown_outputs = %0d", $countones(unknown_idle) + $countones(unknown_woken));
    $finish;
  end

endmodule
