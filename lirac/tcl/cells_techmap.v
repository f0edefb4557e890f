// Yosys gates from abc -g onto the sg13g2 cells

(* techmap_celltype = "$_NOT_" *)
module lirac_not (input A, output Y);
  sg13g2_inv_4 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// The library has no two-input NAND, so we place nand3_1 with B and C joined.
(* techmap_celltype = "$_NAND_" *)
module lirac_nand (input A, input B, output Y);
  sg13g2_nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(B), .Y(Y));
endmodule

(* techmap_celltype = "$_AOI3_" *)
module lirac_aoi3 (input A, input B, input C, output Y);
  sg13g2_a21oi_2 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

(* techmap_celltype = "$_MUX_" *)
module lirac_mux (input A, input B, input S, output Y);
  sg13g2_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

(* techmap_celltype = "$_XOR_" *)
module lirac_xor (input A, input B, output Y);
  sg13g2_xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
