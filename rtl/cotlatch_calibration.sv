// Comparator offset calibration

`timescale 1ps / 1ps

module cotlatch_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       short_inputs,
    output logic       done
);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] SEARCH  = 2'd2;
    localparam logic [1:0] RELEASE = 2'd3;

    localparam logic [5:0] MIDSCALE = 6'b100000;

    // Slot positions within one bit trial
    localparam logic [2:0] SLOT_SET     = 3'd0;
    localparam logic [2:0] SLOT_DISCARD = 3'd1;
    localparam logic [2:0] SLOT_LAST    = 3'd6;

    logic [1:0] reset_sync;
    logic       reset_n_sync;
    logic       decision_q;
    logic       enable_q;
    logic       start;
    logic [1:0] state;
    logic [2:0] bit_index;
    logic [2:0] slot;
    logic [2:0] ones;
    logic [2:0] ones_total;

    // Synchronize reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n_sync = reset_sync[1];

    // Capture comparator decision
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            decision_q <= 1'b0;
        else
            decision_q <= decision;
    end

    // Detect rising enable
    // The history resets low, so an enable already high when reset releases
    // counts as a rising edge and gives one calibration.
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            enable_q <= 1'b0;
        else
            enable_q <= enable;
    end

    assign start = enable && !enable_q;
    assign ones_total = ones + {2'b00, decision_q};

    // Run the successive approximation
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            state        <= IDLE;
            trim         <= MIDSCALE;
            short_inputs <= 1'b0;
            done         <= 1'b0;
            bit_index    <= 3'd5;
            slot         <= SLOT_SET;
            ones         <= 3'd0;
        end else if (start) begin
            state        <= SETTLE;
            trim         <= MIDSCALE;
            short_inputs <= 1'b1;
            done         <= 1'b0;
            bit_index    <= 3'd5;
            slot         <= SLOT_SET;
            ones         <= 3'd0;
        end else begin
            case (state)
                SETTLE:
                    state <= SEARCH;

                SEARCH: begin
                    if (slot == SLOT_SET) begin
                        trim[bit_index] <= 1'b1;
                        ones            <= 3'd0;
                    end else if (slot != SLOT_DISCARD) begin
                        ones <= ones_total;
                    end

                    if (slot == SLOT_LAST) begin
                        trim[bit_index] <= ones_total >= 3'd3;
                        slot            <= SLOT_SET;
                        if (bit_index == 3'd0)
                            state <= RELEASE;
                        else
                            bit_index <= bit_index - 3'd1;
                    end else begin
                        slot <= slot + 3'd1;
                    end
                end

                RELEASE: begin
                    state        <= IDLE;
                    short_inputs <= 1'b0;
                    done         <= 1'b1;
                end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule

// Flat port view for co-simulation
// The Icarus interface of d_cosim lists all inputs before all outputs and
// sends a vector most significant bit first, so this view gives every trim
// bit its own scalar port in a fixed order.
module cotlatch_calibration_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic decision,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic trim5,
    output logic short_inputs,
    output logic done
);

    logic [5:0] trim;

    cotlatch_calibration calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

endmodule
