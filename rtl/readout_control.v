// =============================================================================
// readout_control.v    controller of the capacitance-to-time readout
// =============================================================================

module readout_control #(
    parameter integer K             = 16,
    parameter integer CODE_WIDTH    = 24,
    parameter integer BIAS_CYCLES   = 1,
    parameter integer PRESET_CYCLES = 40,
    parameter integer SETTLE_CYCLES = 2,
    parameter integer LOCK_CYCLES   = 32,
    parameter integer DROP_CYCLES   = 4
) (
    input  wire                         ref_clk,
    input  wire                         count_clk,
    input  wire                         reset_n,
    input  wire                         start,
    input  wire                         selftest_request,
    input  wire                         miss,
    input  wire                         rep_lo,
    input  wire                         fb,
    input  wire                         rep_hi,
    output wire                         en_bias,
    output wire                         en_vco,
    output wire                         en_cp,
    output wire                         preset,
    output wire                         selftest,
    output wire                         lock,
    output reg  signed [CODE_WIDTH-1:0] n_sense,
    output reg  signed [CODE_WIDTH-1:0] n_span,
    output reg                          code_valid,
    output reg                          code_selftest
);

    // -------------------------------------------------------------------------
    // Resets and REF-domain inputs
    // -------------------------------------------------------------------------

    wire ref_reset_n;
    wire count_reset_n;
    wire start_synced;
    wire request_synced;

    reset_synchroniser ref_reset (
        .clk      (ref_clk),
        .reset_n  (reset_n),
        .synced_n (ref_reset_n)
    );

    reset_synchroniser count_reset (
        .clk      (count_clk),
        .reset_n  (reset_n),
        .synced_n (count_reset_n)
    );

    synchroniser #(.WIDTH(2)) requests (
        .clk     (ref_clk),
        .reset_n (ref_reset_n),
        .in      ({start, selftest_request}),
        .out     ({start_synced, request_synced})
    );

    // -------------------------------------------------------------------------
    // Sequencer and lock detector
    // -------------------------------------------------------------------------

    wire window;

    enable_sequencer #(
        .K             (K),
        .BIAS_CYCLES   (BIAS_CYCLES),
        .PRESET_CYCLES (PRESET_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) sequencer (
        .clk              (ref_clk),
        .reset_n          (ref_reset_n),
        .start            (start_synced),
        .lock             (lock),
        .selftest_request (request_synced),
        .en_bias          (en_bias),
        .en_vco           (en_vco),
        .en_cp            (en_cp),
        .preset           (preset),
        .selftest         (selftest),
        .window           (window)
    );

    lock_detector #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .DROP_CYCLES (DROP_CYCLES)
    ) detector (
        .clk     (ref_clk),
        .reset_n (ref_reset_n),
        .enable  (en_cp),
        .miss    (miss),
        .lock    (lock)
    );

    // -------------------------------------------------------------------------
    // Interval counter
    // -------------------------------------------------------------------------

    wire signed [CODE_WIDTH-1:0] count_sense;
    wire signed [CODE_WIDTH-1:0] count_span;
    wire                         count_flag;
    wire                         count_done;

    interval_counter #(
        .K          (K),
        .CODE_WIDTH (CODE_WIDTH)
    ) counter (
        .count_clk (count_clk),
        .reset_n   (count_reset_n),
        .ref_in    (ref_clk),
        .window    (window),
        .selftest  (selftest),
        .rep_lo    (rep_lo),
        .fb        (fb),
        .rep_hi    (rep_hi),
        .n_sense   (count_sense),
        .n_span    (count_span),
        .flag      (count_flag),
        .done      (count_done)
    );

    // -------------------------------------------------------------------------
    // Last code pair
    // -------------------------------------------------------------------------

    // The counter toggles done once a window's codes are held, and holds them
    // for a whole window after it. Only the toggle is synchronised, and the
    // codes are taken as they stand when it arrives.
    wire done_synced;
    reg  done_last;

    synchroniser #(.WIDTH(1)) done_sync (
        .clk     (ref_clk),
        .reset_n (ref_reset_n),
        .in      (count_done),
        .out     (done_synced)
    );

    always @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            done_last     <= 1'b0;
            n_sense       <= {CODE_WIDTH{1'b0}};
            n_span        <= {CODE_WIDTH{1'b0}};
            code_valid    <= 1'b0;
            code_selftest <= 1'b0;
        end else begin
            done_last  <= done_synced;
            code_valid <= done_synced != done_last;
            if (done_synced != done_last) begin
                n_sense       <= count_sense;
                n_span        <= count_span;
                code_selftest <= count_flag;
            end
        end
    end

endmodule
