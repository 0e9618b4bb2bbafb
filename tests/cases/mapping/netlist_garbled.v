// ==============================================================================
// netlist_garbled.v
// Netlist with a statement the reader does not know
// ==============================================================================

module comparator(a, b, equal);
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  wire [1:0] b;
  output equal;
  wire equal;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_0_)
  );
  always @(*) _1_ = a[1];
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(_0_),
    .Y(equal)
  );
endmodule
