// Gives the synthesised sequencer the scalar ports and supplies of its SPICE subcircuit.
`timescale 1ns/1ps

module pa_sequencer_cells (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic OVP,
  input  logic TARGET0,
  input  logic TARGET1,
  input  logic TARGET2,
  input  logic TARGET3,
  input  logic TARGET4,
  input  logic TARGET5,
  output logic BIAS_EN,
  output logic RF_EN,
  output logic CODE0,
  output logic CODE1,
  output logic CODE2,
  output logic CODE3,
  output logic CODE4,
  output logic CODE5,
  output logic READY,
  output logic LIMIT,
  inout  wire  VDD,   // cell supplies, joined after mapping
  inout  wire  VSS
);

  pa_sequencer sequencer (
    .clk     (CLK),
    .rst_n   (RST_N),
    .en      (EN),
    .target  ({TARGET5, TARGET4, TARGET3, TARGET2, TARGET1, TARGET0}),
    .ovp     (OVP),
    .bias_en (BIAS_EN),
    .rf_en   (RF_EN),
    .code    ({CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
    .ready   (READY),
    .limit   (LIMIT)
  );

endmodule
