module out_of_range_case (pad_in, core_in);
  input [1:0] pad_in;
  output core_in;
  bw_buf_8 in_buf_0 (.A(pad_in[2]), .X(core_in));
endmodule
