// ==============================================================================
// netlist_empty.v
// Netlist with no cell instance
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
  assign equal = 1'h0;
endmodule
