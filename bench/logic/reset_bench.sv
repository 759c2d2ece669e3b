// Calibration logic reset test

`timescale 1ps / 1ps

module reset_bench;

    localparam int RESETS = 24;
    localparam int RANDOM_CYCLES = 1600;
    localparam int REPORT_LIMIT = 10;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       recalibrate;
    logic       decision;
    logic [5:0] trim;
    logic       short_inputs;
    logic       done;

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

    // Drive pseudo-random start inputs while the random phase is on
    //
    // Recalibrate is high about one cycle in eight and enable about one in
    // thirty-two, in runs of random length.
    logic [15:0] recalibrate_pattern;
    logic [15:0] enable_pattern;
    bit          pulsing_recalibrate;
    bit          pulsing_enable;

    initial begin
        recalibrate_pattern = 16'h3b59;
        enable_pattern = 16'h81f7;
    end

    always @(negedge clk) begin
        recalibrate_pattern = {recalibrate_pattern[14:0],
                               recalibrate_pattern[15] ^ recalibrate_pattern[13]
                               ^ recalibrate_pattern[12] ^ recalibrate_pattern[10]};
        enable_pattern = {enable_pattern[14:0],
                          enable_pattern[15] ^ enable_pattern[13] ^ enable_pattern[12] ^ enable_pattern[10]};
        if (pulsing_recalibrate)
            recalibrate = &recalibrate_pattern[2:0];
        if (pulsing_enable)
            enable = &enable_pattern[4:0];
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

    // Count recalibrations, to show that the sequences reach them
    //
    // A search starts from 100000, so a start with another code is a
    // recalibration. One from a held 100000 is not counted.
    int recalibrations;

    always @(posedge short_inputs) begin
        #1;
        if (checking && trim !== 6'b100000)
            recalibrations++;
    end

    // Assert reset at an arbitrary time, hold it and release it on a falling edge
    task automatic pulse_reset(input int delay_ps, input int hold_cycles, input logic enable_at_release,
                               input logic recalibrate_at_release);
        #(delay_ps);
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        check_known("reset asserted");
        @(negedge clk);
        enable = enable_at_release;
        recalibrate = recalibrate_at_release;
        repeat (hold_cycles) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Calibrate with enable, and leave done high
    task automatic calibrate;
        @(negedge clk);
        enable = 1'b1;
        repeat (50) @(negedge clk);
        enable = 1'b0;
    endtask

    // Run the sequences
    initial begin
        int seed;
        int search_cycles;
        int track_cycles;
        int delay_ps;
        int hold_cycles;
        logic enable_level;
        logic recalibrate_level;

        $timeformat(-9, 3, " ns", 0);
        seed = 7;
        unknowns = 0;
        checks = 0;
        recalibrations = 0;
        checking = 1'b0;
        pulsing_recalibrate = 1'b0;
        pulsing_enable = 1'b0;
        rst_n = 1'b1;
        enable = 1'b0;
        recalibrate = 1'b0;
        decision = 1'b0;

        // Leave the logic unknown from power-up, then reset it
        $display("reset from power-up");
        repeat (3) @(posedge clk);
        pulse_reset(1317, 3, 1'b0, 1'b1);
        repeat (8) @(negedge clk);
        recalibrate = 1'b0;
        repeat (2) @(negedge clk);

        // Calibrate once with recalibrate held high, then recalibrate
        $display("full calibration with recalibrate held high");
        recalibrate = 1'b1;
        calibrate();
        recalibrate = 1'b0;
        repeat (4) @(negedge clk);
        $display("recalibration");
        recalibrate = 1'b1;
        repeat (60) @(negedge clk);
        recalibrate = 1'b0;
        repeat (4) @(negedge clk);

        // Reset during the search at arbitrary times
        for (int index = 0; index < RESETS; index++) begin
            search_cycles = {$random(seed)} % 46;
            delay_ps = 1 + {$random(seed)} % 3998;
            hold_cycles = 1 + {$random(seed)} % 5;
            enable_level = index % 2 == 0;
            recalibrate_level = index % 3 == 0;
            $display("reset %0d in search cycle %0d, %0d ps after its edge, held %0d cycles, enable %0d and recalibrate %0d at release",
                     index + 1, search_cycles, delay_ps, hold_cycles, enable_level, recalibrate_level);
            @(negedge clk);
            enable = 1'b1;
            pulsing_recalibrate = index % 2 == 1;
            repeat (search_cycles + 1) @(posedge clk);
            pulsing_recalibrate = 1'b0;
            pulse_reset(delay_ps, hold_cycles, enable_level, recalibrate_level);
            repeat (50) @(negedge clk);
            enable = 1'b0;
            recalibrate = 1'b0;
            repeat (3) @(negedge clk);
        end

        // Reset during a recalibration at arbitrary times
        for (int index = 0; index < RESETS; index++) begin
            track_cycles = {$random(seed)} % 24;
            delay_ps = 1 + {$random(seed)} % 3998;
            hold_cycles = 1 + {$random(seed)} % 5;
            enable_level = index % 2 == 1;
            recalibrate_level = index % 3 != 2;
            $display("reset %0d in recalibration cycle %0d, %0d ps after its edge, held %0d cycles, enable %0d and recalibrate %0d at release",
                     RESETS + index + 1, track_cycles, delay_ps, hold_cycles, enable_level, recalibrate_level);
            calibrate();
            repeat (2) @(negedge clk);
            recalibrate = 1'b1;
            pulsing_recalibrate = index % 2 == 0;
            repeat (track_cycles + 1) @(posedge clk);
            pulsing_recalibrate = 1'b0;
            pulse_reset(delay_ps, hold_cycles, enable_level, recalibrate_level);
            repeat (60) @(negedge clk);
            enable = 1'b0;
            recalibrate = 1'b0;
            repeat (3) @(negedge clk);
        end

        // Drive both start inputs at random, with resets between
        $display("random start inputs for %0d cycles", RANDOM_CYCLES);
        calibrate();
        pulsing_recalibrate = 1'b1;
        pulsing_enable = 1'b1;
        for (int block = 0; block < RANDOM_CYCLES / 200; block++) begin
            repeat (150 + {$random(seed)} % 50) @(negedge clk);
            @(posedge clk);
            pulse_reset(1 + {$random(seed)} % 3998, 1 + {$random(seed)} % 3, 1'b0, 1'b0);
        end
        pulsing_recalibrate = 1'b0;
        pulsing_enable = 1'b0;
        enable = 1'b0;
        recalibrate = 1'b0;
        repeat (4) @(negedge clk);

        $display("%0d recalibrations started", recalibrations);
        $display("%0d checks", checks);
        $display("unknown_after_reset = %0d", unknowns);
        $finish;
    end

endmodule
