`timescale 1ns / 1ps

module bosrin_trim #(
    parameter int TARGET = 31250,
    parameter int PERIODS = 32
) (
    input  logic       clk,
    input  logic       reference,
    input  logic       reset,
    input  logic       start,
    output logic [5:0] trim,
    output logic       done
);

    localparam int WIDTH = $clog2(2 * TARGET + 1);
    localparam int PERIOD_WIDTH = $clog2(PERIODS + 1);
    localparam logic [WIDTH-1:0] GOAL = TARGET;
    localparam logic [WIDTH-1:0] FULL = '1;
    localparam logic [PERIOD_WIDTH-1:0] LAST_PERIOD = PERIODS - 1;
    localparam logic [5:0] NOMINAL = 6'd32;
    localparam logic [5:0] TOP = 6'd63;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;

    state_t                  state;
    logic [5:0]              code;
    logic [2:0]              position;
    logic                    rounding;
    logic                    below_valid;
    logic [WIDTH-1:0]        count;
    logic [WIDTH-1:0]        below;
    logic [WIDTH-1:0]        above;
    logic [PERIOD_WIDTH-1:0] periods;
    logic                    armed;
    logic                    fresh_low;
    logic [WIDTH-1:0]        lower_count;
    logic [WIDTH-1:0]        upper_count;
    logic                    upper_nearer;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        distance = value > GOAL ? value - GOAL : GOAL - value;
    endfunction

    // reset synchroniser
    // clk is the ring's own clock, so no other domain can release reset in step with it
    logic [1:0] reset_sync;
    logic       local_reset;

    always_ff @(posedge clk or posedge reset)
        if (reset) reset_sync <= 2'b11;
        else reset_sync <= {reset_sync[0], 1'b0};

    assign local_reset = reset_sync[1];

    // reference and start synchronisers
    // the reference chain resets high, so that a reference already high at release is no edge
    logic [2:0] reference_sync;
    logic [2:0] start_sync;
    logic       reference_rise;
    logic       start_rise;

    always_ff @(posedge clk or posedge local_reset)
        if (local_reset) begin
            reference_sync <= 3'b111;
            start_sync <= 3'b000;
        end else begin
            reference_sync <= {reference_sync[1:0], reference};
            start_sync <= {start_sync[1:0], start};
        end

    assign reference_rise = reference_sync[1] & ~reference_sync[2];
    assign start_rise = start_sync[1] & ~start_sync[2];

    // nearer of code and code + 1
    // the count just taken is the upper neighbour's, except when rounding counted code itself
    assign fresh_low = rounding && trim == code;
    assign lower_count = fresh_low ? count : below;
    assign upper_count = fresh_low ? above : count;
    assign upper_nearer = distance(upper_count) < distance(lower_count);

    // search
    always_ff @(posedge clk or posedge local_reset)
        if (local_reset) begin
            state <= IDLE;
            trim <= NOMINAL;
            done <= 1'b0;
            code <= 6'd0;
            position <= 3'd5;
            rounding <= 1'b0;
            below_valid <= 1'b0;
            count <= '0;
            below <= '0;
            above <= '0;
            periods <= '0;
            armed <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_rise) begin
                        state <= SETTLE;
                        trim <= 6'b100000;
                        done <= 1'b0;
                        code <= 6'd0;
                        position <= 3'd5;
                        rounding <= 1'b0;
                        below_valid <= 1'b0;
                        armed <= 1'b0;
                    end

                // the first reference edge after a code change is skipped, so that the ring and
                // its bias have one whole reference period to settle before the count starts
                SETTLE:
                    if (reference_rise) begin
                        if (armed) begin
                            state <= COUNT;
                            count <= 1;
                            periods <= '0;
                        end
                        armed <= 1'b1;
                    end

                COUNT:
                    if (reference_rise && periods == LAST_PERIOD) begin
                        state <= DECIDE;
                    end else begin
                        if (count != FULL) count <= count + 1'b1;
                        if (reference_rise) periods <= periods + 1'b1;
                    end

                DECIDE: begin
                    armed <= 1'b0;
                    if (rounding) begin
                        state <= IDLE;
                        done <= 1'b1;
                        trim <= upper_nearer ? code + 1'b1 : code;
                    end else if (count <= GOAL) begin
                        code <= trim;
                        below <= count;
                        below_valid <= 1'b1;
                        if (position != 0) begin
                            position <= position - 1'b1;
                            trim <= trim | (6'd1 << (position - 1'b1));
                            state <= SETTLE;
                        end else if (trim == TOP) begin
                            state <= IDLE;
                            done <= 1'b1;
                        end else begin
                            trim <= trim + 1'b1;
                            rounding <= 1'b1;
                            state <= SETTLE;
                        end
                    end else begin
                        above <= count;
                        if (position != 0) begin
                            position <= position - 1'b1;
                            trim <= code | (6'd1 << (position - 1'b1));
                            state <= SETTLE;
                        end else if (below_valid) begin
                            state <= IDLE;
                            done <= 1'b1;
                            trim <= upper_nearer ? code + 1'b1 : code;
                        end else begin
                            // even code 1 runs fast and code 0 was never counted
                            trim <= code;
                            rounding <= 1'b1;
                            state <= SETTLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
