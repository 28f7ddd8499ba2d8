// Registers onto ep12_dfbbp_1

// Reset to 0 through RESET_B
(* techmap_celltype = "$_DFF_PN0_" *)
module ep12_reset_register (input C, input R, input D, output Q);
  ep12_dfbbp_1 _TECHMAP_REPLACE_ (.D(D), .CLK(C), .SET_B(1'b1), .RESET_B(R), .Q(Q), .Q_N());
endmodule

// Reset to 1 through SET_B
(* techmap_celltype = "$_DFF_PN1_" *)
module ep12_set_register (input C, input R, input D, output Q);
  ep12_dfbbp_1 _TECHMAP_REPLACE_ (.D(D), .CLK(C), .SET_B(R), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule
