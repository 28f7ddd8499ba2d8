// Deliberately wrong model of ep12_sdfbbp_1, kept to prove that tests/test_release_orders.py catches it.
// Set and reset wake the model only on their falling edges, so releasing one of two asserted
// inputs leaves the state where both asserted put it, instead of giving the other input's state.
`timescale 1ns / 1ps
module ep12_sdfbbp_1 (D, SCD, SCE, CLK, SET_B, RESET_B, Q, Q_N, VDD, VSS, VPB, VNB);
  input D;
  input SCD;
  input SCE;
  input CLK;
  input SET_B;
  input RESET_B;
  output Q;
  output Q_N;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  reg IQ, IQN;
  wire next_state = SCE ? SCD : D;

  always @(posedge CLK or negedge SET_B or negedge RESET_B)
    if (!SET_B && !RESET_B) {IQ, IQN} <= 2'b00;
    else if (!RESET_B) {IQ, IQN} <= 2'b01;
    else if (!SET_B) {IQ, IQN} <= 2'b10;
    else {IQ, IQN} <= {next_state, !next_state};

  assign Q = IQ;
  assign Q_N = IQN;
endmodule
