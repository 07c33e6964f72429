module constant_case (core_in);
  output core_in;
  bw_buf_8 in_buf_0 (.A(1'b0), .X(core_in));
endmodule
