module escaped_case (pad_in, core_in);
  input pad_in;
  output core_in;
  bw_buf_8 \in_buf[0] (.A(pad_in), .X(core_in));
endmodule
