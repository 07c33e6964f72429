module assign_case (pad_in, core_in);
  input pad_in;
  output core_in;
  assign core_in = pad_in;
endmodule
