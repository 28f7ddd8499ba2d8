// ep12_dfbbp_1 model, written by epstick.verilog
`timescale 1ns / 1ps
`ifndef EP12_UDP_DFF_PR_L
`define EP12_UDP_DFF_PR_L
primitive ep12_udp_dff_pr_L (Q, CLEAR, PRESET, CLK, D);
  output Q;
  input CLEAR, PRESET, CLK, D;
  reg Q;
  table
  // CLEAR PRESET CLK  D  : Q : Q+
       1     0     ?    ?  : ? : 0 ;
       0     1     ?    ?  : ? : 1 ;
       1     1     ?    ?  : ? : 0 ;
       *     0     ?    ?  : 0 : 0 ;
       0     *     ?    ?  : 1 : 1 ;
      (?0)   0     ?    ?  : ? : - ;
       0    (?0)   ?    ?  : ? : - ;
       ?     0    (01)  0  : ? : 0 ;
       0     ?    (01)  1  : ? : 1 ;
       ?     0     p    0  : 0 : 0 ;
       0     ?     p    1  : 1 : 1 ;
       0     0     n    ?  : ? : - ;
       0     0     ?    *  : ? : - ;
  endtable
endprimitive
`endif

`celldefine
module ep12_dfbbp_1 (D, CLK, SET_B, RESET_B, Q, Q_N, VDD, VSS, VPB, VNB);
  input D;
  input CLK;
  input SET_B;
  input RESET_B;
  output Q;
  output Q_N;
  inout VDD;
  inout VSS;
  inout VPB;
  inout VNB;
  wire next_state = D;
  wire next_state_n = ~next_state;
  wire clocked_on = CLK;
  wire clear = ~RESET_B;
  wire preset = ~SET_B;
  wire IQ, IQN;
  ep12_udp_dff_pr_L iq (IQ, clear, preset, clocked_on, next_state);
  ep12_udp_dff_pr_L iqn (IQN, preset, clear, clocked_on, next_state_n);
  assign Q = IQ;
  assign Q_N = IQN;
endmodule
`endcelldefine
