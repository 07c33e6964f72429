module two_instances_in_one_case (pad_in, core_in);
  input [1:0] pad_in;
  output [1:0] core_in;
  bw_buf_8 in_buf_0 (.A(pad_in[0]), .X(core_in[0])), in_buf_1 (.A(pad_in[1]), .X(core_in[1]));
endmodule
