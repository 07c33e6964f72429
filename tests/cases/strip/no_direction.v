module no_direction_case (pad_in, core_in);
  input pad_in;
  bw_buf_8 in_buf_0 (.A(pad_in), .X());
endmodule
