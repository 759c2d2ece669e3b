// Model decision times

`timescale 1ps / 1fs

module cotlatch_decision_bench;

    parameter CORNER = "tt";
    localparam real PERIOD_PS = 2000.0;

    real inp;
    real inn;
    logic clkp;
    logic clkn;
    logic out;

    cotlatch #(.CORNER(CORNER)) dut (
        .inp          (inp),
        .inn          (inn),
        .clkp         (clkp),
        .clkn         (clkn),
        .trim         (6'b100000),
        .short_inputs (1'b0),
        .out          (out)
    );

    // Apply a differential input in mV around 1.1 V
    task automatic apply(input real differential_mv);
        inp = 1.1 + differential_mv / 2000.0;
        inn = 1.1 - differential_mv / 2000.0;
    endtask

    // Run the sampling clock
    initial begin
        clkp = 1'b0;
        clkn = 1'b1;
        forever begin
            #(PERIOD_PS / 2.0);
            clkp = ~clkp;
            clkn = ~clkn;
        end
    end

    // Decide one input and return the time from the sampling edge to the output's change
    task automatic decide(input real differential_mv, output real time_ps);
        real edge_time;
        @(negedge clkp);
        apply(differential_mv);
        @(posedge clkp);
        edge_time = $realtime;
        time_ps = -1.0;
        fork : wait_output
            begin
                @(out);
                time_ps = $realtime - edge_time;
                disable wait_output;
            end
            begin
                #(PERIOD_PS - 1.0);
                disable wait_output;
            end
        join
    endtask

    // Decide an overdrive of either sign, each after 50 mV of the other sign
    task automatic measure(input real threshold, input int overdrive);
        real unused;
        real time_ps;
        decide(threshold - 50.0, unused);
        decide(threshold + overdrive, time_ps);
        $display("decision %0d rise %.2f ps", overdrive, time_ps);
        decide(threshold + 50.0, unused);
        decide(threshold - overdrive, time_ps);
        $display("decision %0d fall %.2f ps", overdrive, time_ps);
    endtask

    // Measure at the model's threshold with its noise silenced
    //
    // The transistors' transient is noiseless, so the model's must be too.
    initial begin
        real threshold;
        #1;
        dut.noise_sigma_mv = 0.0;
        threshold = dut.offset_mv + dut.trim_mv(6'b100000);
        measure(threshold, 1);
        measure(threshold, 2);
        measure(threshold, 5);
        measure(threshold, 100);
        $finish;
    end

endmodule
