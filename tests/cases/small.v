// -----------------------------------------------------------------------------------------
// small.v - comparator and parity for the mapping check
// -----------------------------------------------------------------------------------------

module compare3 (
    input  wire [2:0] a,
    input  wire [2:0] b,
    output wire       equal,
    output wire       greater,
    output wire       parity
);

    assign equal   = a == b;
    assign greater = a > b;
    assign parity  = ^{a, b};

endmodule
