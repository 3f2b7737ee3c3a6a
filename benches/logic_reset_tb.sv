// Reset test of the cancellation logic: no unknown output bit after reset
`timescale 1ns/1ps
module logic_reset_tb;
    localparam int CYCLES = 256;

    logic clk = 0, clkd = 0;
    logic rst_n = 1'bx;
    logic drive = 0;
    logic model_y1, model_y2;
    logic [6:0] model_t3;
    logic y1, y2;
    logic [6:0] t3;
    logic signed [9:0] dout;
    real vin = 0.3;

    always #14 clk = ~clk;

    initial begin
        #31;
        forever begin
            clkd = 1;
            #14 clkd = 0;
            #14;
        end
    end

    orisca_model model (.clk, .vin, .y1(model_y1), .y2(model_y2), .t3(model_t3));
    cancel dut (.clk(clkd), .rst_n, .y1, .y2, .t3, .dout);

    // the streams stay unknown until the model drives them
    assign y1 = drive ? model_y1 : 1'bx;
    assign y2 = drive ? model_y2 : 1'bx;
    assign t3 = drive ? model_t3 : 7'bx;

    int unknown = 0;
    int cycles = 0;
    bit checking = 0;

    always @(negedge clkd) begin
        if (checking) begin
            cycles++;
            for (int b = 0; b < 10; b++) begin
                if (dout[b] === 1'bx || dout[b] === 1'bz) begin
                    unknown++;
                    $display("logic_reset_tb: dout[%0d] is %b in cycle %0d", b, dout[b], cycles);
                end
            end
        end
    end

    // two cycles unknown, two in reset with unknown streams, two with the model
    initial begin
        repeat (2) @(negedge clkd);
        #5 rst_n = 0;
        @(negedge clkd);
        checking = 1;
        @(negedge clkd);
        #5 drive = 1;
        repeat (2) @(negedge clkd);
        #5 rst_n = 1;
        wait (cycles == CYCLES);
        $display("unknown_outputs = %0d", unknown);
        $display("cycles_checked = %0d", cycles);
        $finish;
    end
endmodule
