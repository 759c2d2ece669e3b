// Comparator offset calibration

`timescale 1ps / 1ps

module cotlatch_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       recalibrate,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       short_inputs,
    output logic       done
);

    localparam logic [2:0] IDLE         = 3'd0;
    localparam logic [2:0] SETTLE       = 3'd1;
    localparam logic [2:0] SEARCH       = 3'd2;
    localparam logic [2:0] TRACK_SETTLE = 3'd3;
    localparam logic [2:0] TRACK        = 3'd4;
    localparam logic [2:0] RELEASE      = 3'd5;
    localparam logic [2:0] FINISH       = 3'd6;

    localparam logic [5:0] MIDSCALE = 6'b100000;
    localparam logic [5:0] TOP_CODE = 6'b111111;

    // Slot positions within one bit trial of the search
    localparam logic [2:0] SLOT_SET     = 3'd0;
    localparam logic [2:0] SLOT_DISCARD = 3'd1;
    localparam logic [2:0] SLOT_LAST    = 3'd6;

    // Slot positions within one tracking trial, which keeps its code
    localparam logic [2:0] TRACK_DISCARD = 3'd0;
    localparam logic [2:0] TRACK_LAST    = 3'd5;
    localparam logic [2:0] TRACK_TRIALS  = 3'd7;

    logic [1:0] reset_sync;
    logic       reset_n_sync;
    logic       enable_q;
    logic       recalibrate_q;
    logic       start_search;
    logic       start_track;
    logic       searching;
    logic       gate_open;
    logic       search_clk;

    logic       decision_q;
    logic [2:0] state;
    logic [2:0] bit_index;
    logic [2:0] slot;
    logic [2:0] ones;
    logic [2:0] ones_total;
    logic       majority;
    logic [2:0] trials;
    logic       stepping_up;
    logic       step_back;

    // Synchronize reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n_sync = reset_sync[1];

    // Detect rising enable and recalibrate on the free-running clock
    // The history resets low, so an input already high when reset releases
    // counts as a rising edge.
    always_ff @(posedge clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            enable_q      <= 1'b0;
            recalibrate_q <= 1'b0;
        end else begin
            enable_q      <= enable;
            recalibrate_q <= recalibrate;
        end
    end

    assign start_search = enable && !enable_q;
    assign start_track  = recalibrate && !recalibrate_q;

    // Gate the search clock while the code is held
    // The start pulses open the gate in their own cycle. The gate cell latches
    // its enable while clk is low, so with the state alone it would latch a
    // closed gate ahead of the start edge and the search would never begin.
    assign searching = state != IDLE;
    assign gate_open = searching || start_search || start_track;

    sky130_fd_sc_hd__dlclkp_1 search_gate (
        .GATE (gate_open),
        .CLK  (clk),
        .GCLK (search_clk)
    );

    // Capture comparator decision
    always_ff @(posedge search_clk or negedge reset_n_sync) begin
        if (!reset_n_sync)
            decision_q <= 1'b0;
        else
            decision_q <= decision;
    end

    assign ones_total = ones + {2'b00, decision_q};
    assign majority = ones_total >= 3'd3;

    // Run the successive approximation, or track from the held code
    always_ff @(posedge search_clk or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            state        <= IDLE;
            trim         <= MIDSCALE;
            short_inputs <= 1'b0;
            done         <= 1'b0;
            bit_index    <= 3'd5;
            slot         <= SLOT_SET;
            ones         <= 3'd0;
            trials       <= 3'd0;
            stepping_up  <= 1'b0;
            step_back    <= 1'b0;
        end else if (start_search) begin
            state        <= SETTLE;
            trim         <= MIDSCALE;
            short_inputs <= 1'b1;
            done         <= 1'b0;
            bit_index    <= 3'd5;
            slot         <= SLOT_SET;
            ones         <= 3'd0;
            step_back    <= 1'b0;
        end else if (start_track && done) begin
            state        <= TRACK_SETTLE;
            short_inputs <= 1'b1;
            done         <= 1'b0;
            slot         <= TRACK_DISCARD;
            ones         <= 3'd0;
            trials       <= 3'd0;
            step_back    <= 1'b0;
        end else begin
            case (state)
                SETTLE:
                    state <= SEARCH;

                // Keep each bit on a majority of ones
                // The last bit stays set here and is settled on the release
                // edge, so the final code and the release come together.
                SEARCH: begin
                    if (slot == SLOT_SET) begin
                        trim[bit_index] <= 1'b1;
                        ones            <= 3'd0;
                    end else if (slot != SLOT_DISCARD) begin
                        ones <= ones_total;
                    end

                    if (slot == SLOT_LAST) begin
                        slot <= SLOT_SET;
                        if (bit_index == 3'd0) begin
                            step_back <= !majority;
                            state     <= RELEASE;
                        end else begin
                            trim[bit_index] <= majority;
                            bit_index       <= bit_index - 3'd1;
                        end
                    end else begin
                        slot <= slot + 3'd1;
                    end
                end

                TRACK_SETTLE:
                    state <= TRACK;

                // Step the code toward the majority until it reverses
                // Stepping up, the code before the reversal is the last one
                // with a majority of ones; stepping down, the reversing code
                // is the first one.
                TRACK: begin
                    if (slot == TRACK_DISCARD)
                        ones <= 3'd0;
                    else
                        ones <= ones_total;

                    if (slot == TRACK_LAST) begin
                        slot   <= TRACK_DISCARD;
                        trials <= trials + 3'd1;
                        if (trials != 3'd0 && majority != stepping_up) begin
                            step_back <= stepping_up;
                            state     <= RELEASE;
                        end else if (trials == TRACK_TRIALS) begin
                            state <= RELEASE;
                        end else if (majority && trim == TOP_CODE) begin
                            state <= RELEASE;
                        end else if (!majority && trim == 6'd0) begin
                            state <= RELEASE;
                        end else begin
                            stepping_up <= majority;
                            trim        <= majority ? trim + 6'd1 : trim - 6'd1;
                        end
                    end else begin
                        slot <= slot + 3'd1;
                    end
                end

                // Set the final code and release the short, then raise done
                // The comparator samples the released input within the next
                // cycle while it is still settling, so done waits one cycle.
                RELEASE: begin
                    trim         <= trim - {5'd0, step_back};
                    short_inputs <= 1'b0;
                    state        <= FINISH;
                end

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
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
    input  logic recalibrate,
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
        .recalibrate  (recalibrate),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

endmodule
