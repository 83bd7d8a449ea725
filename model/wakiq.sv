module wakiq (
    input  logic clk,
    input  logic reset,
    input  logic noise_on,
    input  real  rf_emf,
    output real  if_i,
    output real  if_q
);

    localparam int PHASES = 4;
    localparam int HISTORY = 4096;

    // parameters, read from the file named by +params=
    real dt_s, lo_hz;
    real in_gain, in_delay_s;
    real cg_c1, cg_c2, cg_c3, cg_pole_hz, cg_delay_s;
    real cs_gate_gain, cs_c1, cs_c2, cs_c3, cs_pole_hz, cs_delay_s;
    real window_start_s [PHASES];
    real window_width_s [PHASES];
    real r_mid_ohm, c_mid_f, r_out_ohm, c_out_f, c_load_f;
    real noise_emf_v2hz;
    longint unsigned noise_seed;

    // state
    real history [HISTORY];
    int unsigned head;
    real time_s;
    real i_cg, i_cs;
    real v_mid [PHASES];
    real v_out [PHASES];
    longint unsigned random_state;
    real spare_gauss;
    bit spare_ready;

    function automatic void set_parameter(string name, real value);
        case (name)
            "dt_s": dt_s = value;
            "lo_hz": lo_hz = value;
            "in_gain": in_gain = value;
            "in_delay_s": in_delay_s = value;
            "cg_c1": cg_c1 = value;
            "cg_c2": cg_c2 = value;
            "cg_c3": cg_c3 = value;
            "cg_pole_hz": cg_pole_hz = value;
            "cg_delay_s": cg_delay_s = value;
            "cs_gate_gain": cs_gate_gain = value;
            "cs_c1": cs_c1 = value;
            "cs_c2": cs_c2 = value;
            "cs_c3": cs_c3 = value;
            "cs_pole_hz": cs_pole_hz = value;
            "cs_delay_s": cs_delay_s = value;
            "window_start_ip_s": window_start_s[0] = value;
            "window_start_qp_s": window_start_s[1] = value;
            "window_start_in_s": window_start_s[2] = value;
            "window_start_qn_s": window_start_s[3] = value;
            "window_width_ip_s": window_width_s[0] = value;
            "window_width_qp_s": window_width_s[1] = value;
            "window_width_in_s": window_width_s[2] = value;
            "window_width_qn_s": window_width_s[3] = value;
            "r_mid_ohm": r_mid_ohm = value;
            "c_mid_f": c_mid_f = value;
            "r_out_ohm": r_out_ohm = value;
            "c_out_f": c_out_f = value;
            "c_load_f": c_load_f = value;
            "noise_emf_v2hz": noise_emf_v2hz = value;
            "noise_seed": noise_seed = longint'(value);
            default: begin
                $display("error: unknown model parameter %s", name);
                $fatal(1);
            end
        endcase
    endfunction

    initial begin
        string path, line, name;
        int file, count;
        real value;
        bit seen [string];
        if (!$value$plusargs("params=%s", path)) begin
            $display("error: no +params= file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) begin
                $display("error: unparsed parameter line: %s", line);
                $fatal(1);
            end
            set_parameter(name, value);
            seen[name] = 1;
        end
        $fclose(file);
        if (seen.size() != 30) begin
            $display("error: %0d parameters in %s, 30 expected", seen.size(), path);
            $fatal(1);
        end
    end

    // seeded gaussian samples, xorshift64* and box-muller
    function automatic real uniform();
        random_state ^= random_state >> 12;
        random_state ^= random_state << 25;
        random_state ^= random_state >> 27;
        return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare_gauss;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.141592653589793 * uniform();
        spare_gauss = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // input emf at a delay, linear between samples
    function automatic real delayed(real delay_s);
        real steps, fraction;
        int whole;
        steps = delay_s / dt_s;
        whole = int'($floor(steps));
        fraction = steps - whole;
        return (1.0 - fraction) * history[(head - whole) % HISTORY]
             + fraction * history[(head - whole - 1) % HISTORY];
    endfunction

    // time a window of the lo period is open, integrated from zero to t
    function automatic real open_time(real t, real width, real period);
        real periods;
        periods = $floor(t / period);
        return periods * width + ((t - periods * period) < width ? (t - periods * period) : width);
    endfunction

    // share of this step that window k is open
    function automatic real window(int k);
        real period, start;
        period = 1.0 / lo_hz;
        start = time_s - window_start_s[k];
        return (open_time(start + dt_s, window_width_s[k], period)
              - open_time(start, window_width_s[k], period)) / dt_s;
    endfunction

    // one load: vdd, r_mid || c_mid, mid, r_out || c_out, out, c_load to ground
    // backward euler on the two node deviations, currents pulled into the switches
    task automatic load_step(int k, real pulled_mid, real pulled_out);
        real a11, a12, a22, b1, b2, det, mid, out;
        a11 = (c_mid_f + c_out_f) / dt_s + 1.0 / r_mid_ohm + 1.0 / r_out_ohm;
        a12 = -c_out_f / dt_s - 1.0 / r_out_ohm;
        a22 = (c_out_f + c_load_f) / dt_s + 1.0 / r_out_ohm;
        b1 = ((c_mid_f + c_out_f) * v_mid[k] - c_out_f * v_out[k]) / dt_s - pulled_mid;
        b2 = ((c_out_f + c_load_f) * v_out[k] - c_out_f * v_mid[k]) / dt_s - pulled_out;
        det = a11 * a22 - a12 * a12;
        mid = (b1 * a22 - a12 * b2) / det;
        out = (a11 * b2 - a12 * b1) / det;
        v_mid[k] = mid;
        v_out[k] = out;
    endtask

    always @(posedge clk) begin
        real noise, v_cg, v_cs, drive_cg, drive_cs;
        if (reset) begin
            for (int n = 0; n < HISTORY; n++) history[n] = 0.0;
            head = 0;
            time_s = 0.0;
            i_cg = 0.0;
            i_cs = 0.0;
            for (int k = 0; k < PHASES; k++) begin
                v_mid[k] = 0.0;
                v_out[k] = 0.0;
            end
            random_state = noise_seed;
            spare_ready = 0;
        end else begin
            // input-referred noise joins the source emf
            noise = noise_on && noise_emf_v2hz > 0.0 ? gauss() * $sqrt(noise_emf_v2hz / (2.0 * dt_s)) : 0.0;
            head = head + 1;
            history[head % HISTORY] = rf_emf + noise;

            // rfin and the cs gates
            v_cg = in_gain * delayed(in_delay_s + cg_delay_s);
            v_cs = cs_gate_gain * in_gain * delayed(in_delay_s + cs_delay_s);

            // drain currents, third-order polynomials
            drive_cg = cg_c1 * v_cg + cg_c2 * v_cg * v_cg + cg_c3 * v_cg * v_cg * v_cg;
            drive_cs = cs_c1 * v_cs + cs_c2 * v_cs * v_cs + cs_c3 * v_cs * v_cs * v_cs;

            // one pole at each drain node
            i_cg = i_cg + (drive_cg - i_cg) * (1.0 - $exp(-2.0 * 3.141592653589793 * cg_pole_hz * dt_s));
            i_cs = i_cs + (drive_cs - i_cs) * (1.0 - $exp(-2.0 * 3.141592653589793 * cs_pole_hz * dt_s));

            // each window takes the cg current into its own output and the cs current into the
            // opposite phase's mid node
            for (int k = 0; k < PHASES; k++)
                load_step(k, i_cs * window((k + 2) % PHASES), i_cg * window(k));

            time_s = time_s + dt_s;
        end
        if_i <= v_out[0] - v_out[2];
        if_q <= v_out[1] - v_out[3];
    end

endmodule
