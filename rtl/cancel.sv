// Cancellation logic of the 2-1-1 cascade. The three bitstreams are combined
// as Y = z^-2 Y1 + z^-1 (1 - z^-1)^2 (d1 Y2 - d0 z^-1 Y1) + d1 d3 (1 - z^-1)^3 Y3
// with d0 = -2, d1 = 2 and d3 = 2, so that only the last stage's quantization
// error and its DAC error remain, shaped by (1 - z^-1)^4 and (1 - z^-1)^3.
// Every stream is scaled by 7, so Y1 and Y2 are +-7, Y3 is 2c - 7 for a
// thermometer count c, and dout is 7Y in two's complement.
module cancel (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             y1,
    input  logic             y2,
    input  logic [6:0]       t3,
    output logic signed [9:0] dout
);

    // stream values
    logic signed [4:0] v1, v2, v3;
    logic [2:0] count;

    always_comb begin
        count = 3'(t3[0]) + 3'(t3[1]) + 3'(t3[2]) + 3'(t3[3])
              + 3'(t3[4]) + 3'(t3[5]) + 3'(t3[6]);
        v1 = y1 ? 5'sd7 : -5'sd7;
        v2 = y2 ? 5'sd7 : -5'sd7;
        v3 = $signed({1'b0, count, 1'b0}) - 5'sd7;
    end

    // histories
    logic signed [4:0] v1_d1, v1_d2, v1_d3;
    logic signed [6:0] a_d1, a_d2, a_d3;
    logic signed [4:0] v3_d1, v3_d2, v3_d3;
    logic signed [6:0] a;

    // a = d1 Y2 - d0 z^-1 Y1
    assign a = 7'(2 * v2) + 7'(2 * v1_d1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            v1_d1 <= '0; v1_d2 <= '0; v1_d3 <= '0;
            a_d1  <= '0; a_d2  <= '0; a_d3  <= '0;
            v3_d1 <= '0; v3_d2 <= '0; v3_d3 <= '0;
        end else begin
            v1_d1 <= v1;    v1_d2 <= v1_d1; v1_d3 <= v1_d2;
            a_d1  <= a;     a_d2  <= a_d1;  a_d3  <= a_d2;
            v3_d1 <= v3;    v3_d2 <= v3_d1; v3_d3 <= v3_d2;
        end
    end

    // sum of the three paths
    logic signed [9:0] sum;

    always_comb begin
        sum = 10'(v1_d2)
            + 10'(a_d1) - 10'(2 * a_d2) + 10'(a_d3)
            + 10'(4 * (v3 - 3 * v3_d1 + 3 * v3_d2 - v3_d3));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= '0;
        else
            dout <= sum;
    end

endmodule
