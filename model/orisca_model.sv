// Real-number model of the 2-1-1 cascade, one clock cycle a step. Each rising
// edge of clk latches the three quantizers on the states that the last
// integrating phase left, then moves the four delaying integrators with those
// decisions, as the circuit does in phase 1 and phase 2 of one cycle. Every
// block figure (weights, OTA gain against swing, settling, noise, offsets,
// ladder levels, reference drop) comes from a block simulation through the
// +params file, and the ideal design values stand without it.
module orisca_model (
    input  logic       clk,
    input  real        vin,
    output logic       y1,
    output logic       y2,
    output logic [6:0] t3
);

    localparam int GAIN_POINTS = 9;
    localparam int PARAMETER_COUNT = 1 + 10 + 4 * 2 * GAIN_POINTS + 4 + 4 + 4 + 2 + 7 + 8;
    localparam real OSR = 16.0;

    // The gain sweeps stop at +-1 V. Beyond them we hold the end values, and the
    // OTA's output range (about +-2 V differential at 2.97 V) is a fixed clip.
    localparam real CLIP_V = 2.0;

    // block parameters, ideal by default
    real vref_v = 1.0;
    real w1_x = 0.25, w1_y1 = 0.25;
    real w2_x = 0.5, w2_y1 = 0.25;
    real w3_x = 1.0, w3_y1 = 0.375, w3_y2 = 0.25;
    real w4_x = 0.5, w4_y2 = 0.125, w4_y3 = 0.25;
    real gain_db [1:4][0:GAIN_POINTS-1];
    real level_v [1:4][0:GAIN_POINTS-1];
    real settle_error [1:4];
    real noise_v [1:4];
    real flicker_v [1:4];
    real cmp1_offset_v = 0.0, cmp2_offset_v = 0.0;
    real flash_threshold_v [0:6];
    real dac_level [0:7];

    // states, differential volts
    real x1 = 0.0, x2 = 0.0, x3 = 0.0, x4 = 0.0;
    integer seed1, seed2, seed3, seed4;

    // parameter file
    task automatic set_parameter(input string name, input real value, output bit known);
        known = 1;
        if (name == "vref_v") vref_v = value;
        else if (name == "int1_w_x") w1_x = value;
        else if (name == "int1_w_y1") w1_y1 = value;
        else if (name == "int2_w_x") w2_x = value;
        else if (name == "int2_w_y1") w2_y1 = value;
        else if (name == "int3_w_x") w3_x = value;
        else if (name == "int3_w_y1") w3_y1 = value;
        else if (name == "int3_w_y2") w3_y2 = value;
        else if (name == "int4_w_x") w4_x = value;
        else if (name == "int4_w_y2") w4_y2 = value;
        else if (name == "int4_w_y3") w4_y3 = value;
        else if (name == "cmp1_offset_v") cmp1_offset_v = value;
        else if (name == "cmp2_offset_v") cmp2_offset_v = value;
        else begin
            known = 0;
            for (int k = 1; k <= 4; k++) begin
                for (int j = 0; j < GAIN_POINTS; j++) begin
                    if (name == $sformatf("int%0d_gain_db_%0d", k, j)) begin gain_db[k][j] = value; known = 1; end
                    if (name == $sformatf("int%0d_level_v_%0d", k, j)) begin level_v[k][j] = value; known = 1; end
                end
                if (name == $sformatf("int%0d_settle_error", k)) begin settle_error[k] = value; known = 1; end
                if (name == $sformatf("int%0d_noise_v", k)) begin noise_v[k] = value; known = 1; end
                if (name == $sformatf("int%0d_flicker_v", k)) begin flicker_v[k] = value; known = 1; end
            end
            for (int m = 0; m < 7; m++)
                if (name == $sformatf("flash_threshold_v_%0d", m)) begin flash_threshold_v[m] = value; known = 1; end
            for (int c = 0; c < 8; c++)
                if (name == $sformatf("dac_level_%0d", c)) begin dac_level[c] = value; known = 1; end
        end
    endtask

    initial begin
        string path, name;
        real value;
        integer file, code, count, base;
        bit known;

        // ideal: no leak, full settling, no noise, ideal thresholds and levels
        for (int k = 1; k <= 4; k++) begin
            for (int j = 0; j < GAIN_POINTS; j++) begin
                gain_db[k][j] = 200.0;
                level_v[k][j] = -1.0 + 0.25 * j;
            end
            settle_error[k] = 0.0;
            noise_v[k] = 0.0;
            flicker_v[k] = 0.0;
        end
        for (int m = 0; m < 7; m++) flash_threshold_v[m] = (m - 3) / 14.0;
        for (int c = 0; c < 8; c++) dac_level[c] = (2 * c - 7) / 7.0;

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "orisca_model: cannot open %s", path);
            count = 0;
            while (!$feof(file)) begin
                code = $fscanf(file, "%s %f\n", name, value);
                if (code == 2) begin
                    set_parameter(name, value, known);
                    if (!known) $fatal(1, "orisca_model: unknown parameter %s in %s", name, path);
                    count++;
                end else if (code > 0 || !$feof(file)) begin
                    $fatal(1, "orisca_model: unreadable line after %0d parameters in %s", count, path);
                end
            end
            $fclose(file);
            if (count != PARAMETER_COUNT)
                $fatal(1, "orisca_model: %0d parameters in %s, %0d expected", count, path, PARAMETER_COUNT);
        end

        if (!$value$plusargs("seed=%d", base)) base = 1;
        seed1 = 1000 * base + 1;
        seed2 = 1000 * base + 2;
        seed3 = 1000 * base + 3;
        seed4 = 1000 * base + 4;
    end

    // OTA gain at an output level, linear between the sweep's points
    function automatic real ota_gain(input int k, input real level);
        real fraction;
        if (level <= level_v[k][0]) return 10.0 ** (gain_db[k][0] / 20.0);
        for (int j = 1; j < GAIN_POINTS; j++) begin
            if (level <= level_v[k][j]) begin
                fraction = (level - level_v[k][j-1]) / (level_v[k][j] - level_v[k][j-1]);
                return 10.0 ** ((gain_db[k][j-1] + fraction * (gain_db[k][j] - gain_db[k][j-1])) / 20.0);
            end
        end
        return 10.0 ** (gain_db[k][GAIN_POINTS-1] / 20.0);
    endfunction

    // One integrating phase of a delaying SC integrator with OTA gain A:
    // x' = p x + alpha u, alpha = 1 / (1 + (1 + Cs/Ci) / A), p = alpha (1 + 1 / A),
    // where u is the weighted sum of the inputs and Cs/Ci the sum of the
    // sampling weights. The step is then left short by the settling error.
    // The in-band flicker (RMS flicker_v) joins the white noise at OSR times its
    // power, so that its whole power lands in band. This is an estimate: its
    // shape within the band is lost.
    function automatic real integrate(input int k, input real x, input real u, input real sampling,
                                      input real normal);
        real gain, alpha, settled, next;
        gain = ota_gain(k, x + u);
        alpha = 1.0 / (1.0 + (1.0 + sampling) / gain);
        settled = alpha * (1.0 + 1.0 / gain) * x + alpha * u;
        next = x + (1.0 - settle_error[k]) * (settled - x)
               + $sqrt(noise_v[k] ** 2 + OSR * flicker_v[k] ** 2) * normal;
        if (next > CLIP_V) next = CLIP_V;
        if (next < -CLIP_V) next = -CLIP_V;
        return next;
    endfunction

    // decisions, then integration
    always @(posedge clk) begin
        real d1, d2, l3;
        int count;
        logic [6:0] thermometer;

        d1 = (x2 > cmp1_offset_v) ? 1.0 : -1.0;
        d2 = (x3 > cmp2_offset_v) ? 1.0 : -1.0;
        count = 0;
        for (int m = 0; m < 7; m++) begin
            thermometer[m] = (x4 > flash_threshold_v[m]);
            count += thermometer[m];
        end
        l3 = dac_level[count];

        y1 <= (d1 > 0.0);
        y2 <= (d2 > 0.0);
        t3 <= thermometer;

        x4 = integrate(4, x4, w4_x * x3 - vref_v * (w4_y2 * d2 + w4_y3 * l3),
                       w4_x + w4_y2 + w4_y3, $dist_normal(seed4, 0, 1000000) / 1.0e6);
        x3 = integrate(3, x3, w3_x * x2 - vref_v * (w3_y1 * d1 + w3_y2 * d2),
                       w3_x + w3_y1 + w3_y2, $dist_normal(seed3, 0, 1000000) / 1.0e6);
        x2 = integrate(2, x2, w2_x * x1 - vref_v * w2_y1 * d1, w2_x + w2_y1,
                       $dist_normal(seed2, 0, 1000000) / 1.0e6);
        // X and Y1 share Cs1
        x1 = integrate(1, x1, w1_x * vin - vref_v * w1_y1 * d1, w1_x,
                       $dist_normal(seed1, 0, 1000000) / 1.0e6);
    end

endmodule
