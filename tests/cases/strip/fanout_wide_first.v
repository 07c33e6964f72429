// a tie net of three endpoints declared before a net of two
module fanout_case (pad_out);
  output pad_out;
  wire wide;
  wire narrow;
  bw_tiehilo tie_0 (.HI(wide), .LO());
  bw_inv_8 out_inv_a_0 (.A(wide), .Y(narrow));
  bw_inv_8 out_inv_a_1 (.A(wide), .Y());
  bw_inv_8 out_inv_b_0 (.A(narrow), .Y(pad_out));
endmodule
