// Calibration logic reset test

`timescale 1ps / 1ps

module reset_bench;

    localparam int RESETS = 24;
    localparam int REPORT_LIMIT = 10;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       decision;
    logic [5:0] trim;
    logic       short_inputs;
    logic       done;

    cotlatch_calibration calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    // Run the logic clock at 250 MHz
    initial begin
        clk = 1'b0;
        forever begin
            #2000;
            clk = ~clk;
        end
    end

    // Drive a known pseudo-random decision between clock edges
    logic [15:0] pattern;

    initial
        pattern = 16'hace1;

    always @(negedge clk) begin
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        decision = pattern[0];
    end

    // Check the outputs for unknown values
    int unknowns;
    int checks;
    bit checking;

    // Test each output on its own, because Icarus 13 reports a concatenation
    // of known bits as unknown.
    task automatic check_known(input string moment);
        checks++;
        if ($isunknown(trim) || $isunknown(short_inputs) || $isunknown(done)) begin
            unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("  UNKNOWN at %t, %s: trim %b short %b done %b", $realtime, moment,
                         trim, short_inputs, done);
        end
    endtask

    // Check just after every clock edge from the first reset on
    always @(clk)
        if (checking) begin
            #1;
            check_known("clock edge");
        end

    // Assert reset at an arbitrary time, hold it and release it on a falling edge
    task automatic pulse_reset(input int delay_ps, input int hold_cycles, input logic enable_at_release);
        #(delay_ps);
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        check_known("reset asserted");
        @(negedge clk);
        enable = enable_at_release;
        repeat (hold_cycles) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Run the sequences
    initial begin
        int seed;
        int search_cycles;
        int delay_ps;
        int hold_cycles;

        $timeformat(-9, 3, " ns", 0);
        seed = 7;
        unknowns = 0;
        checks = 0;
        checking = 1'b0;
        rst_n = 1'b1;
        enable = 1'b0;
        decision = 1'b0;

        // Leave the logic unknown from power-up, then reset it
        $display("reset from power-up");
        repeat (3) @(posedge clk);
        pulse_reset(1317, 3, 1'b0);
        repeat (8) @(negedge clk);

        // Calibrate once without interruption
        $display("full calibration");
        enable = 1'b1;
        repeat (60) @(negedge clk);
        enable = 1'b0;
        repeat (4) @(negedge clk);

        // Reset during the search at arbitrary times
        for (int index = 0; index < RESETS; index++) begin
            search_cycles = {$random(seed)} % 44;
            delay_ps = 1 + {$random(seed)} % 3998;
            hold_cycles = 1 + {$random(seed)} % 5;
            $display("reset %0d in search cycle %0d, %0d ps after its edge, held %0d cycles, enable %0d at release",
                     index + 1, search_cycles, delay_ps, hold_cycles, index % 2 == 0);
            @(negedge clk);
            enable = 1'b1;
            repeat (search_cycles + 1) @(posedge clk);
            pulse_reset(delay_ps, hold_cycles, index % 2 == 0);
            repeat (50) @(negedge clk);
            enable = 1'b0;
            repeat (3) @(negedge clk);
        end

        $display("%0d checks", checks);
        $display("unknown_after_reset = %0d", unknowns);
        $finish;
    end

endmodule
