// Scan registers onto ep12_sdfbbp_1

// Clear through RESET_B, scan data on SCD
(* techmap_celltype = "scan_register" *)
module ep12_scan_register (input clk, input rst_n, input scan_en, input scan_d, input d, output q);
  ep12_sdfbbp_1 _TECHMAP_REPLACE_ (.D(d), .SCD(scan_d), .SCE(scan_en), .CLK(clk), .SET_B(1'b1),
                                   .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
