// =============================================================================
// enable_sequencer.v    readout enables, self-test and measurement windows
// =============================================================================

module enable_sequencer #(
    parameter integer K             = 16,
    parameter integer BIAS_CYCLES   = 1,
    parameter integer PRESET_CYCLES = 40,
    parameter integer SETTLE_CYCLES = 2
) (
    input  wire clk,
    input  wire reset_n,
    input  wire start,
    input  wire lock,
    input  wire selftest_request,
    output reg  en_bias,
    output reg  en_vco,
    output reg  en_cp,
    output reg  preset,
    output reg  selftest,
    output reg  window
);

    // -------------------------------------------------------------------------
    // States and cycle counts
    // -------------------------------------------------------------------------

    localparam [2:0] OFF     = 3'd0;
    localparam [2:0] BIAS    = 3'd1;
    localparam [2:0] PRESET  = 3'd2;
    localparam [2:0] ACQUIRE = 3'd3;
    localparam [2:0] LOCKED  = 3'd4;
    localparam [2:0] MEASURE = 3'd5;

    localparam integer LONGEST     = (1 << K) > PRESET_CYCLES ? (1 << K) : PRESET_CYCLES;
    localparam integer COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam integer BIAS_END    = BIAS_CYCLES - 1;
    localparam integer PRESET_END  = PRESET_CYCLES - 1;
    localparam integer SETTLE_END  = SETTLE_CYCLES - 1;
    localparam integer WINDOW_END  = (1 << K) - 1;

    localparam [COUNT_WIDTH-1:0] BIAS_LAST   = BIAS_END[COUNT_WIDTH-1:0];
    localparam [COUNT_WIDTH-1:0] PRESET_LAST = PRESET_END[COUNT_WIDTH-1:0];
    localparam [COUNT_WIDTH-1:0] SETTLE_LAST = SETTLE_END[COUNT_WIDTH-1:0];
    localparam [COUNT_WIDTH-1:0] WINDOW_LAST = WINDOW_END[COUNT_WIDTH-1:0];
    localparam [COUNT_WIDTH-1:0] ZERO        = {COUNT_WIDTH{1'b0}};

    reg [2:0]             state;
    reg [COUNT_WIDTH-1:0] cycles;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    reg [2:0]             state_next;
    reg [COUNT_WIDTH-1:0] cycles_next;
    reg                   selftest_next;
    reg                   window_next;

    wire change = selftest_request != selftest;

    // The VCO and the pump start together as PRESET ends
    wire loop_on_next = state_next == ACQUIRE || state_next == LOCKED || state_next == MEASURE;

    always @* begin
        state_next    = state;
        cycles_next   = cycles + 1'b1;
        selftest_next = selftest;
        window_next   = 1'b0;

        case (state)
            OFF: begin
                cycles_next = ZERO;
                if (start) begin
                    state_next = BIAS;
                end
            end

            BIAS: begin
                selftest_next = selftest_request;
                if (cycles == BIAS_LAST) begin
                    state_next  = PRESET;
                    cycles_next = ZERO;
                end
            end

            PRESET: begin
                selftest_next = selftest_request;
                if (cycles == PRESET_LAST) begin
                    state_next  = ACQUIRE;
                    cycles_next = ZERO;
                end
            end

            ACQUIRE: begin
                selftest_next = selftest_request;
                cycles_next   = ZERO;
                if (lock) begin
                    state_next = LOCKED;
                end
            end

            // Settling cycles after lock or a self-test change are discarded
            LOCKED: begin
                if (!lock) begin
                    state_next  = ACQUIRE;
                    cycles_next = ZERO;
                end else if (change) begin
                    selftest_next = selftest_request;
                    cycles_next   = ZERO;
                end else if (cycles == SETTLE_LAST) begin
                    state_next  = MEASURE;
                    cycles_next = ZERO;
                    window_next = 1'b1;
                end
            end

            // A request waits for the end of the window, and consecutive
            // windows are parted by one REF cycle, whose pair is not counted.
            MEASURE: begin
                if (!lock) begin
                    state_next  = ACQUIRE;
                    cycles_next = ZERO;
                end else if (!window) begin
                    cycles_next = ZERO;
                    if (change) begin
                        state_next = LOCKED;
                    end else begin
                        window_next = 1'b1;
                    end
                end else if (cycles == WINDOW_LAST) begin
                    cycles_next = ZERO;
                    if (change) begin
                        state_next = LOCKED;
                    end
                end else begin
                    window_next = 1'b1;
                end
            end

            default: begin
                state_next  = OFF;
                cycles_next = ZERO;
            end
        endcase

        if (!start) begin
            state_next    = OFF;
            cycles_next   = ZERO;
            selftest_next = 1'b0;
            window_next   = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= OFF;
            cycles   <= ZERO;
            selftest <= 1'b0;
            window   <= 1'b0;
            en_bias  <= 1'b0;
            en_vco   <= 1'b0;
            en_cp    <= 1'b0;
            preset   <= 1'b0;
        end else begin
            state    <= state_next;
            cycles   <= cycles_next;
            selftest <= selftest_next;
            window   <= window_next;
            en_bias  <= state_next != OFF;
            en_vco   <= loop_on_next;
            en_cp    <= loop_on_next;
            preset   <= state_next == PRESET;
        end
    end

endmodule
