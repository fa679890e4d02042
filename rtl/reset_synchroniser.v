// =============================================================================
// reset_synchroniser.v    asynchronous assertion, synchronous release
// =============================================================================

module reset_synchroniser (
    input  wire clk,
    input  wire reset_n,
    output reg  synced_n
);

    reg first;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first    <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            first    <= 1'b1;
            synced_n <= first;
        end
    end

endmodule
