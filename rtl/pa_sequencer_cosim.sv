// Presents pa_sequencer to ngspice's d_cosim as one input vector and one output vector.
`timescale 1ns/1ps

module pa_sequencer_cosim (
  input  logic [9:0] inputs,   // CLK RST_N EN OVP TARGET5..TARGET0, most significant first
  output logic [9:0] outputs   // BIAS_EN RF_EN CODE5..CODE0 READY LIMIT
);

  pa_sequencer sequencer (
    .clk     (inputs[9]),
    .rst_n   (inputs[8]),
    .en      (inputs[7]),
    .ovp     (inputs[6]),
    .target  (inputs[5:0]),
    .bias_en (outputs[9]),
    .rf_en   (outputs[8]),
    .code    (outputs[7:2]),
    .ready   (outputs[1]),
    .limit   (outputs[0])
  );

endmodule
