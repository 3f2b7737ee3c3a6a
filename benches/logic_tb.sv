// Self-checking testbench of the cancellation logic around the model
`timescale 1ns/1ps
module logic_tb;
    localparam int CYCLES = 4096;
    localparam int RESET_CYCLE = 2000;
    localparam int TONE_PERIOD = 64;
    localparam real AMPLITUDE_V = 0.5;
    localparam real OVERLOAD_V = 1.0;
    localparam int REPORTED_FAILURES = 10;

    // cancellation coefficients
    localparam int D0 = -2;
    localparam int D1 = 2;
    localparam int D3 = 2;

    // clk starts phi1, and CLKD rises 3 ns after phi2 starts
    logic clk = 0, clkd = 0;
    logic rst_n = 1;
    logic y1, y2;
    logic [6:0] t3;
    logic signed [9:0] dout;
    real vin = 0.0;

    always #14 clk = ~clk;

    initial begin
        #31;
        forever begin
            clkd = 1;
            #14 clkd = 0;
            #14;
        end
    end

    orisca_model model (.clk, .vin, .y1, .y2, .t3);
    cancel dut (.clk(clkd), .rst_n, .y1, .y2, .t3, .dout);

    // stream values, index k holds the sample of k cycles ago
    int stream1 [0:4];
    int stream2 [0:4];
    int stream3 [0:4];
    int expected = 0;
    int failures = 0;
    int words = 0;
    int cycle = 0;
    bit checking = 0;
    int lowest = 0, highest = 0;

    function automatic int ones(input logic [6:0] bits);
        ones = 0;
        for (int m = 0; m < 7; m++) ones += bits[m];
    endfunction

    // Y = z^-2 Y1 + z^-1 (1 - z^-1)^2 (d1 Y2 - d0 z^-1 Y1) + d1 d3 (1 - z^-1)^3 Y3
    function automatic int cancellation();
        int second [0:2] = '{1, -2, 1};
        int third [0:3] = '{1, -3, 3, -1};
        int sum;
        sum = stream1[2];
        for (int k = 0; k < 3; k++)
            sum += second[k] * (D1 * stream2[1 + k] - D0 * stream1[2 + k]);
        for (int k = 0; k < 4; k++)
            sum += D1 * D3 * third[k] * stream3[k];
        return sum;
    endfunction

    // zero history after reset, as in the logic
    always @(posedge clkd or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 5; k++) begin
                stream1[k] = 0;
                stream2[k] = 0;
                stream3[k] = 0;
            end
            expected = 0;
        end else begin
            for (int k = 4; k > 0; k--) begin
                stream1[k] = stream1[k - 1];
                stream2[k] = stream2[k - 1];
                stream3[k] = stream3[k - 1];
            end
            stream1[0] = y1 ? 7 : -7;
            stream2[0] = y2 ? 7 : -7;
            stream3[0] = 2 * ones(t3) - 7;
            // Icarus 13 can report $isunknown of a concatenation as true for
            // known bits, so unknown bits are found by a reduction instead.
            if ((^{y1, y2, t3}) === 1'bx) begin
                $display("logic_tb: unknown stream at cycle %0d", cycle);
                failures++;
            end
            expected = cancellation();
        end
    end

    // every word, half a period after its edge
    always @(negedge clkd) begin
        if (checking) begin
            words++;
            if ((^dout) === 1'bx || dout != expected) begin
                failures++;
                if (failures <= REPORTED_FAILURES)
                    $display("logic_tb: cycle %0d, dout %0d, expected %0d (reset %b)",
                             cycle, dout, expected, rst_n);
            end
            if (expected < lowest) lowest = expected;
            if (expected > highest) highest = expected;
        end
        cycle++;
    end

    // Sine input, changed between the model's edges. After the second reset it
    // goes past the overload point (-1.5 dBFS in the model) to widen the range of words.
    always @(negedge clk)
        vin = (cycle < RESET_CYCLE ? AMPLITUDE_V : OVERLOAD_V)
              * $sin(2.0 * 3.14159265358979 * cycle / TONE_PERIOD);

    // Reset is asserted twice, away from the clock edges: at the start and for
    // about three cycles in the middle of the run.
    initial begin
        #5 rst_n = 0;
        checking = 1;
        #60 rst_n = 1;
        wait (cycle == RESET_CYCLE);
        #5 rst_n = 0;
        #80 rst_n = 1;
        wait (cycle == CYCLES);
        $display("logic_tb: expected words from %0d to %0d", lowest, highest);
        $display("failures = %0d", failures);
        $display("words_checked = %0d", words);
        $finish;
    end
endmodule
