// Runs the model with a sine or DC input and writes each DOUT word of cancel.sv
`timescale 1ns/1ps
module model_tb;
    logic clk = 0, rst_n = 0;
    logic y1, y2;
    logic [6:0] t3;
    logic signed [9:0] dout;
    real vin = 0.0;
    real amplitude, offset;
    integer settle, cycles, points, tone_bin, file, n;
    string out_path;

    orisca_model model (.clk, .vin, .y1, .y2, .t3);
    cancel logic_unit (.clk, .rst_n, .y1, .y2, .t3, .dout);

    always #14 clk = ~clk;

    initial begin
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: +out= is required");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles= is required");
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 0;
        if (!$value$plusargs("points=%d", points)) points = cycles;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", out_path);

        // input for cycle n, held from one edge to the next
        @(negedge clk) rst_n = 1;
        for (n = 0; n < settle + cycles; n++) begin
            vin = offset + amplitude * $sin(2.0 * 3.14159265358979 * tone_bin * (n - settle) / points);
            @(posedge clk);
            #1;
            if ($isunknown(dout)) $fatal(1, "model_tb: dout unknown at cycle %0d", n);
            if (n >= settle) $fdisplay(file, "%0d", dout);
            @(negedge clk);
        end
        $fclose(file);
        $display("model_tb: %0d words", cycles);
        $finish;
    end
endmodule
