// =============================================================================
// synchroniser.v    two-flop synchroniser for a bus of single bits
// =============================================================================

module synchroniser #(
    parameter integer WIDTH = 1
) (
    input  wire             clk,
    input  wire             reset_n,
    input  wire [WIDTH-1:0] in,
    output reg  [WIDTH-1:0] out
);

    reg [WIDTH-1:0] first;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= {WIDTH{1'b0}};
            out   <= {WIDTH{1'b0}};
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule
