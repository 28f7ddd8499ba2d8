// Gate-level map onto ep12_inv_1 and ep12_a21oi_1

module \$_NOT_ (input A, output Y);
  ep12_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// NAND: an a21oi with B1 held low; hilomap later gives the constant to ep12_tie
module \$_NAND_ (input A, input B, output Y);
  ep12_a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(1'b0), .Y(Y));
endmodule

// NOR: an a21oi with A1 and A2 joined
module \$_NOR_ (input A, input B, output Y);
  ep12_a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(B), .Y(Y));
endmodule
