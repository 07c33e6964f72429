// strip_case's input channel with its ports declared in the module header
module ansi_case (input [1:0] pad_in, output wire [1:0] core_in, output tie_hi, tie_lo);
  wire [1:0] pad_mid;
  bw_esd_sec in_esd_0 (.PAD(pad_in[0]), .CORE(pad_mid[0]));
  bw_esd_sec in_esd_1 (.PAD(pad_in[1]), .CORE(pad_mid[1]));
  bw_buf_8 in_buf_0 (.A(pad_mid[0]), .X(core_in[0]));
  bw_buf_8 in_buf_1 (.A(pad_mid[1]), .X(core_in[1]));
  bw_tiehilo tie_0 (.HI(tie_hi), .LO(tie_lo));
endmodule
