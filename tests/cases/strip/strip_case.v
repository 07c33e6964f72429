// A small strip of the first-release cells, for the strip netlist check's tests
`timescale 1ns/1ps

module strip_case (pad_in, core_in, core_out, pad_out, tie_hi, tie_lo, hv_hi);
  input [2:0] pad_in;
  output [2:0] core_in;
  input [1:0] core_out;
  output [1:0] pad_out;
  output tie_hi, tie_lo;
  output hv_hi;

  wire [2:0] pad_mid;
  wire [1:0] out_mid;

  /* pad-side inputs */
  bw_esd_sec in_esd_0 (.PAD(pad_in[0]), .CORE(pad_mid[0]));
  bw_esd_sec in_esd_1 (.PAD(pad_in[1]), .CORE(pad_mid[1]));
  bw_esd_sec in_esd_2 (.PAD(pad_in[2]), .CORE(pad_mid[2]));
  bw_buf_8 in_buf_0 (.A(pad_mid[0]), .X(core_in[0]));
  bw_buf_8 in_buf_1 (.A(pad_mid[1]), .X(core_in[1]));
  bw_buf_8 in_buf_2 (.A(pad_mid[2]), .X(core_in[2]));

  /* core outputs */
  bw_inv_8 out_inv_a_0 (.A(core_out[0]), .Y(out_mid[0]));
  bw_inv_8 out_inv_a_1 (.A(core_out[1]), .Y(out_mid[1]));
  bw_inv_8 out_inv_b_0 (.A(out_mid[0]), .Y(pad_out[0]));
  bw_inv_8 out_inv_b_1 (.A(out_mid[1]), .Y(pad_out[1]));

  // constant levels, one of them in the 3.3 V rows
  bw_tiehilo tie_0 (.HI(tie_hi), .LO(tie_lo));
  bw_tiehilo hv_tie_0 (.HI(hv_hi), .LO());
endmodule
