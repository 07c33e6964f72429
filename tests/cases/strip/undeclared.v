module undeclared_case (pad_in, core_in);
  input pad_in;
  output core_in;
  bw_esd_sec in_esd_0 (.PAD(pad_in), .CORE(pad_mid));
  bw_buf_8 in_buf_0 (.A(pad_mid), .X(core_in));
endmodule
