// bw_strip: the first-release protection strip, with instances named by channel

module bw_strip (PAD_IN, CORE_IN, CORE_OUT, PAD_OUT, TIE_HI, TIE_LO);
  input  [7:0] PAD_IN;
  output [7:0] CORE_IN;
  input  [7:0] CORE_OUT;
  output [7:0] PAD_OUT;
  output TIE_HI;
  output TIE_LO;

  wire [7:0] in_protected;
  wire [7:0] out_inverted;

  // pad to core: secondary protection, then a buffer
  bw_esd_sec in_esd_0 (.PAD(PAD_IN[0]), .CORE(in_protected[0]));
  bw_buf_8 in_buf_0 (.A(in_protected[0]), .X(CORE_IN[0]));
  bw_esd_sec in_esd_1 (.PAD(PAD_IN[1]), .CORE(in_protected[1]));
  bw_buf_8 in_buf_1 (.A(in_protected[1]), .X(CORE_IN[1]));
  bw_esd_sec in_esd_2 (.PAD(PAD_IN[2]), .CORE(in_protected[2]));
  bw_buf_8 in_buf_2 (.A(in_protected[2]), .X(CORE_IN[2]));
  bw_esd_sec in_esd_3 (.PAD(PAD_IN[3]), .CORE(in_protected[3]));
  bw_buf_8 in_buf_3 (.A(in_protected[3]), .X(CORE_IN[3]));
  bw_esd_sec in_esd_4 (.PAD(PAD_IN[4]), .CORE(in_protected[4]));
  bw_buf_8 in_buf_4 (.A(in_protected[4]), .X(CORE_IN[4]));
  bw_esd_sec in_esd_5 (.PAD(PAD_IN[5]), .CORE(in_protected[5]));
  bw_buf_8 in_buf_5 (.A(in_protected[5]), .X(CORE_IN[5]));
  bw_esd_sec in_esd_6 (.PAD(PAD_IN[6]), .CORE(in_protected[6]));
  bw_buf_8 in_buf_6 (.A(in_protected[6]), .X(CORE_IN[6]));
  bw_esd_sec in_esd_7 (.PAD(PAD_IN[7]), .CORE(in_protected[7]));
  bw_buf_8 in_buf_7 (.A(in_protected[7]), .X(CORE_IN[7]));

  // core to pad: an antenna diode on the long route from the core, then two inverters
  bw_antenna out_ant_0 (.A(CORE_OUT[0]));
  bw_inv_8 out_inv_a_0 (.A(CORE_OUT[0]), .Y(out_inverted[0]));
  bw_inv_8 out_inv_b_0 (.A(out_inverted[0]), .Y(PAD_OUT[0]));
  bw_antenna out_ant_1 (.A(CORE_OUT[1]));
  bw_inv_8 out_inv_a_1 (.A(CORE_OUT[1]), .Y(out_inverted[1]));
  bw_inv_8 out_inv_b_1 (.A(out_inverted[1]), .Y(PAD_OUT[1]));
  bw_antenna out_ant_2 (.A(CORE_OUT[2]));
  bw_inv_8 out_inv_a_2 (.A(CORE_OUT[2]), .Y(out_inverted[2]));
  bw_inv_8 out_inv_b_2 (.A(out_inverted[2]), .Y(PAD_OUT[2]));
  bw_antenna out_ant_3 (.A(CORE_OUT[3]));
  bw_inv_8 out_inv_a_3 (.A(CORE_OUT[3]), .Y(out_inverted[3]));
  bw_inv_8 out_inv_b_3 (.A(out_inverted[3]), .Y(PAD_OUT[3]));
  bw_antenna out_ant_4 (.A(CORE_OUT[4]));
  bw_inv_8 out_inv_a_4 (.A(CORE_OUT[4]), .Y(out_inverted[4]));
  bw_inv_8 out_inv_b_4 (.A(out_inverted[4]), .Y(PAD_OUT[4]));
  bw_antenna out_ant_5 (.A(CORE_OUT[5]));
  bw_inv_8 out_inv_a_5 (.A(CORE_OUT[5]), .Y(out_inverted[5]));
  bw_inv_8 out_inv_b_5 (.A(out_inverted[5]), .Y(PAD_OUT[5]));
  bw_antenna out_ant_6 (.A(CORE_OUT[6]));
  bw_inv_8 out_inv_a_6 (.A(CORE_OUT[6]), .Y(out_inverted[6]));
  bw_inv_8 out_inv_b_6 (.A(out_inverted[6]), .Y(PAD_OUT[6]));
  bw_antenna out_ant_7 (.A(CORE_OUT[7]));
  bw_inv_8 out_inv_a_7 (.A(CORE_OUT[7]), .Y(out_inverted[7]));
  bw_inv_8 out_inv_b_7 (.A(out_inverted[7]), .Y(PAD_OUT[7]));

  // rail clamps of VDD, one at each end of the 1.2 V rows (block/tapcell.tcl places them)
  bw_clamp_rc vdd_clamp_0 ();
  bw_clamp_rc vdd_clamp_1 ();

  // rail clamps of VDDH, in the 3.3 V domain (block/domain.tcl)
  bw_clamp_gghv vddh_clamp_0 ();
  bw_clamp_gghv vddh_clamp_1 ();

  // constant levels
  bw_tiehilo tie (.HI(TIE_HI), .LO(TIE_LO));
endmodule
