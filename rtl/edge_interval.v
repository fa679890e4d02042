// =============================================================================
// edge_interval.v    signed clock count between two rising edges
// =============================================================================

module edge_interval #(
    parameter integer SUM_WIDTH  = 24,
    parameter integer PAIR_WIDTH = 17
) (
    input  wire                        clk,
    input  wire                        reset_n,
    input  wire                        clear,
    input  wire                        start_rise,
    input  wire                        stop_rise,
    output reg  signed [SUM_WIDTH-1:0] sum,
    output reg  [PAIR_WIDTH-1:0]       pairs
);

    reg start_open;
    reg stop_open;

    // Open pair after this clock
    wire start_next = start_open ? !stop_rise : (start_rise && !stop_rise && !stop_open);
    wire stop_next  = stop_open  ? !start_rise : (stop_rise && !start_rise && !start_open);
    wire close      = (start_open && stop_rise) || (stop_open && start_rise)
                      || (!start_open && !stop_open && start_rise && stop_rise);

    // Every clock with a pair open counts one, upwards when the start edge
    // came first, so a pair adds the stop time less the start time.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_open <= 1'b0;
            stop_open  <= 1'b0;
            sum        <= {SUM_WIDTH{1'b0}};
            pairs      <= {PAIR_WIDTH{1'b0}};
        end else if (clear) begin
            start_open <= 1'b0;
            stop_open  <= 1'b0;
            sum        <= {SUM_WIDTH{1'b0}};
            pairs      <= {PAIR_WIDTH{1'b0}};
        end else begin
            start_open <= start_next;
            stop_open  <= stop_next;
            if (start_next) begin
                sum <= sum + 1'b1;
            end else if (stop_next) begin
                sum <= sum - 1'b1;
            end
            if (close && !(&pairs)) begin
                pairs <= pairs + 1'b1;
            end
        end
    end

endmodule
