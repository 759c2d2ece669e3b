// Recalibration over drifts of the offset

`timescale 1ps / 1fs

module cotlatch_recalibration_bench;

    parameter CORNER = "tt";
    parameter real DRIFT_STEPS = 5.0;
    parameter integer COUNT = 1000;
    parameter integer SEED = 1;

    // Keep the noiseless code this far inside the range, so that no drift ends at a rail
    localparam integer MARGIN_CODES = 6;

    real inp;
    real inn;
    logic clkp;
    logic clkn;
    logic clk;
    logic rst_n;
    logic enable;
    logic recalibrate;
    logic out;
    logic [5:0] trim;
    logic short_inputs;
    logic done;

    cotlatch #(.CORNER(CORNER), .SEED(SEED)) dut (
        .inp          (inp),
        .inn          (inn),
        .clkp         (clkp),
        .clkn         (clkn),
        .trim         (trim),
        .short_inputs (short_inputs),
        .out          (out)
    );

    cotlatch_calibration calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .recalibrate  (recalibrate),
        .decision     (out),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    // Sampling and logic clocks
    cotlatch_clocks clocks (
        .clkp (clkp),
        .clkn (clkn),
        .clk  (clk)
    );

    // Code that a noiseless search holds at an offset
    function automatic logic [5:0] noiseless_code(input real offset_mv);
        logic [5:0] code;
        logic [5:0] trial;
        code = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = code | (6'd1 << bit_index);
            if (offset_mv + dut.trim_mv(trial) + dut.short_mv < 0.0)
                code = trial;
        end
        return code;
    endfunction

    // Histogram bin of a residual in steps, half a step wide from -2 to +2 steps
    function automatic integer bin_of(input real steps);
        integer bin;
        bin = $rtoi($floor(2.0 * (steps + 2.0)));
        return bin < 0 ? 0 : bin > 7 ? 7 : bin;
    endfunction

    // Raise a start input on a falling clk edge and wait for done, at most 64 cycles
    //
    // The outputs are read at falling clk edges, where they have settled.
    task automatic run_to_done(input bit tracking, input string what, output integer cycles);
        @(negedge clk);
        if (tracking)
            recalibrate = 1'b1;
        else
            enable = 1'b1;
        cycles = 0;
        do begin
            @(negedge clk);
            cycles = cycles + 1;
        end while (!(done === 1'b1 && short_inputs === 1'b0) && cycles < 64);
        if (!(done === 1'b1 && short_inputs === 1'b0))
            $fatal(1, "%s did not finish within 64 cycles", what);
        enable = 1'b0;
        recalibrate = 1'b0;
    endtask

    // Recalibrate after each drawn drift and log the residual
    initial begin
        integer draw_seed;
        integer index;
        integer cycles;
        integer longest;
        integer channel;
        integer moved;
        integer moved_far;
        integer distance;
        integer histogram [0:7];
        real step_mv;
        real drift_steps;
        real residual_mv;
        real worst_mv;
        real sum_mv;
        real sum_squares;
        logic [5:0] quiet;

        inp = 1.1 + 0.005;
        inn = 1.1 - 0.005;
        enable = 1'b0;
        recalibrate = 1'b0;
        rst_n = 1'b0;
        draw_seed = SEED;
        longest = 0;
        moved = 0;
        moved_far = 0;
        worst_mv = 0.0;
        sum_mv = 0.0;
        sum_squares = 0.0;
        foreach (histogram[bin])
            histogram[bin] = 0;
        step_mv = (dut.threshold_mv[63] - dut.threshold_mv[0]) / 63.0;
        channel = $fopen("recalibration.txt", "w");
        $fdisplay(channel, "drift_steps offset_mv noiseless_code code cycles residual_mv");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // Calibrate once from the nominal offset
        dut.offset_mv = dut.nominal_offset_mv;
        run_to_done(1'b0, "the first calibration", cycles);

        for (index = 0; index < COUNT; index = index + 1) begin
            // Draw a drift, turned back where it would leave the code range
            drift_steps = DRIFT_STEPS * $dist_uniform(draw_seed, -1000000, 1000000) / 1.0e6;
            quiet = noiseless_code(dut.offset_mv - drift_steps * step_mv);
            if (quiet < MARGIN_CODES || quiet > 63 - MARGIN_CODES)
                drift_steps = -drift_steps;
            dut.offset_mv = dut.offset_mv - drift_steps * step_mv;
            quiet = noiseless_code(dut.offset_mv);
            repeat (2) @(negedge clk);

            run_to_done(1'b1, "a recalibration", cycles);
            if (cycles > longest)
                longest = cycles;

            // The residual is the noiseless threshold at the held code
            residual_mv = dut.offset_mv + dut.trim_mv(trim);
            distance = trim > quiet ? trim - quiet : quiet - trim;
            if (distance != 0)
                moved = moved + 1;
            if (distance > 1)
                moved_far = moved_far + 1;
            histogram[bin_of(residual_mv / step_mv)]++;
            $fdisplay(channel, "%.4f %.4f %0d %0d %0d %.4f", drift_steps, dut.offset_mv, quiet, trim, cycles,
                      residual_mv);
            sum_mv = sum_mv + residual_mv;
            sum_squares = sum_squares + residual_mv * residual_mv;
            if ((residual_mv < 0.0 ? -residual_mv : residual_mv) > worst_mv)
                worst_mv = residual_mv < 0.0 ? -residual_mv : residual_mv;
            if (index % 200 == 199)
                $display("%0d recalibrations", index + 1);
        end

        $fclose(channel);
        $display("corner = %s", CORNER);
        $display("recalibrations = %0d", COUNT);
        $display("drift_steps_max = %.1f", DRIFT_STEPS);
        $display("step_mv = %.4f", step_mv);
        $display("residual_mean_mv = %.4f", sum_mv / COUNT);
        $display("residual_sigma_mv = %.4f", $sqrt(sum_squares / COUNT - (sum_mv / COUNT) * (sum_mv / COUNT)));
        $display("residual_worst_mv = %.4f", worst_mv);
        $display("residual_histogram_half_steps = %0d %0d %0d %0d %0d %0d %0d %0d", histogram[0], histogram[1],
                 histogram[2], histogram[3], histogram[4], histogram[5], histogram[6], histogram[7]);
        $display("codes_off_noiseless = %0d", moved);
        $display("codes_off_by_more_than_one = %0d", moved_far);
        $display("cycles_longest = %0d", longest);
        $finish;
    end

endmodule
