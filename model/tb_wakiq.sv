module tb_wakiq;

    logic clk = 0;
    logic reset = 1;
    logic noise_on = 0;
    real rf_emf = 0.0;
    real if_i, if_q;

    wakiq dut (.clk(clk), .reset(reset), .noise_on(noise_on), .rf_emf(rf_emf), .if_i(if_i), .if_q(if_q));

    localparam real PI = 3.141592653589793;
    localparam int BINS = 4;

    real f1_hz, f2_hz, v1, v2, phase2_deg, if_hz, settle_s, t, emf;
    int segments, steps, settle_steps;
    real sum_i_re [BINS], sum_i_im [BINS], sum_q_re [BINS], sum_q_im [BINS];
    real power_i [BINS], power_q [BINS];
    real mean_i_re [BINS], mean_i_im [BINS], mean_q_re [BINS], mean_q_im [BINS];

    task automatic tick();
        #1 clk = 1;
        #1 clk = 0;
    endtask

    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("error: +%s= not given", name);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        // run settings: incident tone amplitudes are source emf peaks
        f1_hz = required("f1_hz");
        f2_hz = required("f2_hz");
        v1 = required("v1");
        v2 = required("v2");
        phase2_deg = required("phase2_deg");
        if_hz = required("if_hz");
        settle_s = required("settle_s");
        segments = int'(required("segments"));
        noise_on = required("noise") != 0.0;

        #1;
        tick();
        reset = 0;

        // one segment is one period of the if
        steps = int'(1.0 / (if_hz * dut.dt_s));
        if (steps * dut.dt_s * if_hz - 1.0 > 1e-9 || 1.0 - steps * dut.dt_s * if_hz > 1e-9 || segments < 1) begin
            $display("error: the time step does not divide the if period, or no segment");
            $fatal(1);
        end
        settle_steps = int'(settle_s / dut.dt_s);

        for (int b = 0; b < BINS; b++) begin
            power_i[b] = 0.0;
            power_q[b] = 0.0;
            mean_i_re[b] = 0.0;
            mean_i_im[b] = 0.0;
            mean_q_re[b] = 0.0;
            mean_q_im[b] = 0.0;
        end

        for (int n = -settle_steps; n < segments * steps; n++) begin
            t = n * dut.dt_s;
            emf = v1 * $cos(2.0 * PI * f1_hz * t) + v2 * $cos(2.0 * PI * f2_hz * t + phase2_deg * PI / 180.0);
            rf_emf = emf;
            tick();

            if (n >= 0) begin
                if (n % steps == 0)
                    for (int b = 0; b < BINS; b++) begin
                        sum_i_re[b] = 0.0;
                        sum_i_im[b] = 0.0;
                        sum_q_re[b] = 0.0;
                        sum_q_im[b] = 0.0;
                    end

                // the output sampled after this step belongs to the step's end
                for (int b = 0; b < BINS; b++) begin
                    real angle;
                    angle = 2.0 * PI * (b + 1) * (n % steps + 1) / steps;
                    sum_i_re[b] += if_i * $cos(angle);
                    sum_i_im[b] -= if_i * $sin(angle);
                    sum_q_re[b] += if_q * $cos(angle);
                    sum_q_im[b] -= if_q * $sin(angle);
                end

                if (n % steps == steps - 1)
                    for (int b = 0; b < BINS; b++) begin
                        real scale;
                        scale = 2.0 / steps;
                        mean_i_re[b] += scale * sum_i_re[b] / segments;
                        mean_i_im[b] += scale * sum_i_im[b] / segments;
                        mean_q_re[b] += scale * sum_q_re[b] / segments;
                        mean_q_im[b] += scale * sum_q_im[b] / segments;
                        power_i[b] += scale * scale * (sum_i_re[b] ** 2 + sum_i_im[b] ** 2) / segments;
                        power_q[b] += scale * scale * (sum_q_re[b] ** 2 + sum_q_im[b] ** 2) / segments;
                    end
            end
        end

        // peak phasors, and one-sided densities in v^2/hz
        for (int b = 0; b < BINS; b++) begin
            $display("bin %0d f_hz %.6e i %.9e %.9e q %.9e %.9e", b + 1, (b + 1) * if_hz,
                     mean_i_re[b], mean_i_im[b], mean_q_re[b], mean_q_im[b]);
            $display("density %0d f_hz %.6e i %.9e q %.9e", b + 1, (b + 1) * if_hz,
                     power_i[b] / (2.0 * if_hz), power_q[b] / (2.0 * if_hz));
        end
        $finish;
    end

endmodule
