// Macro and logic clocks

`timescale 1ps / 1fs

module cotlatch_clocks (
    output logic clkp,
    output logic clkn,
    output logic clk
);

    // Run the sampling clock at 500 MHz, rising at 1 ns + k * 2 ns
    initial begin
        clkp = 1'b0;
        clkn = 1'b1;
        #1000;
        forever begin
            clkp = 1'b1;
            clkn = 1'b0;
            #1000;
            clkp = 1'b0;
            clkn = 1'b1;
            #1000;
        end
    end

    // Run the logic clock at 250 MHz, 1.5 ns after every second sampling edge
    initial begin
        clk = 1'b0;
        #2500;
        forever begin
            clk = 1'b1;
            #2000;
            clk = 1'b0;
            #2000;
        end
    end

endmodule
