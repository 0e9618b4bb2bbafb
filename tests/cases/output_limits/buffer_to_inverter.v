// ==============================================================================
// buffer_to_inverter.v
// A buffer driving one inverter input
// ==============================================================================

module buffer_to_inverter (in, out);
  input  in;
  output out;
  wire   middle;
  sky130_fd_sc_hd__buf_8 driver (.A(in), .X(middle));
  sky130_fd_sc_hd__inv_1 load (.A(middle), .Y(out));
endmodule
