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
    (posedge CLK => (Q +: D)) = (0.2982, 0.2627);
    (negedge SET_B => (Q -: SET_B)) = (0.4285);
    (negedge RESET_B => (Q +: RESET_B)) = (0.4283);
    (posedge CLK => (Q_N -: D)) = (0.3590, 0.3783);
    (negedge SET_B => (Q_N +: SET_B)) = (0.1596);
    (negedge RESET_B => (Q_N -: RESET_B)) = (0.5506);
    $width(posedge CLK &&& enabled, 0.1966);
    $width(negedge CLK &&& enabled, 0.6631);
    $width(negedge SET_B, 0.2783);
    $width(negedge RESET_B, 0.4318);
    $setuphold(posedge CLK &&& enabled, posedge D, 0.1844, -0.1353);
    $setuphold(posedge CLK &&& enabled, negedge D, 0.6469, -0.4338);
    $recrem(posedge RESET_B, posedge CLK, -0.1173, 0.1829);
    $setuphold(posedge CLK &&& enabled, posedge SCD, 0.1954, -0.1464);
    $setuphold(posedge CLK &&& enabled, negedge SCD, 0.7192, -0.4997);
    $setuphold(posedge CLK &&& enabled, posedge SCE, 0.7764, -0.1333);
    $setuphold(posedge CLK &&& enabled, negedge SCE, 0.6191, -0.2973);
    $recrem(posedge SET_B, posedge CLK, 0.0659, 0.1035);
  endspecify
  assign Q = IQ;
  assign Q_N = IQN;
endmodule
`endcelldefine
