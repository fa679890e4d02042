// =============================================================================
// lock_detector.v    LOCK from consecutive REF cycles without MISS
// =============================================================================

module lock_detector #(
    parameter integer LOCK_CYCLES = 32,
    parameter integer DROP_CYCLES = 4
) (
    input  wire clk,
    input  wire reset_n,
    input  wire enable,
    input  wire miss,
    output reg  lock
);

    localparam integer CLEAN_WIDTH = $clog2(LOCK_CYCLES + 1);
    localparam integer MISS_WIDTH  = $clog2(DROP_CYCLES + 1);
    localparam integer CLEAN_END   = LOCK_CYCLES - 1;
    localparam integer MISS_END    = DROP_CYCLES - 1;
    localparam [CLEAN_WIDTH-1:0] CLEAN_LAST = CLEAN_END[CLEAN_WIDTH-1:0];
    localparam [MISS_WIDTH-1:0]  MISS_LAST  = MISS_END[MISS_WIDTH-1:0];

    reg [CLEAN_WIDTH-1:0] clean;
    reg [MISS_WIDTH-1:0]  misses;

    // MISS is launched on the falling REF edge by the lock window cell, so
    // it is sampled here without a synchroniser.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clean  <= {CLEAN_WIDTH{1'b0}};
            misses <= {MISS_WIDTH{1'b0}};
            lock   <= 1'b0;
        end else if (!enable) begin
            clean  <= {CLEAN_WIDTH{1'b0}};
            misses <= {MISS_WIDTH{1'b0}};
            lock   <= 1'b0;
        end else if (!lock) begin
            misses <= {MISS_WIDTH{1'b0}};
            if (miss) begin
                clean <= {CLEAN_WIDTH{1'b0}};
            end else if (clean == CLEAN_LAST) begin
                clean <= {CLEAN_WIDTH{1'b0}};
                lock  <= 1'b1;
            end else begin
                clean <= clean + 1'b1;
            end
        end else begin
            clean <= {CLEAN_WIDTH{1'b0}};
            if (!miss) begin
                misses <= {MISS_WIDTH{1'b0}};
            end else if (misses == MISS_LAST) begin
                misses <= {MISS_WIDTH{1'b0}};
                lock   <= 1'b0;
            end else begin
                misses <= misses + 1'b1;
            end
        end
    end

endmodule
