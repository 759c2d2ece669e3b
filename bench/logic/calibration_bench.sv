// Calibration logic bench

`timescale 1ps / 1ps

module calibration_bench;

    localparam logic [5:0] MIDSCALE = 6'b100000;
    localparam int DONE_CYCLE = 44;
    localparam int CALIBRATION_CYCLES = 45;
    localparam int CYCLE_LIMIT = 64;
    localparam int NOISY_CHANNELS = 3;
    localparam int REPORT_LIMIT = 10;

    logic       clkp;
    logic       clkn;
    logic       clk;
    logic       rst_n;
    logic       enable;
    real        inp;
    real        inn;
    logic       decision;
    logic [5:0] trim;
    logic       short_inputs;
    logic       done;

    // Comparator and logic under test
    cotlatch #(.CORNER("tt")) dut (
        .inp          (inp),
        .inn          (inn),
        .clkp         (clkp),
        .clkn         (clkn),
        .trim         (trim),
        .short_inputs (short_inputs),
        .out          (decision)
    );

    cotlatch_calibration calibration (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    // Noisy comparators, one seed each
    real                          noisy_offset_mv;
    logic                         noisy_enable;
    wire [6*NOISY_CHANNELS-1:0]   noisy_trims;
    wire [NOISY_CHANNELS-1:0]     noisy_done;

    for (genvar channel = 0; channel < NOISY_CHANNELS; channel++) begin : noisy
        wire       decision;
        wire [5:0] trim;
        wire       short_inputs;

        cotlatch #(.CORNER("tt"), .SEED(channel + 1)) comparator (
            .inp          (inp),
            .inn          (inn),
            .clkp         (clkp),
            .clkn         (clkn),
            .trim         (trim),
            .short_inputs (short_inputs),
            .out          (decision)
        );

        cotlatch_calibration calibration (
            .clk          (clk),
            .rst_n        (rst_n),
            .enable       (noisy_enable),
            .decision     (decision),
            .trim         (trim),
            .short_inputs (short_inputs),
            .done         (noisy_done[channel])
        );

        assign noisy_trims[6*channel +: 6] = trim;

        always @(noisy_offset_mv)
            comparator.offset_mv = noisy_offset_mv;
    end

    // Sampling and logic clocks
    cotlatch_clocks clocks (
        .clkp (clkp),
        .clkn (clkn),
        .clk  (clk)
    );

    // Apply a differential input in mV around 1.1 V
    task automatic apply(input real differential_mv);
        inp = 1.1 + differential_mv / 2000.0;
        inn = 1.1 - differential_mv / 2000.0;
    endtask

    // Decision of the quiet comparator with its inputs shorted
    function automatic logic shorted_decision(input logic [5:0] code);
        return dut.quiet_threshold_mv(code, 1'b1) < 0.0;
    endfunction

    // Search the code as the sequence would, one trial per bit
    function automatic logic [5:0] searched_code(input real offset_mv);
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

    // Expected outputs
    logic [5:0] expected_trim;
    logic       expected_short;
    logic       expected_done;
    logic [5:0] expected_code;
    int         cycle;
    int         release_count;
    int         ones;
    logic       enable_seen;

    // Return the expectation to the reset state
    task automatic reset_expectation;
        expected_trim = MIDSCALE;
        expected_short = 1'b0;
        expected_done = 1'b0;
        expected_code = 6'd0;
        cycle = -1;
        release_count = 0;
        ones = 0;
        enable_seen = 1'b0;
    endtask

    always @(negedge rst_n)
        reset_expectation();

    // Follow the sequence one clock edge at a time
    //
    // The comparator samples the code 2.5 ns after the edge that set it, and
    // that decision is registered on the next edge. The votes on a trial code
    // set at cycle k therefore arrive at cycles k + 1 to k + 5, and the bit is
    // settled at cycle k + 6. The reset synchronizer holds the logic for two
    // edges after rst_n rises, and enable counts as low until then.
    always @(posedge clk) begin
        logic arriving;
        int step;
        int bit_index;
        int slot;

        arriving = shorted_decision(expected_trim);
        if (rst_n && release_count < 2) begin
            release_count++;
        end else if (rst_n) begin
            if (enable && !enable_seen)
                cycle = 0;
            else if (cycle >= 0 && cycle < DONE_CYCLE)
                cycle++;
            enable_seen = enable;

            if (cycle == 0 || cycle == 1) begin
                expected_trim = MIDSCALE;
                expected_short = 1'b1;
                expected_done = 1'b0;
                expected_code = 6'd0;
            end else if (cycle > 1 && cycle < DONE_CYCLE) begin
                step = cycle - 2;
                bit_index = 5 - step / 7;
                slot = step % 7;
                if (slot == 0) begin
                    ones = 0;
                    expected_trim = expected_code | (6'd1 << bit_index);
                end else if (slot <= 5) begin
                    ones += arriving;
                end else begin
                    expected_code[bit_index] = ones >= 3;
                    expected_trim = expected_code;
                end
            end else if (cycle == DONE_CYCLE) begin
                expected_trim = expected_code;
                expected_short = 1'b0;
                expected_done = 1'b1;
            end
        end
    end

    // Failure counts
    int failures;
    int case_failures;
    bit checking;

    // Count one failure and report the first few of a case
    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (case_failures <= REPORT_LIMIT)
            $display("  FAIL at %t: %s", $realtime, message);
    endtask

    // Compare the outputs with the expectation
    task automatic compare_outputs(input string moment);
        if (trim !== expected_trim || short_inputs !== expected_short || done !== expected_done)
            fail($sformatf("%s, cycle %0d: trim %b short %b done %b, expected %b %b %b", moment, cycle,
                           trim, short_inputs, done, expected_trim, expected_short, expected_done));
    endtask

    // Check every clock cycle between edges
    always @(negedge clk)
        if (checking)
            compare_outputs("clock");

    // Count starts and finishes of calibration
    int short_rises;
    int done_rises;

    always @(posedge short_inputs)
        short_rises++;

    always @(posedge done)
        done_rises++;

    // Votes of each trial, five counted and two after them
    function automatic logic [0:6] vote_pattern(input bit inverted, input int bit_index);
        logic [0:6] pattern;
        case (bit_index)
            5: pattern = 7'b00110_11;
            4: pattern = 7'b10101_00;
            3: pattern = 7'b11000_11;
            2: pattern = 7'b01111_00;
            1: pattern = 7'b10001_11;
            default: pattern = 7'b11100_00;
        endcase
        return inverted ? ~pattern : pattern;
    endfunction

    // Code that the patterns give by a majority of three
    function automatic logic [5:0] pattern_code(input bit inverted);
        logic [5:0] code;
        logic [0:6] pattern;
        int count;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            pattern = vote_pattern(inverted, bit_index);
            count = 0;
            for (int slot = 0; slot < 5; slot++)
                count += pattern[slot];
            code[bit_index] = count >= 3;
        end
        return code;
    endfunction

    // Drive the offset so that each vote follows its pattern
    //
    // The offset is written 0.5 ns before the sampling edge that reads the
    // code set on this cycle's rising edge, and puts the threshold 3 mV to the
    // side that gives the wanted vote.
    bit voting;
    bit inverted_votes;

    always @(negedge clk) begin
        int step;
        logic [0:6] pattern;
        logic wanted;
        if (voting && cycle >= 0 && cycle < DONE_CYCLE) begin
            wanted = 1'b1;
            if (cycle > 1) begin
                step = cycle - 2;
                pattern = vote_pattern(inverted_votes, 5 - step / 7);
                wanted = pattern[step % 7];
            end
            dut.offset_mv = -dut.trim_mv(expected_trim) - dut.short_mv + (wanted ? -3.0 : 3.0);
        end
    end

    // Open and close a case
    task automatic begin_case(input int number, input string title);
        case_failures = 0;
        $display("case %0d: %s", number, title);
    endtask

    task automatic end_case(input int number);
        if (case_failures == 0)
            $display("case %0d passed", number);
        else
            $display("case %0d FAILED with %0d failures", number, case_failures);
    endtask

    // Check a case figure
    task automatic expect_count(input string what, input int value, input int expected);
        if (value != expected)
            fail($sformatf("%s is %0d, expected %0d", what, value, expected));
    endtask

    // Check the held code and done against the search at an offset
    task automatic expect_code(input real offset_mv);
        logic [5:0] code;
        code = searched_code(offset_mv);
        $display("  offset %+.3f mV: code %0d, expected %0d, threshold there %+.3f mV",
                 offset_mv, trim, code, offset_mv + dut.trim_mv(code));
        if (trim !== code)
            fail($sformatf("code %b, expected %b", trim, code));
        if (done !== 1'b1)
            fail("done is not high");
    endtask

    // Raise enable and count clock cycles until done
    task automatic calibrate(output int cycles);
        @(negedge clk);
        enable = 1'b1;
        cycles = 0;
        while (cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            @(negedge clk);
            if (done === 1'b1)
                break;
        end
    endtask

    // Lower enable on the next falling clock edge and wait
    task automatic lower_enable(input int cycles);
        @(negedge clk);
        enable = 1'b0;
        repeat (cycles) @(negedge clk);
    endtask

    // Calibrate at one offset and hold the code
    task automatic calibrate_at(input real offset_mv, input int hold_cycles);
        int cycles;
        lower_enable(3);
        dut.offset_mv = offset_mv;
        calibrate(cycles);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        repeat (hold_cycles) @(negedge clk);
        expect_code(offset_mv);
    endtask

    // Assert reset asynchronously, a given time after a rising clock edge
    task automatic assert_reset(input int delay_ps);
        @(posedge clk);
        #(delay_ps);
        rst_n = 1'b0;
        #1;
        compare_outputs("reset asserted");
    endtask

    // Release reset on a falling clock edge
    task automatic release_reset;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Run the cases
    initial begin
        int cycles;
        int starts;
        int finishes;
        real offset_mv;
        real offsets [8];
        logic [5:0] previous_code;
        logic [5:0] quiet_code;
        logic [5:0] noisy_code;
        int moved;

        $timeformat(-9, 3, " ns", 0);
        failures = 0;
        checking = 1'b0;
        voting = 1'b0;
        inverted_votes = 1'b0;
        short_rises = 0;
        done_rises = 0;
        rst_n = 1'b0;
        enable = 1'b0;
        noisy_enable = 1'b0;
        apply(10.0);
        reset_expectation();

        // Silence the noise once the model has loaded its corner
        #1;
        dut.noise_sigma_mv = 0.0;

        // Release the power-up reset
        @(posedge clk);
        checking = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);

        begin_case(1, "rising enable calibrates in 45 cycles and holds the code");
        calibrate_at(4.1, 120);
        calibrate_at(-7.6, 120);
        calibrate_at(0.35, 120);
        calibrate_at(-18.2, 120);
        calibrate_at(21.7, 120);
        end_case(1);

        begin_case(2, "enable high across reset release gives one calibration");
        lower_enable(5);
        dut.offset_mv = -2.9;
        assert_reset(1730);
        @(negedge clk);
        enable = 1'b1;
        repeat (4) @(negedge clk);
        starts = short_rises;
        finishes = done_rises;
        release_reset();
        repeat (300) @(negedge clk);
        expect_count("calibrations started", short_rises - starts, 1);
        expect_count("calibrations finished", done_rises - finishes, 1);
        expect_code(-2.9);
        end_case(2);

        begin_case(3, "second rising enable after done takes the moved offset");
        lower_enable(20);
        dut.offset_mv = 9.4;
        previous_code = trim;
        calibrate(cycles);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        repeat (100) @(negedge clk);
        expect_code(9.4);
        if (trim === previous_code)
            fail("the code did not move with the offset");
        calibrate_at(-12.3, 50);
        end_case(3);

        begin_case(4, "enable pulsed during the search restarts it");
        lower_enable(3);
        dut.offset_mv = 6.6;
        calibrate_pulsed(17, 1, -5.2);
        calibrate_pulsed(30, 3, 13.1);
        calibrate_pulsed(2, 2, -0.8);
        calibrate_pulsed(43, 1, 3.3);
        end_case(4);

        begin_case(5, "reset during the search");
        lower_enable(3);
        dut.offset_mv = 5.5;
        @(negedge clk);
        enable = 1'b1;
        repeat (17) @(negedge clk);
        assert_reset(1234);
        @(negedge clk);
        enable = 1'b0;
        repeat (3) @(negedge clk);
        starts = short_rises;
        release_reset();
        repeat (100) @(negedge clk);
        expect_count("calibrations started after release with enable low", short_rises - starts, 0);
        calibrate(cycles);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        repeat (20) @(negedge clk);
        expect_code(5.5);

        lower_enable(3);
        dut.offset_mv = -4.4;
        @(negedge clk);
        enable = 1'b1;
        repeat (30) @(negedge clk);
        assert_reset(3311);
        repeat (4) @(negedge clk);
        starts = short_rises;
        release_reset();
        repeat (300) @(negedge clk);
        expect_count("calibrations started after release with enable high", short_rises - starts, 1);
        expect_code(-4.4);
        end_case(5);

        begin_case(6, "offset beyond the trim span");
        calibrate_at(35.0, 20);
        if (trim !== 6'd0)
            fail("an offset of +35 mV does not end at code 0");
        calibrate_at(-35.0, 20);
        if (trim !== 6'd63)
            fail("an offset of -35 mV does not end at code 63");
        end_case(6);

        begin_case(7, "noisy votes move the code by at most one step");
        offsets[0] = -dut.trim_mv(6'd32) - dut.short_mv + 0.05;
        offsets[1] = -dut.trim_mv(6'd32) - dut.short_mv - 0.05;
        offsets[2] = -dut.trim_mv(6'd45) - dut.short_mv + 0.02;
        offsets[3] = -dut.trim_mv(6'd18) - dut.short_mv - 0.10;
        offsets[4] = -dut.trim_mv(6'd7) - dut.short_mv + 0.15;
        offsets[5] = -dut.trim_mv(6'd56) - dut.short_mv - 0.01;
        offsets[6] = -(dut.trim_mv(6'd50) + dut.trim_mv(6'd51)) / 2.0 - dut.short_mv;
        offsets[7] = -(dut.trim_mv(6'd12) + dut.trim_mv(6'd13)) / 2.0 - dut.short_mv;
        moved = 0;
        foreach (offsets[index]) begin
            offset_mv = offsets[index];
            quiet_code = searched_code(offset_mv);
            @(negedge clk);
            noisy_enable = 1'b0;
            noisy_offset_mv = offset_mv;
            repeat (3) @(negedge clk);
            noisy_enable = 1'b1;
            repeat (CYCLE_LIMIT) @(negedge clk);
            $write("  offset %+.3f mV: noiseless code %0d, seeds give", offset_mv, quiet_code);
            for (int channel = 0; channel < NOISY_CHANNELS; channel++)
                $write(" %0d", noisy_trims[6*channel +: 6]);
            $write("\n");
            for (int channel = 0; channel < NOISY_CHANNELS; channel++) begin
                noisy_code = noisy_trims[6*channel +: 6];
                if (noisy_done[channel] !== 1'b1)
                    fail($sformatf("seed %0d is not done", channel + 1));
                if ($isunknown(noisy_code)
                        || (noisy_code > quiet_code ? noisy_code - quiet_code : quiet_code - noisy_code) > 1)
                    fail($sformatf("seed %0d ends at code %0d", channel + 1, noisy_code));
                else if (noisy_code != quiet_code)
                    moved++;
            end
        end
        $display("  %0d of %0d noisy calibrations ended one step away", moved, NOISY_CHANNELS * $size(offsets));
        @(negedge clk);
        noisy_enable = 1'b0;
        end_case(7);

        begin_case(8, "split votes keep a bit on three ones or more");
        calibrate_voting(1'b0);
        calibrate_voting(1'b1);
        end_case(8);

        $display("failures = %0d", failures);
        $finish;
    end

    // Calibrate, pulse enable low at a cycle of the search, and move the offset
    task automatic calibrate_pulsed(input int pulse_cycle, input int low_cycles, input real offset_mv);
        int cycles;
        lower_enable(2);
        @(negedge clk);
        enable = 1'b1;
        repeat (pulse_cycle) @(negedge clk);
        enable = 1'b0;
        dut.offset_mv = offset_mv;
        repeat (low_cycles - 1) @(negedge clk);
        $display("  enable low for %0d cycles at cycle %0d", low_cycles, pulse_cycle);
        calibrate(cycles);
        expect_count("cycles from the last rising enable to done", cycles, CALIBRATION_CYCLES);
        repeat (20) @(negedge clk);
        expect_code(offset_mv);
    endtask

    // Calibrate with the votes of every trial set by a pattern
    task automatic calibrate_voting(input bit inverted);
        int cycles;
        logic [5:0] code;
        lower_enable(3);
        inverted_votes = inverted;
        voting = 1'b1;
        calibrate(cycles);
        voting = 1'b0;
        code = pattern_code(inverted);
        if (inverted)
            $display("  inverted vote patterns: code %0d, expected %0d", trim, code);
        else
            $display("  vote patterns: code %0d, expected %0d", trim, code);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        if (trim !== code)
            fail($sformatf("code %b, expected %b", trim, code));
        repeat (20) @(negedge clk);
    endtask

endmodule
