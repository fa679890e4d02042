// =============================================================================
// interval_counter.v    N_sense and N_span over a window of 2^K REF cycles
// =============================================================================

module interval_counter #(
    parameter integer K          = 16,
    parameter integer CODE_WIDTH = 24
) (
    input  wire                         count_clk,
    input  wire                         reset_n,
    input  wire                         ref_in,
    input  wire                         window,
    input  wire                         selftest,
    input  wire                         rep_lo,
    input  wire                         fb,
    input  wire                         rep_hi,
    output reg  signed [CODE_WIDTH-1:0] n_sense,
    output reg  signed [CODE_WIDTH-1:0] n_span,
    output reg                          flag,
    output reg                          done
);

    localparam integer PAIR_WIDTH = K + 2;
    localparam [PAIR_WIDTH-1:0] FULL = {2'b01, {K{1'b0}}};

    // -------------------------------------------------------------------------
    // Synchronisers and edges
    // -------------------------------------------------------------------------

    // The three edges pass through equal synchronisers, so each is seen at
    // the first COUNT_CLK edge after it and their differences are kept.
    wire [5:0] synced;
    reg  [3:0] last;

    synchroniser #(.WIDTH(6)) inputs (
        .clk     (count_clk),
        .reset_n (reset_n),
        .in      ({ref_in, window, selftest, rep_lo, fb, rep_hi}),
        .out     (synced)
    );

    wire ref_synced      = synced[5];
    wire window_synced   = synced[4];
    wire selftest_synced = synced[3];

    always @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) begin
            last <= 4'b0;
        end else begin
            last <= {ref_synced, synced[2:0]};
        end
    end

    wire boundary = last[3] && !ref_synced;
    wire lo_rise  = synced[2] && !last[2];
    wire fb_rise  = synced[1] && !last[1];
    wire hi_rise  = synced[0] && !last[0];

    // -------------------------------------------------------------------------
    // Window
    // -------------------------------------------------------------------------

    // Windows open and close on the falling REF edge, half a period away from
    // the readout's edges, which lie near the rising edge once locked.
    reg                  active;
    reg                  window_flag;
    reg [PAIR_WIDTH-1:0] periods;

    wire open_window  = boundary && window_synced && !active;
    wire close_window = boundary && !window_synced && active;

    wire signed [CODE_WIDTH-1:0] sense_sum;
    wire signed [CODE_WIDTH-1:0] span_sum;
    wire [PAIR_WIDTH-1:0]        sense_pairs;
    wire [PAIR_WIDTH-1:0]        span_pairs;

    edge_interval #(.SUM_WIDTH(CODE_WIDTH), .PAIR_WIDTH(PAIR_WIDTH)) sense (
        .clk        (count_clk),
        .reset_n    (reset_n),
        .clear      (open_window),
        .start_rise (lo_rise),
        .stop_rise  (fb_rise),
        .sum        (sense_sum),
        .pairs      (sense_pairs)
    );

    edge_interval #(.SUM_WIDTH(CODE_WIDTH), .PAIR_WIDTH(PAIR_WIDTH)) span (
        .clk        (count_clk),
        .reset_n    (reset_n),
        .clear      (open_window),
        .start_rise (lo_rise),
        .stop_rise  (hi_rise),
        .sum        (span_sum),
        .pairs      (span_pairs)
    );

    // -------------------------------------------------------------------------
    // Codes
    // -------------------------------------------------------------------------

    // A window is reported only when it spans exactly 2^K REF periods with
    // one closed pair of each kind in every period. A window cut short by a
    // loss of lock, or one with a missing edge, is dropped.
    always @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) begin
            active      <= 1'b0;
            window_flag <= 1'b0;
            periods     <= {PAIR_WIDTH{1'b0}};
            n_sense     <= {CODE_WIDTH{1'b0}};
            n_span      <= {CODE_WIDTH{1'b0}};
            flag        <= 1'b0;
            done        <= 1'b0;
        end else if (open_window) begin
            active      <= 1'b1;
            window_flag <= selftest_synced;
            periods     <= {{(PAIR_WIDTH-1){1'b0}}, 1'b1};
        end else if (close_window) begin
            active <= 1'b0;
            if (periods == FULL && sense_pairs == FULL && span_pairs == FULL) begin
                n_sense <= sense_sum;
                n_span  <= span_sum;
                flag    <= window_flag;
                done    <= !done;
            end
        end else if (boundary && active && !(&periods)) begin
            periods <= periods + 1'b1;
        end
    end

endmodule
