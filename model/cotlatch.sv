// Comparator real-number model

`timescale 1ps / 1fs

module cotlatch #(
    parameter CORNER = "tt",
    parameter real MISMATCH_MV = 0.0,
    parameter integer SEED = 1
) (
    input  real        inp,
    input  real        inn,
    input  logic       clkp,
    input  logic       clkn,
    input  logic [5:0] trim,
    input  logic       short_inputs,
    output logic       out
);

    // Fitted figures of the corner
    real tau_ps;
    real delay_rise_ps;
    real delay_fall_ps;
    real swing_mv;
    real nominal_offset_mv;
    real short_mv;
    real noise_mv;
    real threshold_mv [0:63];

    `include "cotlatch_corners.svh"

    // Offset of this instance before trim, and its noise per decision
    //
    // A testbench may write offset_mv and noise_mv while it runs, to move the
    // offset between calibrations or to silence the noise.
    real offset_mv;
    real noise_sigma_mv;
    integer seed;

    // Decisions in flight
    integer latest;
    logic pending;

    initial begin
        load_corner(CORNER);
        offset_mv = nominal_offset_mv + MISMATCH_MV;
        noise_sigma_mv = noise_mv;
        seed = SEED;
        latest = 0;
        pending = 1'b0;
        out = 1'bx;
    end

    // Threshold step of a trim code against midscale
    function automatic real trim_mv(input logic [5:0] code);
        return threshold_mv[code] - (threshold_mv[31] + threshold_mv[32]) / 2.0;
    endfunction

    // Threshold without noise
    //
    // The trim DAC steers half a unit to the other side while the inputs are
    // shorted, which moves the threshold of the search by short_mv.
    function automatic real quiet_threshold_mv(input logic [5:0] code, input logic shorted);
        return offset_mv + trim_mv(code) + (shorted ? short_mv : 0.0);
    endfunction

    // Decision time for an overdrive
    //
    // Beyond swing_mv the master is at full swing when the clock rises, so
    // only the fixed delay of the slave and the converter is left.
    function automatic real decision_ps(input real overdrive_mv);
        real magnitude;
        real delay_ps;
        magnitude = overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv;
        delay_ps = overdrive_mv > 0.0 ? delay_rise_ps : delay_fall_ps;
        if (magnitude >= swing_mv)
            return delay_ps;
        return delay_ps + tau_ps * $ln(swing_mv / magnitude);
    endfunction

    // Sample when clkp - clkn turns positive
    wire sampling = clkp && !clkn;

    always @(posedge sampling) begin
        real input_mv;
        real level_mv;
        real overdrive_mv;
        logic value;
        real time_ps;

        input_mv = short_inputs ? 0.0 : 1000.0 * (inp - inn);
        level_mv = quiet_threshold_mv(trim, short_inputs) + noise_sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        overdrive_mv = input_mv - level_mv;

        // Mark a decision still resolving at this edge as metastable
        if (pending)
            out = 1'bx;

        if ($isunknown(trim) || $isunknown(short_inputs) || overdrive_mv == 0.0) begin
            value = 1'bx;
            time_ps = 0.0;
        end else begin
            value = overdrive_mv > 0.0;
            time_ps = decision_ps(overdrive_mv);
        end
        latest = latest + 1;
        pending = 1'b1;
        fork
            resolve(latest, value, time_ps);
        join_none
    end

    // Drive the output when a decision resolves, unless a later edge overtook it
    task automatic resolve(input integer number, input logic value, input real time_ps);
        #(time_ps);
        if (number == latest) begin
            out = value;
            pending = 1'b0;
        end
    endtask

endmodule
