// ==============================================================================
// netlist_mapped.v
// Mapped netlist of two Liberty cells
// ==============================================================================

module comparator(a, b, equal, match);
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  wire [1:0] b;
  output equal;
  wire equal;
  output [1:0] match;
  wire [1:0] match;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(_0_),
    .Y(equal)
  );
  assign match = { _1_, 1'h0 };
endmodule
