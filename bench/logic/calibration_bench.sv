// Calibration logic bench

`timescale 1ps / 1ps

module calibration_bench;

    localparam logic [5:0] MIDSCALE = 6'b100000;
    localparam logic [5:0] TOP_CODE = 6'b111111;
    localparam int RELEASE_CYCLE = 44;
    localparam int CALIBRATION_CYCLES = 46;
    localparam int TRACK_TRIALS = 8;
    localparam int NO_RELEASE = 1000;
    localparam int CYCLE_LIMIT = 64;
    localparam int PERIOD_PS = 4000;
    localparam int NOISY_CHANNELS = 3;
    localparam int REPORT_LIMIT = 10;

    logic       clkp;
    logic       clkn;
    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       recalibrate;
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
        .recalibrate  (recalibrate),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    // Noisy comparators, one seed each
    real                          noisy_offset_mv;
    logic                         noisy_enable;
    logic                         noisy_recalibrate;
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
            .recalibrate  (noisy_recalibrate),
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

    // Offset that puts the shorted threshold midway between a code and the next
    //
    // Above the top code the threshold is put half a step beyond it.
    function automatic real centred_offset(input logic [5:0] code);
        real step_mv;
        if (code == TOP_CODE) begin
            step_mv = dut.trim_mv(TOP_CODE) - dut.trim_mv(TOP_CODE - 6'd1);
            return -dut.trim_mv(TOP_CODE) - dut.short_mv - step_mv / 2.0;
        end
        return -(dut.trim_mv(code) + dut.trim_mv(code + 6'd1)) / 2.0 - dut.short_mv;
    endfunction

    // Offsets that give every code the same vote
    function automatic real offset_below_range();
        return -dut.trim_mv(6'd0) - dut.short_mv + 3.0;
    endfunction

    function automatic real offset_above_range();
        return -dut.trim_mv(TOP_CODE) - dut.short_mv - 3.0;
    endfunction

    // Cycles from a rising recalibrate to done for a number of trials
    function automatic int tracking_cycles(input int trials);
        return 2 + 6 * trials + 2;
    endfunction

    // Expected outputs
    typedef enum {HOLDING, SEARCHING, TRACKING} activity_type;

    activity_type activity;
    logic [5:0]   expected_trim;
    logic         expected_short;
    logic         expected_done;
    logic [5:0]   expected_code;
    logic [5:0]   final_code;
    logic         stepping_up;
    int           cycle;
    int           release_cycle;
    int           release_count;
    int           ones;
    logic         enable_seen;
    logic         recalibrate_seen;

    // Return the expectation to the reset state
    task automatic reset_expectation;
        activity = HOLDING;
        expected_trim = MIDSCALE;
        expected_short = 1'b0;
        expected_done = 1'b0;
        expected_code = 6'd0;
        final_code = MIDSCALE;
        stepping_up = 1'b0;
        cycle = -1;
        release_cycle = NO_RELEASE;
        release_count = 0;
        ones = 0;
        enable_seen = 1'b0;
        recalibrate_seen = 1'b0;
    endtask

    always @(negedge rst_n)
        reset_expectation();

    // Follow one cycle of the full search
    //
    // Bit 0 keeps its trial value until the release edge, which writes the
    // final code.
    task automatic search_step(input logic arriving);
        int step;
        int bit_index;
        int slot;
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
            if (bit_index > 0)
                expected_trim = expected_code;
            else
                final_code = expected_code;
        end
    endtask

    // Follow one cycle of the tracking recalibration
    //
    // A trial keeps its code for six cycles. The vote arriving on the edge
    // that decides a trial still comes from the code before any step, and the
    // logic drops it on the next edge, so the five counted votes arrive on
    // slots 0 to 4 and the trial is decided on slot 5.
    task automatic track_step(input logic arriving);
        int step;
        int slot;
        int trial;
        logic majority;
        step = cycle - 2;
        slot = step % 6;
        trial = step / 6 + 1;
        if (slot == 0) begin
            ones = arriving;
        end else if (slot < 5) begin
            ones += arriving;
        end else begin
            majority = ones >= 3;
            if (trial > 1 && majority != stepping_up) begin
                final_code = stepping_up ? expected_trim - 6'd1 : expected_trim;
                release_cycle = cycle + 1;
            end else if (trial == TRACK_TRIALS || (majority && expected_trim == TOP_CODE)
                    || (!majority && expected_trim == 6'd0)) begin
                final_code = expected_trim;
                release_cycle = cycle + 1;
            end else begin
                stepping_up = majority;
                expected_trim = majority ? expected_trim + 6'd1 : expected_trim - 6'd1;
            end
        end
    endtask

    // Follow the sequence one clock edge at a time
    //
    // The comparator samples the code 2.5 ns after the edge that set it, and
    // that decision is registered on the next edge. The votes on a trial code
    // set at cycle k therefore arrive at cycles k + 1 to k + 5. The reset
    // synchronizer holds the logic for two edges after rst_n rises, and both
    // start inputs count as low until then. A rising recalibrate is taken only
    // while done is high, and a rising enable wins over it.
    always @(posedge clk) begin
        logic arriving;
        logic start_search;
        logic start_track;

        arriving = shorted_decision(expected_trim);
        if (rst_n && release_count < 2) begin
            release_count++;
        end else if (rst_n) begin
            start_search = enable && !enable_seen;
            start_track = recalibrate && !recalibrate_seen && expected_done;
            enable_seen = enable;
            recalibrate_seen = recalibrate;

            if (start_search) begin
                activity = SEARCHING;
                cycle = 0;
                release_cycle = RELEASE_CYCLE;
                expected_trim = MIDSCALE;
                expected_short = 1'b1;
                expected_done = 1'b0;
                expected_code = 6'd0;
            end else if (start_track) begin
                activity = TRACKING;
                cycle = 0;
                release_cycle = NO_RELEASE;
                expected_short = 1'b1;
                expected_done = 1'b0;
            end else if (activity != HOLDING) begin
                cycle++;
                if (cycle == release_cycle) begin
                    expected_trim = final_code;
                    expected_short = 1'b0;
                end else if (cycle == release_cycle + 1) begin
                    expected_done = 1'b1;
                    activity = HOLDING;
                end else if (cycle > 1 && activity == SEARCHING) begin
                    search_step(arriving);
                end else if (cycle > 1) begin
                    track_step(arriving);
                end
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

    // Time the release and done against the clock edges
    realtime    clock_edge_time;
    realtime    release_time;
    realtime    done_time;
    realtime    release_edge_time;
    realtime    done_edge_time;
    logic [5:0] release_trim;
    logic [5:0] done_trim;

    always @(posedge clk)
        clock_edge_time = $realtime;

    always @(negedge short_inputs) begin
        release_time = $realtime;
        release_edge_time = clock_edge_time;
        #1;
        release_trim = trim;
    end

    always @(posedge done) begin
        done_time = $realtime;
        done_edge_time = clock_edge_time;
        #1;
        done_trim = trim;
    end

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
    bit track_voting;
    logic [0:23] track_votes;

    always @(negedge clk) begin
        int step;
        logic [0:6] pattern;
        logic wanted;
        if (voting && activity == SEARCHING && cycle < RELEASE_CYCLE) begin
            wanted = 1'b1;
            if (cycle > 1) begin
                step = cycle - 2;
                pattern = vote_pattern(inverted_votes, 5 - step / 7);
                wanted = pattern[step % 7];
            end
            dut.offset_mv = -dut.trim_mv(expected_trim) - dut.short_mv + (wanted ? -3.0 : 3.0);
        end else if (track_voting && activity == TRACKING && release_cycle == NO_RELEASE) begin
            wanted = cycle < $size(track_votes) ? track_votes[cycle] : 1'b0;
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

    // Check that the last end released the short one edge before done
    task automatic expect_release(input logic [5:0] code);
        $display("  short released at %t, done at %t, code %0d at release, expected %0d",
                 release_time, done_time, release_trim, code);
        if (release_time != release_edge_time)
            fail("the short was not released on a clock edge");
        if (done_time != done_edge_time)
            fail("done did not rise on a clock edge");
        if (done_time - release_time != PERIOD_PS)
            fail($sformatf("done rose %t after the release, expected one cycle", done_time - release_time));
        if (release_trim !== code)
            fail($sformatf("code %b at the release edge, expected %b", release_trim, code));
        if (done_trim !== release_trim)
            fail($sformatf("code %b when done rose, %b at the release", done_trim, release_trim));
    endtask

    // Count clock cycles until done, from the next rising edge
    task automatic count_to_done(output int cycles);
        cycles = 0;
        while (cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            @(negedge clk);
            if (done === 1'b1)
                break;
        end
    endtask

    // Raise enable and count clock cycles until done
    task automatic calibrate(output int cycles);
        @(negedge clk);
        enable = 1'b1;
        count_to_done(cycles);
    endtask

    // Raise recalibrate and count clock cycles until done
    task automatic recalibrate_counted(output int cycles);
        @(negedge clk);
        recalibrate = 1'b1;
        count_to_done(cycles);
    endtask

    // Lower enable on the next falling clock edge and wait
    task automatic lower_enable(input int cycles);
        @(negedge clk);
        enable = 1'b0;
        repeat (cycles) @(negedge clk);
    endtask

    // Lower recalibrate on the next falling clock edge and wait
    task automatic lower_recalibrate(input int cycles);
        @(negedge clk);
        recalibrate = 1'b0;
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
        int moved;

        $timeformat(-9, 3, " ns", 0);
        failures = 0;
        checking = 1'b0;
        voting = 1'b0;
        inverted_votes = 1'b0;
        track_voting = 1'b0;
        short_rises = 0;
        done_rises = 0;
        rst_n = 1'b0;
        enable = 1'b0;
        recalibrate = 1'b1;
        noisy_enable = 1'b0;
        noisy_recalibrate = 1'b0;
        apply(10.0);
        reset_expectation();

        // Silence the noise once the model has loaded its corner
        #1;
        dut.noise_sigma_mv = 0.0;

        // Release the power-up reset with recalibrate high
        @(posedge clk);
        checking = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        begin_case(1, "recalibrate before the first calibration is ignored");
        repeat (10) @(negedge clk);
        lower_recalibrate(2);
        recalibrate = 1'b1;
        lower_recalibrate(3);
        recalibrate = 1'b1;
        repeat (5) @(negedge clk);
        lower_recalibrate(1);
        recalibrate = 1'b1;
        repeat (20) @(negedge clk);
        lower_recalibrate(10);
        expect_count("recalibrations started before the first calibration", short_rises, 0);
        expect_count("done rises before the first calibration", done_rises, 0);
        end_case(1);

        begin_case(2, "rising enable calibrates in 46 cycles and holds the code");
        calibrate_at(4.1, 120);
        calibrate_at(-7.6, 120);
        calibrate_at(0.35, 120);
        calibrate_at(-18.2, 120);
        calibrate_at(21.7, 120);
        end_case(2);

        begin_case(3, "enable high across reset release gives one calibration");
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
        end_case(3);

        begin_case(4, "second rising enable after done takes the moved offset");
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
        end_case(4);

        begin_case(5, "enable pulsed during the search restarts it");
        lower_enable(3);
        dut.offset_mv = 6.6;
        calibrate_pulsed(17, 1, -5.2);
        calibrate_pulsed(30, 3, 13.1);
        calibrate_pulsed(2, 2, -0.8);
        calibrate_pulsed(43, 1, 3.3);
        end_case(5);

        begin_case(6, "reset during the search");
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
        end_case(6);

        begin_case(7, "offset beyond the trim span");
        calibrate_at(35.0, 20);
        if (trim !== 6'd0)
            fail("an offset of +35 mV does not end at code 0");
        calibrate_at(-35.0, 20);
        if (trim !== 6'd63)
            fail("an offset of -35 mV does not end at code 63");
        end_case(7);

        begin_case(8, "noisy votes move the code by at most one step");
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
            judge_noisy_codes(quiet_code, "its search", moved);
        end
        $display("  %0d of %0d noisy calibrations ended one step away", moved, NOISY_CHANNELS * $size(offsets));
        @(negedge clk);
        noisy_enable = 1'b0;
        end_case(8);

        begin_case(9, "split votes keep a bit on three ones or more");
        calibrate_voting(1'b0);
        calibrate_voting(1'b1);
        end_case(9);

        begin_case(10, "done rises one cycle after the release edge");
        calibrate_at(centred_offset(6'd26), 5);
        expect_release(6'd26);
        calibrate_at(centred_offset(6'd27), 5);
        expect_release(6'd27);
        recalibrate_steps(6'd30, 2);
        expect_release(6'd32);
        recalibrate_steps(6'd30, -2);
        expect_release(6'd28);
        end_case(10);

        begin_case(11, "recalibration follows a drift of up to seven steps");
        recalibrate_steps(6'd30, 0);
        recalibrate_steps(6'd20, 1);
        recalibrate_steps(6'd40, -1);
        recalibrate_steps(6'd30, 3);
        recalibrate_steps(6'd33, -3);
        recalibrate_steps(6'd28, 7);
        recalibrate_steps(6'd36, -7);
        end_case(11);

        begin_case(12, "a drift of nine steps ends after eight trials");
        recalibrate_drift(6'd30, centred_offset(6'd39), 6'd37, TRACK_TRIALS);
        recalibrate_drift(6'd30, centred_offset(6'd21), 6'd23, TRACK_TRIALS);
        end_case(12);

        begin_case(13, "recalibration at code 0 and code 63");
        recalibrate_drift(6'd0, offset_below_range(), 6'd0, 1);
        recalibrate_drift(6'd2, offset_below_range(), 6'd0, 3);
        recalibrate_steps(6'd0, 2);
        recalibrate_steps(6'd1, -1);
        recalibrate_drift(TOP_CODE, offset_above_range(), TOP_CODE, 1);
        recalibrate_drift(6'd61, offset_above_range(), TOP_CODE, 3);
        recalibrate_steps(6'd62, 1);
        recalibrate_steps(TOP_CODE, -1);
        end_case(13);

        begin_case(14, "recalibrate is ignored while done is low or held high");
        search_with_recalibrate(1, -6.1);
        search_with_recalibrate(2, 3.7);
        search_with_recalibrate(9, 12.9);
        search_with_recalibrate(23, -0.6);
        search_with_recalibrate(43, 7.3);
        search_with_recalibrate(44, -15.8);
        search_with_recalibrate(45, 1.9);
        tracking_with_recalibrate(2);
        tracking_with_recalibrate(7);
        tracking_with_recalibrate(20);
        tracking_with_recalibrate(38);
        tracking_with_recalibrate(39);
        recalibrate_after_reset();
        recalibrate_held();
        end_case(14);

        begin_case(15, "enable during a recalibration runs the full search");
        recalibrate_then_enable(1);
        recalibrate_then_enable(2);
        recalibrate_then_enable(9);
        recalibrate_then_enable(25);
        recalibrate_then_enable(37);
        recalibrate_then_enable(38);
        recalibrate_then_enable(39);
        end_case(15);

        begin_case(16, "reset during a recalibration");
        reset_while_tracking(4, 2113, 1'b0, 1'b0);
        reset_while_tracking(19, 77, 1'b0, 1'b1);
        reset_while_tracking(26, 3950, 1'b1, 1'b0);
        reset_while_tracking(33, 1500, 1'b1, 1'b1);
        end_case(16);

        begin_case(17, "noisy votes in a recalibration move the code by at most one step");
        noisy_recalibration(6'd30, -dut.trim_mv(6'd33) - dut.short_mv + 0.05);
        noisy_recalibration(6'd30, -dut.trim_mv(6'd27) - dut.short_mv - 0.05);
        noisy_recalibration(6'd45, -dut.trim_mv(6'd50) - dut.short_mv + 0.02);
        noisy_recalibration(6'd20, -dut.trim_mv(6'd16) - dut.short_mv - 0.10);
        end_case(17);

        begin_case(18, "start edges on the first idle cycle, at reset release and together");
        first_idle_edges();
        edges_at_release();
        both_edges();
        end_case(18);

        begin_case(19, "split votes in a recalibration are decided on the five counted");
        recalibrate_voting(24'b0_01101_0_10011_1_01010_0_00000, 6'd1, 3);
        recalibrate_voting(24'b1_10100_1_00101_0_11010_0_11111, -6'd2, 3);
        end_case(19);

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

    // Recalibrate with the votes of every cycle set by a pattern
    //
    // The pattern gives the vote arriving one edge after each cycle from the
    // start edge on. Every sixth vote, from cycle 0, is the one the logic
    // drops, and is set against the majority of the next trial where that
    // trial's count is split two to three.
    task automatic recalibrate_voting(input logic [0:23] votes, input logic [5:0] move, input int trials);
        int cycles;
        logic [5:0] code;
        calibrate_at(centred_offset(6'd24), 5);
        code = trim + move;
        lower_recalibrate(2);
        track_votes = votes;
        track_voting = 1'b1;
        recalibrate_counted(cycles);
        track_voting = 1'b0;
        $display("  vote pattern %b: code 24 to %0d in %0d cycles, expected %0d in %0d", votes, trim, cycles,
                 code, tracking_cycles(trials));
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(trials));
        if (trim !== code)
            fail($sformatf("code %b, expected %b", trim, code));
        repeat (10) @(negedge clk);
    endtask

    // Calibrate at one code, move the offset and recalibrate
    task automatic recalibrate_drift(input logic [5:0] start_code, input real offset_mv,
                                     input logic [5:0] code, input int trials);
        int cycles;
        int starts;
        int finishes;
        calibrate_at(centred_offset(start_code), 5);
        if (trim !== start_code)
            fail($sformatf("the search ends at code %0d, expected %0d", trim, start_code));
        lower_recalibrate(2);
        dut.offset_mv = offset_mv;
        starts = short_rises;
        finishes = done_rises;
        recalibrate_counted(cycles);
        $display("  code %0d to %0d in %0d cycles, expected %0d in %0d", start_code, trim, cycles,
                 code, tracking_cycles(trials));
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(trials));
        repeat (20) @(negedge clk);
        expect_count("recalibrations started", short_rises - starts, 1);
        expect_count("recalibrations finished", done_rises - finishes, 1);
        if (trim !== code)
            fail($sformatf("code %b, expected %b", trim, code));
        if (done !== 1'b1)
            fail("done is not high");
    endtask

    // Recalibrate after a drift of whole steps, with the threshold mid-step
    //
    // An upward drift of seven steps needs a ninth trial to see its reversal,
    // so it ends on the eight-trial limit, at the right code. A drift up to
    // code 63 ends on that code's own trial, one trial early.
    task automatic recalibrate_steps(input logic [5:0] start_code, input int drift);
        logic [5:0] code;
        real offset_mv;
        int trials;
        code = start_code + drift;
        offset_mv = centred_offset(code);
        trials = drift >= 0 ? drift + 2 : 1 - drift;
        if (code == TOP_CODE && drift > 0)
            trials--;
        if (trials > TRACK_TRIALS)
            trials = TRACK_TRIALS;
        if (searched_code(offset_mv) !== code)
            fail($sformatf("the bench offset gives code %0d, not %0d", searched_code(offset_mv), code));
        $display("  drift of %+0d steps from code %0d", drift, start_code);
        recalibrate_drift(start_code, offset_mv, code, trials);
    endtask

    // Pulse recalibrate at a cycle of a full search
    task automatic search_with_recalibrate(input int pulse_cycle, input real offset_mv);
        int cycles;
        int starts;
        int finishes;
        lower_enable(3);
        lower_recalibrate(1);
        dut.offset_mv = offset_mv;
        starts = short_rises;
        finishes = done_rises;
        @(negedge clk);
        enable = 1'b1;
        fork
            count_to_done(cycles);
            begin
                repeat (pulse_cycle) @(negedge clk);
                recalibrate = 1'b1;
                @(negedge clk);
                recalibrate = 1'b0;
            end
        join
        $display("  recalibrate pulsed at search cycle %0d", pulse_cycle);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        repeat (30) @(negedge clk);
        expect_count("calibrations started", short_rises - starts, 1);
        expect_count("calibrations finished", done_rises - finishes, 1);
        expect_code(offset_mv);
    endtask

    // Pulse recalibrate again at a cycle of a recalibration
    //
    // The drift of five steps down takes six trials, so the release is on
    // cycle 38 and done rises on cycle 39.
    task automatic tracking_with_recalibrate(input int pulse_cycle);
        int cycles;
        int starts;
        int finishes;
        calibrate_at(centred_offset(6'd40), 5);
        lower_recalibrate(2);
        dut.offset_mv = centred_offset(6'd35);
        starts = short_rises;
        finishes = done_rises;
        @(negedge clk);
        recalibrate = 1'b1;
        fork
            count_to_done(cycles);
            begin
                @(negedge clk);
                recalibrate = 1'b0;
                repeat (pulse_cycle - 1) @(negedge clk);
                recalibrate = 1'b1;
            end
        join
        $display("  recalibrate rising again at recalibration cycle %0d", pulse_cycle);
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(6));
        repeat (30) @(negedge clk);
        expect_count("recalibrations started", short_rises - starts, 1);
        expect_count("recalibrations finished", done_rises - finishes, 1);
        if (trim !== 6'd35)
            fail($sformatf("code %0d, expected 35", trim));
        lower_recalibrate(2);
    endtask

    // Pulse and hold recalibrate after a reset, before any calibration
    task automatic recalibrate_after_reset;
        int starts;
        calibrate_at(centred_offset(6'd22), 5);
        lower_enable(2);
        lower_recalibrate(2);
        assert_reset(2600);
        repeat (2) @(negedge clk);
        release_reset();
        starts = short_rises;
        repeat (4) @(negedge clk);
        recalibrate = 1'b1;
        lower_recalibrate(5);
        recalibrate = 1'b1;
        repeat (40) @(negedge clk);
        lower_recalibrate(3);
        $display("  recalibrate pulsed and held after a reset");
        expect_count("recalibrations started after the reset", short_rises - starts, 0);
        if (trim !== MIDSCALE || done !== 1'b0)
            fail($sformatf("code %b and done %b after the reset", trim, done));
    endtask

    // Hold recalibrate high long after its recalibration
    task automatic recalibrate_held;
        int cycles;
        int starts;
        int finishes;
        calibrate_at(centred_offset(6'd17), 5);
        lower_recalibrate(2);
        dut.offset_mv = centred_offset(6'd19);
        starts = short_rises;
        finishes = done_rises;
        recalibrate_counted(cycles);
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(4));
        repeat (150) @(negedge clk);
        $display("  recalibrate held for %0d cycles", cycles + 150);
        expect_count("recalibrations started", short_rises - starts, 1);
        expect_count("recalibrations finished", done_rises - finishes, 1);
        if (trim !== 6'd19)
            fail($sformatf("code %0d, expected 19", trim));
        lower_recalibrate(2);
    endtask

    // Raise enable at a cycle of a recalibration
    //
    // The drift of five steps down would release on cycle 38 and raise done
    // on cycle 39.
    task automatic recalibrate_then_enable(input int enable_cycle);
        int cycles;
        real offset_mv;
        calibrate_at(centred_offset(6'd40), 5);
        lower_enable(1);
        lower_recalibrate(1);
        offset_mv = centred_offset(6'd35);
        dut.offset_mv = offset_mv;
        @(negedge clk);
        recalibrate = 1'b1;
        repeat (enable_cycle) @(negedge clk);
        enable = 1'b1;
        count_to_done(cycles);
        $display("  enable rising at recalibration cycle %0d", enable_cycle);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        repeat (10) @(negedge clk);
        expect_code(offset_mv);
        lower_recalibrate(1);
    endtask

    // Reset during a recalibration and release with given start inputs
    task automatic reset_while_tracking(input int reset_cycle, input int delay_ps,
                                        input logic enable_at_release, input logic recalibrate_at_release);
        int starts;
        int finishes;
        real offset_mv;
        calibrate_at(centred_offset(6'd29), 5);
        lower_enable(1);
        lower_recalibrate(1);
        offset_mv = centred_offset(6'd34);
        dut.offset_mv = offset_mv;
        @(negedge clk);
        recalibrate = 1'b1;
        repeat (reset_cycle) @(negedge clk);
        assert_reset(delay_ps);
        @(negedge clk);
        enable = enable_at_release;
        recalibrate = recalibrate_at_release;
        repeat (3) @(negedge clk);
        starts = short_rises;
        finishes = done_rises;
        release_reset();
        repeat (100) @(negedge clk);
        $display("  reset at recalibration cycle %0d, enable %b and recalibrate %b at release",
                 reset_cycle, enable_at_release, recalibrate_at_release);
        expect_count("calibrations started after release", short_rises - starts, enable_at_release);
        expect_count("calibrations finished after release", done_rises - finishes, enable_at_release);
        if (enable_at_release)
            expect_code(offset_mv);
        else if (trim !== MIDSCALE || done !== 1'b0)
            fail($sformatf("code %b and done %b after the reset", trim, done));
        lower_enable(1);
        lower_recalibrate(1);
    endtask

    // Print the noisy channels' codes and judge each against the noiseless code
    //
    // A code one step away is counted in moved, and one further away fails.
    task automatic judge_noisy_codes(input logic [5:0] quiet_code, input string what, inout int moved);
        logic [5:0] noisy_code;
        for (int channel = 0; channel < NOISY_CHANNELS; channel++)
            $write(" %0d", noisy_trims[6*channel +: 6]);
        $write("\n");
        for (int channel = 0; channel < NOISY_CHANNELS; channel++) begin
            noisy_code = noisy_trims[6*channel +: 6];
            if (noisy_done[channel] !== 1'b1)
                fail($sformatf("seed %0d is not done after %s", channel + 1, what));
            if ($isunknown(noisy_code)
                    || (noisy_code > quiet_code ? noisy_code - quiet_code : quiet_code - noisy_code) > 1)
                fail($sformatf("seed %0d ends at code %0d", channel + 1, noisy_code));
            else if (noisy_code != quiet_code)
                moved++;
        end
    endtask

    // Recalibrate the noisy channels after a drift
    task automatic noisy_recalibration(input logic [5:0] start_code, input real offset_mv);
        logic [5:0] quiet_code;
        int moved;
        quiet_code = searched_code(offset_mv);
        moved = 0;
        @(negedge clk);
        noisy_enable = 1'b0;
        noisy_recalibrate = 1'b0;
        noisy_offset_mv = centred_offset(start_code);
        repeat (3) @(negedge clk);
        noisy_enable = 1'b1;
        repeat (CYCLE_LIMIT) @(negedge clk);
        $write("  code %0d searched, seeds give", start_code);
        for (int channel = 0; channel < NOISY_CHANNELS; channel++)
            $write(" %0d", noisy_trims[6*channel +: 6]);
        $write("\n");
        for (int channel = 0; channel < NOISY_CHANNELS; channel++)
            if (noisy_done[channel] !== 1'b1)
                fail($sformatf("seed %0d is not done after its search", channel + 1));

        noisy_offset_mv = offset_mv;
        repeat (3) @(negedge clk);
        noisy_recalibrate = 1'b1;
        repeat (CYCLE_LIMIT) @(negedge clk);
        $write("  offset %+.3f mV: noiseless code %0d, seeds recalibrate to", offset_mv, quiet_code);
        judge_noisy_codes(quiet_code, "its recalibration", moved);
        @(negedge clk);
        noisy_enable = 1'b0;
        noisy_recalibrate = 1'b0;
    endtask

    // Raise a start input for one cycle and count clock cycles until done
    task automatic pulse_and_count(input bit use_enable, output int cycles);
        if (use_enable)
            enable = 1'b1;
        else
            recalibrate = 1'b1;
        @(posedge clk);
        @(negedge clk);
        enable = 1'b0;
        recalibrate = 1'b0;
        count_to_done(cycles);
        cycles++;
    endtask

    // Raise each start input on the first idle cycle after done
    //
    // Each input rises on the falling edge where done is first seen high, so
    // the logic sees its edge on the first cycle with the search clock gated.
    task automatic first_idle_edges;
        int cycles;
        lower_enable(2);
        lower_recalibrate(2);
        dut.offset_mv = centred_offset(6'd44);
        pulse_and_count(1'b1, cycles);
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        expect_code(centred_offset(6'd44));

        dut.offset_mv = centred_offset(6'd12);
        pulse_and_count(1'b1, cycles);
        $display("  enable rising on the first cycle after a search");
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        expect_code(centred_offset(6'd12));

        dut.offset_mv = centred_offset(6'd14);
        pulse_and_count(1'b0, cycles);
        $display("  recalibrate rising on the first cycle after a search");
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(4));
        expect_code(centred_offset(6'd14));

        dut.offset_mv = centred_offset(6'd13);
        pulse_and_count(1'b0, cycles);
        $display("  recalibrate rising on the first cycle after a recalibration");
        expect_count("cycles from recalibrate to done", cycles, tracking_cycles(2));
        expect_code(centred_offset(6'd13));

        dut.offset_mv = centred_offset(6'd20);
        pulse_and_count(1'b1, cycles);
        $display("  enable rising on the first cycle after a recalibration");
        expect_count("cycles from enable to done", cycles, CALIBRATION_CYCLES);
        expect_code(centred_offset(6'd20));
        repeat (10) @(negedge clk);
    endtask

    // Release reset with each start input already high
    task automatic edges_at_release;
        int starts;
        int finishes;
        real offset_mv;
        logic enable_level;
        logic recalibrate_level;
        offset_mv = centred_offset(6'd38);
        dut.offset_mv = offset_mv;
        for (int levels = 1; levels < 4; levels++) begin
            enable_level = levels[1];
            recalibrate_level = levels[0];
            calibrate_at(offset_mv, 2);
            assert_reset(900);
            @(negedge clk);
            enable = enable_level;
            recalibrate = recalibrate_level;
            repeat (2) @(negedge clk);
            starts = short_rises;
            finishes = done_rises;
            release_reset();
            repeat (100) @(negedge clk);
            $display("  enable %b and recalibrate %b high at reset release", enable_level, recalibrate_level);
            expect_count("calibrations started", short_rises - starts, enable_level);
            expect_count("calibrations finished", done_rises - finishes, enable_level);
            if (enable_level)
                expect_code(offset_mv);
            else if (trim !== MIDSCALE || done !== 1'b0)
                fail($sformatf("code %b and done %b after the reset", trim, done));
            lower_enable(1);
            lower_recalibrate(1);
        end
    endtask

    // Raise enable and recalibrate together while holding a code
    task automatic both_edges;
        int cycles;
        real offset_mv;
        calibrate_at(centred_offset(6'd9), 5);
        lower_enable(2);
        lower_recalibrate(2);
        offset_mv = centred_offset(6'd11);
        dut.offset_mv = offset_mv;
        @(negedge clk);
        enable = 1'b1;
        recalibrate = 1'b1;
        count_to_done(cycles);
        $display("  enable and recalibrate rising together");
        expect_count("cycles from the rising edges to done", cycles, CALIBRATION_CYCLES);
        repeat (10) @(negedge clk);
        expect_code(offset_mv);
        lower_enable(2);
        lower_recalibrate(2);
    endtask

endmodule
