// ep12_sdfbbp_1 model, written by epstick.verilog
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
  wire next_state = (D&~SCE)|(SCD&SCE);
  wire next_state_n = ~next_state;
  wire clocked_on = CLK;
  wire clear = ~RESET_B;
  wire preset = ~SET_B;
  wire IQ, IQN;
  ep12_udp_dff_pr_L iq (IQ, clear, preset, clocked_on, next_state);
  ep12_udp_dff_pr_L iqn (IQN, preset, clear, clocked_on, next_state_n);
  wire enabled = ~clear & ~preset;
  specify
    (posedge CLK => (Q +: D)) = (0.4910, 0.4148);
    (negedge SET_B => (Q -: SET_B)) = (0.5780);
    (negedge RESET_B => (Q +: RESET_B)) = (0.4441);
    (posedge CLK => (Q_N -: D)) = (0.6573, 0.6911);
    (negedge SET_B => (Q_N +: SET_B)) = (0.2602);
    (negedge RESET_B => (Q_N -: RESET_B)) = (0.6740);
    $width(posedge CLK &&& enabled, 0.3767);
    $width(negedge CLK &&& enabled, 0.4341);
    $width(negedge SET_B, 0.3967);
    $width(negedge RESET_B, 0.4576);
    $setuphold(posedge CLK &&& enabled, posedge D, 0.1383, 0.0541);
    $setuphold(posedge CLK &&& enabled, negedge D, 0.2063, -0.0860);
    $recrem(posedge RESET_B, posedge CLK, -0.0827, 0.1439);
    $setuphold(posedge CLK &&& enabled, posedge SCD, 0.1473, 0.0476);
    $setuphold(posedge CLK &&& enabled, negedge SCD, 0.1969, -0.0782);
    $setuphold(posedge CLK &&& enabled, posedge SCE, 0.2084, -0.0367);
    $setuphold(posedge CLK &&& enabled, negedge SCE, 0.3429, -0.0786);
    $recrem(posedge SET_B, posedge CLK, -0.2372, 0.2995);
  endspecify
  assign Q = IQ;
  assign Q_N = IQN;
endmodule
`endcelldefine
