// Decision errors against overdrive

`timescale 1ps / 1fs

module cotlatch_error_bench;

    parameter CORNER = "tt";
    parameter integer COUNT = 100000;
    parameter integer SEED = 1;

    real inp;
    real inn;
    logic clkp;
    logic clkn;
    logic out;

    cotlatch #(.CORNER(CORNER), .SEED(SEED)) dut (
        .inp          (inp),
        .inn          (inn),
        .clkp         (clkp),
        .clkn         (clkn),
        .trim         (6'b100000),
        .short_inputs (1'b0),
        .out          (out)
    );

    // Upper tail of the unit normal distribution
    function automatic real tail(input real x);
        real t;
        real series;
        t = 1.0 / (1.0 + 0.2316419 * x);
        series = t * (0.319381530 + t * (-0.356563782 + t * (1.781477937
                + t * (-1.821255978 + t * 1.330274429))));
        return 0.3989422804 * $exp(-x * x / 2.0) * series;
    endfunction

    // Apply the threshold plus or minus the overdrive
    task automatic apply(input real threshold, input real overdrive_mv, input logic above);
        inp = 1.1 + (threshold + (above ? overdrive_mv : -overdrive_mv)) / 2000.0;
        inn = 1.1 - (threshold + (above ? overdrive_mv : -overdrive_mv)) / 2000.0;
    endtask

    // Decide COUNT inputs of alternating sign at one overdrive at 500 MS/s
    //
    // Each input changes 1 ns before its sampling edge and each output is read
    // 1 ps before the next edge. A late output reads as x and counts apart
    // from a wrong one.
    task automatic run(input real overdrive_mv);
        real threshold;
        integer index;
        integer wrong;
        integer late;
        logic expected;
        threshold = dut.offset_mv + dut.trim_mv(6'b100000);
        wrong = 0;
        late = 0;
        apply(threshold, overdrive_mv, 0);
        for (index = 0; index < COUNT; index = index + 1) begin
            expected = index % 2;
            #1000;
            clkp = 1'b1;
            clkn = 1'b0;
            #1000;
            clkp = 1'b0;
            clkn = 1'b1;
            apply(threshold, overdrive_mv, (index + 1) % 2);
            #999;
            if (out === 1'bx)
                late = late + 1;
            else if (out !== expected)
                wrong = wrong + 1;
            #1;
        end
        $display("overdrive %.2f mV: %0d wrong and %0d late of %0d, error probability %.3e, Gaussian tail %.3e",
                overdrive_mv, wrong, late, COUNT, 1.0 * (wrong + late) / COUNT,
                tail(overdrive_mv / dut.noise_sigma_mv));
    endtask

    initial begin
        clkp = 1'b0;
        clkn = 1'b1;
        #1;
        $display("corner %s, input noise %.4f mV rms", CORNER, dut.noise_sigma_mv);
        run(0.1);
        run(0.2);
        run(0.3);
        run(0.5);
        run(0.7);
        run(1.0);
        $finish;
    end

endmodule
