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

    // parameter file: "name value" lines, "r3_ohm code value" for the table, # comments
    task automatic load(input string file);
        int    fd;
        int    code;
        int    found;
        int    table_count;
        int    scalar_count;
        real   value;
        string name;
        string line;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "helka_model: cannot open %s", file);
        table_count = 0;
        scalar_count = 0;
        while (!$feof(fd)) begin
            line = "";
            found = $fgets(line, fd);
            if (found == 0 || line.len() < 2 || line[0] == "#") continue;
            found = $sscanf(line, "%s", name);
            if (found != 1) continue;
            if (name == "r3_ohm") begin
                if ($sscanf(line, "%s %d %f", name, code, value) != 3 || code < 0 || code > 63)
                    $fatal(1, "helka_model: %s: bad table line: %s", file, line);
                r3_ohm[code] = value;
                table_count++;
            end else begin
                if ($sscanf(line, "%s %f", name, value) != 2)
                    $fatal(1, "helka_model: %s: bad line: %s", file, line);
                scalar_count++;
                if (name == "r1_ohm") r1_ohm = value;
                else if (name == "k_line") k_line = value;
                else if (name == "cref_f") cref_f = value;
                else if (name == "cpar_f") cpar_f = value;
                else if (name == "tau_flip_s") tau_flip_s = value;
                else if (name == "t_fixed_s") t_fixed_s = value;
                else if (name == "fit_temp_c") fit_temp_c = value;
                else if (name == "fit_vdd_v") fit_vdd_v = value;
                else if (name == "temp_1_per_k") temp_1_per_k = value;
                else if (name == "temp_2_per_k2") temp_2_per_k2 = value;
                else if (name == "vdd_1_per_v") vdd_1_per_v = value;
                else if (name == "vdd_2_per_v2") vdd_2_per_v2 = value;
                else if (name == "fv_gain_v_per_hz") fv_gain_v_per_hz = value;
                else if (name == "fv_tau_s") fv_tau_s = value;
                else scalar_count--;
            end
        end
        $fclose(fd);
        if (table_count != 64 || scalar_count != 14)
            $fatal(1, "helka_model: %s holds %0d of 64 table lines and %0d of 14 parameters",
                   file, table_count, scalar_count);
        if (r1_ohm <= 0.0 || k_line <= 0.0 || cref_f <= 0.0 || cpar_f < 0.0 || tau_flip_s <= 0.0
                || fv_tau_s <= 0.0)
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
