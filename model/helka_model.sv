// Real-number model of one Helka channel: the relaxation generator with its R3 trim, the capacitor
// selector and the sensor, and the frequency-to-voltage converter. Every parameter is read by load()
// from a file that the model bench writes from block runs at one corner. The generator flips its
// square wave every half period, and each flip drops one packet into the leaky integrator.
`timescale 1ns / 1fs

module helka_model (
    input  logic [5:0] trim,
    input  logic       sel,
    input  real        sensor_f,
    input  logic       sensor_short,
    input  real        temp_c,
    input  real        vdd_v,
    output logic       sq,
    output real        vout_v
);

    // generator
    real r3_ohm [0:63];
    real r1_ohm;
    real k_line;
    real cref_f;
    real cpar_f;
    real tau_flip_s;
    real t_fixed_s;

    // temperature and supply terms, relative to the fit point
    real fit_temp_c;
    real fit_vdd_v;
    real temp_1_per_k;
    real temp_2_per_k2;
    real vdd_1_per_v;
    real vdd_2_per_v2;

    // converter
    real fv_gain_v_per_hz;
    real fv_tau_s;

    bit loaded = 1'b0;

    function automatic real parallel(input real a, input real b);
        return a * b / (a + b);
    endfunction

    // CX's capacitance with the selected arm
    function automatic real cx_f(input logic sensor_arm, input real sensor);
        return sensor_arm ? sensor + cpar_f : cref_f;
    endfunction

    // Period in seconds, or 0 where the generator rests. The reference runs on a line in R1 || R3
    // through t_fixed, whose slope scales with CX's capacitance. The flip regenerates with tau_flip
    // from a CX slope that falls with the capacitance, which adds 2 tau ln(C / cref). The balanced
    // point is stable when R C is below tau.
    function automatic real period_at(input int code, input logic sensor_arm, input real sensor,
                                      input logic shorted, input real temp, input real vdd);
        real capacitance;
        real rc;
        real period;
        real dt;
        real dv;
        if (sensor_arm && shorted) return 0.0;
        capacitance = cx_f(sensor_arm, sensor);
        rc = parallel(r1_ohm, r3_ohm[code]) * capacitance;
        if (rc <= tau_flip_s) return 0.0;
        period = k_line * rc + 2.0 * tau_flip_s * $ln(capacitance / cref_f) + t_fixed_s;
        dt = temp - fit_temp_c;
        dv = vdd - fit_vdd_v;
        return period * (1.0 + temp_1_per_k * dt + temp_2_per_k2 * dt * dt)
                      * (1.0 + vdd_1_per_v * dv + vdd_2_per_v2 * dv * dv);
    endfunction

    // Settled differential output at a frequency, 4 f CA VREF RB
    function automatic real settled_v(input real frequency);
        return fv_gain_v_per_hz * frequency;
    endfunction

    // Each packet lifts the output by 2 CA VREF / CB, which is the gain over 2 RB CB
    function automatic real packet_v();
        return fv_gain_v_per_hz / (2.0 * fv_tau_s);
    endfunction

    localparam int PARAMETERS = 14;

    // index of a parameter name in the file, or -1
    function automatic int parameter_index(input string name);
        if (name == "r1_ohm") return 0;
        if (name == "k_line") return 1;
        if (name == "cref_f") return 2;
        if (name == "cpar_f") return 3;
        if (name == "tau_flip_s") return 4;
        if (name == "t_fixed_s") return 5;
        if (name == "fit_temp_c") return 6;
        if (name == "fit_vdd_v") return 7;
        if (name == "temp_1_per_k") return 8;
        if (name == "temp_2_per_k2") return 9;
        if (name == "vdd_1_per_v") return 10;
        if (name == "vdd_2_per_v2") return 11;
        if (name == "fv_gain_v_per_hz") return 12;
        if (name == "fv_tau_s") return 13;
        return -1;
    endfunction

    // parameter file: "name value" lines, "r3_ohm code value" for the table, # comments; every
    // name and code exactly once
    task automatic load(input string file);
        int    fd;
        int    code;
        int    index;
        int    found;
        real   value;
        string name;
        string line;
        bit    seen_code [0:63];
        bit    seen [0:PARAMETERS-1];
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "helka_model: cannot open %s", file);
        foreach (seen_code[i]) seen_code[i] = 1'b0;
        foreach (seen[i]) seen[i] = 1'b0;
        while (!$feof(fd)) begin
            line = "";
            found = $fgets(line, fd);
            if (found == 0 || line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s", name) != 1) continue;
            if (name == "r3_ohm") begin
                if ($sscanf(line, "%s %d %f", name, code, value) != 3 || code < 0 || code > 63)
                    $fatal(1, "helka_model: %s: bad table line: %s", file, line);
                if (seen_code[code]) $fatal(1, "helka_model: %s: code %0d given twice", file, code);
                seen_code[code] = 1'b1;
                r3_ohm[code] = value;
            end else begin
                index = parameter_index(name);
                if (index < 0 || $sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "helka_model: %s: bad line: %s", file, line);
                if (seen[index]) $fatal(1, "helka_model: %s: %s given twice", file, name);
                seen[index] = 1'b1;
                case (index)
                    0: r1_ohm = value;
                    1: k_line = value;
                    2: cref_f = value;
                    3: cpar_f = value;
                    4: tau_flip_s = value;
                    5: t_fixed_s = value;
                    6: fit_temp_c = value;
                    7: fit_vdd_v = value;
                    8: temp_1_per_k = value;
                    9: temp_2_per_k2 = value;
                    10: vdd_1_per_v = value;
                    11: vdd_2_per_v2 = value;
                    12: fv_gain_v_per_hz = value;
                    default: fv_tau_s = value;
                endcase
            end
        end
        $fclose(fd);
        foreach (seen_code[i])
            if (!seen_code[i]) $fatal(1, "helka_model: %s has no R3 at code %0d", file, i);
        foreach (seen[i])
            if (!seen[i]) $fatal(1, "helka_model: %s lacks parameter %0d of %0d", file, i + 1, PARAMETERS);
        foreach (r3_ohm[i])
            if (r3_ohm[i] <= 0.0) $fatal(1, "helka_model: %s holds R3 of %g ohm at code %0d", file, r3_ohm[i], i);
        if (r1_ohm <= 0.0 || k_line <= 0.0 || cref_f <= 0.0 || cpar_f < 0.0 || tau_flip_s <= 0.0
                || fv_gain_v_per_hz <= 0.0 || fv_tau_s <= 0.0)
            $fatal(1, "helka_model: %s holds a parameter out of range", file);
        loaded = 1'b1;
    endtask

    // square wave: a flip every half period, each from the inputs of its moment
    localparam real REST_POLL_NS = 100.0;

    real half_ns;
    real last_flip_ns;
    real last_update_ns;

    // output between packets
    function automatic real vout_now();
        return vout_v * $exp(-($realtime - last_update_ns) * 1e-9 / fv_tau_s);
    endfunction

    task automatic leak_to_now();
        vout_v = vout_v * $exp(-($realtime - last_update_ns) * 1e-9 / fv_tau_s);
        last_update_ns = $realtime;
    endtask

    initial begin
        sq = 1'b0;
        vout_v = 0.0;
        wait (loaded);
        last_flip_ns = $realtime;
        last_update_ns = $realtime;
        forever begin
            half_ns = 0.5e9 * period_at(trim, sel, sensor_f, sensor_short, temp_c, vdd_v);
            if (half_ns > 0.0) begin
                #(half_ns);
                sq = ~sq;
                leak_to_now();
                vout_v = vout_v + packet_v();
                last_flip_ns = $realtime;
            end else begin
                #(REST_POLL_NS);
            end
        end
    end

    // a resting generator sends no packets, and the integrator leaks towards zero
    always #(REST_POLL_NS) begin
        if (loaded && $realtime - last_flip_ns > 2.0 * REST_POLL_NS) leak_to_now();
    end

endmodule
