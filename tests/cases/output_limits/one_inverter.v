// ==============================================================================
// one_inverter.v
// One inverter driving an output port
// ==============================================================================

module one_inverter (in, out);
  input  in;
  output out;
  sky130_fd_sc_hd__inv_1 driver (.A(in), .Y(out));
endmodule
