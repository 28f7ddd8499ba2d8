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
  wire enabled = ~clear & ~preset;
  specify
    (posedge CLK => (Q +: D)) = (0.2920, 0.2780);
    (negedge SET_B => (Q -: SET_B)) = (0.4633);
    (negedge RESET_B => (Q +: RESET_B)) = (0.4420);
    (posedge CLK => (Q_N -: D)) = (0.3880, 0.3862);
    (negedge SET_B => (Q_N +: SET_B)) = (0.1729);
    (negedge RESET_B => (Q_N -: RESET_B)) = (0.5899);
    $width(posedge CLK &&& enabled, 0.2062);
    $width(negedge CLK &&& enabled, 0.5486);
    $width(negedge SET_B, 0.2992);
    $width(negedge RESET_B, 0.4561);
    $setuphold(posedge CLK &&& enabled, posedge D, 0.1048, -0.0662);
    $setuphold(posedge CLK &&& enabled, negedge D, 0.3374, -0.1434);
    $recrem(posedge RESET_B, posedge CLK, -0.1127, 0.1862);
    $recrem(posedge SET_B, posedge CLK, 0.0647, 0.1041);
  endspecify
  assign Q = IQ;
  assign Q_N = IQN;
endmodule
`endcelldefine
