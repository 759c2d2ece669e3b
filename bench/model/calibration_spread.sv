// Calibration over a spread of offsets

`timescale 1ps / 1fs

module cotlatch_spread_bench;

    parameter CORNER = "tt";
    parameter real SIGMA_MV = 3.3;
    parameter integer COUNT = 1000;
    parameter integer SEED = 1;

    real inp;
    real inn;
    logic clkp;
    logic clkn;
    logic clk;
    logic rst_n;
    logic enable;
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
        .recalibrate  (1'b0),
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

    // Calibrate once for each drawn offset and log the residual
    initial begin
        integer draw_seed;
        integer index;
        integer cycles;
        integer channel;
        real drawn_mv;
        real residual_mv;
        real worst_mv;
        real sum_mv;
        real sum_squares;

        inp = 1.1 + 0.005;
        inn = 1.1 - 0.005;
        enable = 1'b0;
        rst_n = 1'b0;
        draw_seed = SEED;
        worst_mv = 0.0;
        sum_mv = 0.0;
        sum_squares = 0.0;
        channel = $fopen("spread.txt", "w");
        $fdisplay(channel, "offset_mv code residual_mv");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        for (index = 0; index < COUNT; index = index + 1) begin
            drawn_mv = SIGMA_MV * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
            dut.offset_mv = dut.nominal_offset_mv + drawn_mv;

            // Start on a rising enable and wait for done, at most 64 cycles
            //
            // The outputs are read at falling clk edges, where they have settled.
            @(negedge clk);
            enable = 1'b1;
            cycles = 0;
            do begin
                @(negedge clk);
                cycles = cycles + 1;
            end while (!(done === 1'b1 && short_inputs === 1'b0) && cycles < 64);
            if (!(done === 1'b1 && short_inputs === 1'b0))
                $fatal(1, "calibration %0d did not finish within 64 cycles", index);
            enable = 1'b0;

            // The residual is the noiseless threshold at the held code
            residual_mv = dut.offset_mv + dut.trim_mv(trim);
            $fdisplay(channel, "%.4f %0d %.4f", dut.offset_mv, trim, residual_mv);
            sum_mv = sum_mv + residual_mv;
            sum_squares = sum_squares + residual_mv * residual_mv;
            if ((residual_mv < 0.0 ? -residual_mv : residual_mv) > worst_mv)
                worst_mv = residual_mv < 0.0 ? -residual_mv : residual_mv;
            if (index % 200 == 199)
                $display("%0d calibrations", index + 1);
        end

        $fclose(channel);
        $display("corner = %s", CORNER);
        $display("calibrations = %0d", COUNT);
        $display("offset_sigma_mv = %.3f", SIGMA_MV);
        $display("residual_mean_mv = %.4f", sum_mv / COUNT);
        $display("residual_sigma_mv = %.4f", $sqrt(sum_squares / COUNT - (sum_mv / COUNT) * (sum_mv / COUNT)));
        $display("residual_worst_mv = %.4f", worst_mv);
        $finish;
    end

endmodule
