// ==============================================================================
// comparator.v
// Four-bit magnitude comparator for the mapping check
// ==============================================================================

module comparator (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       greater,
    output wire       less,
    output wire       equal
);

    // -------------------------------------------------------------------------
    // Bit relations
    // -------------------------------------------------------------------------

    wire [3:0] above = a & ~b;
    wire [3:0] below = ~a & b;
    wire [3:0] same  = ~(above | below);

    // -------------------------------------------------------------------------
    // Ripple from the most significant bit
    // -------------------------------------------------------------------------

    assign greater = above[3] | same[3] & (above[2] | same[2] & (above[1] | same[1] & above[0]));
    assign less    = below[3] | same[3] & (below[2] | same[2] & (below[1] | same[1] & below[0]));
    assign equal   = &same;

endmodule
