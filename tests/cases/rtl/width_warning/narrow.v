// =============================================================================
// narrow.v    a sum cut to fewer bits than it needs
// =============================================================================

module narrow (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] sum
);

    wire [4:0] full = a + b;

    assign sum = full;

endmodule
