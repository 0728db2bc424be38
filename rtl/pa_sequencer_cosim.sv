// Presents pa_sequencer to ngspice's d_cosim as one input vector and one output vector.
`timescale 1ns/1ps

module pa_sequencer_cosim (
  input  logic [8:0] inputs,   // CLK RST_N EN TARGET5..TARGET0, most significant first
  output logic [8:0] outputs   // BIAS_EN RF_EN CODE5..CODE0 READY
);

  pa_sequencer sequencer (
    .clk     (inputs[8]),
    .rst_n   (inputs[7]),
    .en      (inputs[6]),
    .target  (inputs[5:0]),
    .bias_en (outputs[8]),
    .rf_en   (outputs[7]),
    .code    (outputs[6:1]),
    .ready   (outputs[0])
  );

endmodule
