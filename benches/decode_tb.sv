// Feeds sampled bitstreams through cancel and writes dout, one line a cycle
`timescale 1ns/1ps
module decode_tb;
    logic clk = 0, rst_n = 0, y1, y2;
    logic [6:0] t3;
    logic signed [9:0] dout;
    integer fin, fout, code, cycles;
    string in_path, out_path;

    cancel dut (.clk, .rst_n, .y1, .y2, .t3, .dout);

    always #14 clk = ~clk;

    initial begin
        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("decode_tb: +in= and +out= are required");
            $fatal(1);
        end
        fin = $fopen(in_path, "r");
        fout = $fopen(out_path, "w");
        if (fin == 0 || fout == 0) begin
            $display("decode_tb: cannot open %s or %s", in_path, out_path);
            $fatal(1);
        end
        cycles = 0;
        y1 = 0; y2 = 0; t3 = 0;
        @(negedge clk) rst_n = 1;
        while (!$feof(fin)) begin
            code = $fscanf(fin, "%b %b %b\n", y1, y2, t3);
            if (code != 3) begin
                $display("decode_tb: unreadable line after cycle %0d", cycles);
                $fatal(1);
            end
            @(posedge clk);
            #1;
            if ($isunknown(dout)) begin
                $display("decode_tb: dout unknown at cycle %0d", cycles);
                $fatal(1);
            end
            $fdisplay(fout, "%0d", dout);
            cycles = cycles + 1;
            @(negedge clk);
        end
        $fclose(fout);
        $display("decode_tb: %0d cycles", cycles);
        $finish;
    end
endmodule
