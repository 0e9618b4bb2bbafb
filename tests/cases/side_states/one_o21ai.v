// ==============================================================================
// one_o21ai.v
// One o21ai_2 with every input a primary input
// ==============================================================================

module one_o21ai (a1, a2, b1, y);
  input  a1;
  input  a2;
  input  b1;
  output y;
  sky130_fd_sc_hd__o21ai_2 gate (.A1(a1), .A2(a2), .B1(b1), .Y(y));
endmodule
