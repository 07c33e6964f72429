module positional_case (pad_in, core_in);
  input pad_in;
  output core_in;
  bw_buf_8 in_buf_0 (pad_in, core_in);
endmodule
