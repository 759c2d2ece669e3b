// Switching activity of the routed calibration logic

`timescale 1ns / 1ps

module activity_tb;

    localparam real PERIOD        = 4.0;
    localparam int  HOLD_CYCLES   = 200;
    localparam int  SEARCH_CYCLES = 46;
    localparam int  LIMIT_CYCLES  = 100;

    logic        clk         = 1'b0;
    logic        rst_n       = 1'b0;
    logic        enable      = 1'b0;
    logic        recalibrate = 1'b0;
    logic        decision    = 1'b0;
    logic [5:0]  trim;
    logic        short_inputs;
    logic        done;

    logic [31:0] lfsr = 32'h2545_f491;
    logic [5:0]  held_trim;
    string       state;
    string       vcd;
    int          cycles;

    cotlatch_calibration dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .recalibrate  (recalibrate),
        .decision     (decision),
        .trim         (trim),
        .short_inputs (short_inputs),
        .done         (done)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // Draw a decision 1 ns after every rising edge
    always @(posedge clk) begin
        #1.0;
        lfsr     = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
        decision = lfsr[31];
    end

    // Count the edges from the start pulse to done, the start edge included
    task automatic count_to_done(output int edges);
        edges = 0;
        do begin
            @(posedge clk);
            #0.5;
            edges++;
        end while (!done && edges < LIMIT_CYCLES);
        @(negedge clk);
    endtask

    task automatic start_dump();
        $dumpfile(vcd);
        $dumpvars(0, dut);
        $display("dumping %s from %0t ps", state, $time);
    endtask

    initial begin
        if (!$value$plusargs("state=%s", state) || !$value$plusargs("vcd=%s", vcd))
            $fatal(1, "give +state=hold|calibrate|recalibrate and +vcd=FILE");

        // Reset, then run the first calibration
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        enable = 1'b1;
        count_to_done(cycles);
        if (cycles != SEARCH_CYCLES)
            $fatal(1, "first calibration took %0d cycles, not %0d", cycles, SEARCH_CYCLES);
        $display("first calibration done in %0d cycles, trim %b", cycles, trim);
        repeat (2) @(negedge clk);
        enable = 1'b0;
        repeat (4) @(negedge clk);

        // Hold the code
        if (state == "hold") begin
            held_trim = trim;
            start_dump();
            repeat (HOLD_CYCLES) begin
                @(negedge clk);
                if (!done || short_inputs || trim !== held_trim)
                    $fatal(1, "the held code changed at %0t ps", $time);
            end
            $display("held trim %b for %0d cycles", trim, HOLD_CYCLES);
        end

        // Run one full search
        else if (state == "calibrate") begin
            start_dump();
            enable = 1'b1;
            count_to_done(cycles);
            if (cycles != SEARCH_CYCLES)
                $fatal(1, "the search took %0d cycles, not %0d", cycles, SEARCH_CYCLES);
            $display("search done in %0d cycles, trim %b", cycles, trim);
        end

        // Run one tracking recalibration from the held code
        else if (state == "recalibrate") begin
            held_trim = trim;
            start_dump();
            recalibrate = 1'b1;
            count_to_done(cycles);
            if (cycles < 16 || cycles > 52 || (cycles - 4) % 6 != 0)
                $fatal(1, "the recalibration took %0d cycles", cycles);
            $display("recalibration done in %0d cycles, trim %b to %b", cycles, held_trim, trim);
        end

        else
            $fatal(1, "unknown state %s", state);

        $finish;
    end

endmodule
