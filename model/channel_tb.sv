// Chip-level run of the channel model with the calibration logic, for the model bench
`timescale 1ns / 1fs

module channel_tb;

    localparam real CLOCK_NS = 15.625;
    localparam real TARGET_HZ = 470e3;
    localparam real SENSOR_F = 20e-12;
    localparam real CAL_LIMIT_NS = 400000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    wire  [5:0] trim;
    wire        sel;
    wire        done;
    wire        err;
    wire        sq;
    real        sensor_f = SENSOR_F;
    real        temp_c;
    real        vdd_v;
    real        vout_v;

    helka_model channel (
        .trim        (trim),
        .sel         (sel),
        .sensor_f    (sensor_f),
        .sensor_short(1'b0),
        .temp_c      (temp_c),
        .vdd_v       (vdd_v),
        .sq          (sq),
        .vout_v      (vout_v)
    );

    helka_cal logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .osc     (sq),
        .ext     (1'b0),
        .trim_ext(6'd0),
        .sel_ext (1'b0),
        .trim    (trim),
        .sel     (sel),
        .done    (done),
        .err     (err)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    function automatic real reference_s(input int code, input real temp);
        return channel.period_at(code, 1'b0, 0.0, 1'b0, temp, channel.fit_vdd_v);
    endfunction

    function automatic real sensor_s(input int code, input real sensor);
        return channel.period_at(code, 1'b1, sensor, 1'b0, channel.fit_temp_c, channel.fit_vdd_v);
    endfunction

    // Worst distance from the best-fit line in % of the 50 pF period: over the specification's four
    // capacitances (5, 10, 20 and 50 pF), or dense, over 5 to 50 pF in 0.5 pF steps
    real intercept_s;

    function automatic real linearity_pct(input int code, input bit dense);
        real xs [0:90];
        real ys [0:90];
        int  count;
        real mean_x;
        real mean_y;
        real sxx;
        real sxy;
        real slope;
        real worst;
        real deviation;
        count = dense ? 91 : 4;
        for (int index = 0; index < count; index++) begin
            if (dense) xs[index] = 5e-12 + 0.5e-12 * index;
            else       xs[index] = (index == 0) ? 5e-12 : (index == 1) ? 10e-12 : (index == 2) ? 20e-12 : 50e-12;
            ys[index] = sensor_s(code, xs[index]);
        end
        mean_x = 0.0;
        mean_y = 0.0;
        for (int index = 0; index < count; index++) begin
            mean_x += xs[index] / count;
            mean_y += ys[index] / count;
        end
        sxx = 0.0;
        sxy = 0.0;
        for (int index = 0; index < count; index++) begin
            sxx += (xs[index] - mean_x) ** 2;
            sxy += (xs[index] - mean_x) * (ys[index] - mean_y);
        end
        slope = sxy / sxx;
        intercept_s = mean_y - slope * mean_x;
        worst = 0.0;
        for (int index = 0; index < count; index++) begin
            deviation = ys[index] - (intercept_s + slope * xs[index]);
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst) worst = deviation;
        end
        return 100.0 * worst / ys[count - 1];
    endfunction

    // mean period of SQ over count whole periods
    task automatic measure_sq(input int count, output real period_s);
        real first;
        @(posedge sq);
        first = $realtime;
        repeat (count) @(posedge sq);
        period_s = 1e-9 * ($realtime - first) / count;
    endtask

    string params;
    string drift_file;
    int    drift_fd;
    int    code;
    real   period;
    real   lowest;
    real   highest;
    real   step;
    real   worst;
    real   drift;
    real   sample;
    real   settled;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "channel_tb: no +params=FILE");
        channel.load(params);
        temp_c = channel.fit_temp_c;
        vdd_v = channel.fit_vdd_v;

        // calibration on the reference, then the sensor
        #(1000.0);
        rst_n = 1'b1;
        fork
            wait (done === 1'b1);
            #(CAL_LIMIT_NS);
        join_any
        disable fork;
        if (done !== 1'b1) $fatal(1, "channel_tb: no done within %0.0f us", CAL_LIMIT_NS / 1000.0);
        code = trim;
        $display("trim_code = %0d", code);
        $display("cal_err = %0d", err);
        $display("cal_us = %0.3f", ($realtime - 1000.0) / 1000.0);
        $display("ref_freq_khz = %0.6f", 1e-3 / reference_s(code, temp_c));

        // the 20 pF sensor, by the equation and on SQ
        $display("p20_ns = %0.6f", 1e9 * sensor_s(code, SENSOR_F));
        repeat (2) @(posedge sq);
        measure_sq(4, period);
        $display("sq_20pf_ns = %0.6f", 1e9 * period);

        // linearity at the calibrated code, on four points and dense, and dense at the worst code
        $display("lin_err_pct = %0.6f", linearity_pct(code, 1'b0));
        $display("intercept_ns = %0.6f", 1e9 * intercept_s);
        $display("lin_fine_pct = %0.6f", linearity_pct(code, 1'b1));
        $display("intercept_fine_ns = %0.6f", 1e9 * intercept_s);
        worst = 0.0;
        for (int other = 0; other < 64; other++) begin
            sample = linearity_pct(other, 1'b1);
            if (sample > worst) worst = sample;
        end
        $display("lin_fine_all_pct = %0.6f", worst);

        // trim table on the reference
        lowest = 1e9;
        highest = -1e9;
        for (int other = 0; other < 63; other++) begin
            step = 100.0 * (reference_s(other + 1, temp_c) / reference_s(other, temp_c) - 1.0);
            if (step < lowest) lowest = step;
            if (step > highest) highest = step;
        end
        $display("step_max_pct = %0.6f", highest);
        $display("step_min_pct = %0.6f", lowest);
        $display("down_pct = %0.6f", 100.0 * (1.0 - reference_s(0, temp_c) / reference_s(32, temp_c)));
        $display("up_pct = %0.6f", 100.0 * (reference_s(63, temp_c) / reference_s(32, temp_c) - 1.0));

        // converter: full scale, and the settled output and ripple at 50 pF
        $display("fs_v = %0.6f", channel.settled_v(940e3));
        sensor_f = 50e-12;
        #(8.0e9 * channel.fv_tau_s);
        lowest = 1e9;
        highest = -1e9;
        settled = 0.0;
        for (int index = 0; index < 2000; index++) begin
            #(1e9 * sensor_s(code, 50e-12) / 1000.0);
            sample = channel.vout_now();
            settled += sample / 2000.0;
            if (sample < lowest) lowest = sample;
            if (sample > highest) highest = sample;
        end
        $display("vd_50pf_v = %0.6f", settled);
        $display("ripple_mv = %0.6f", 1e3 * (highest - lowest));

        // drift over temperature after the one calibration, where the parameters carry its terms
        if ($value$plusargs("drift=%s", drift_file)) begin
            drift_fd = $fopen(drift_file, "w");
            if (drift_fd == 0) $fatal(1, "channel_tb: cannot write %s", drift_file);
            worst = 0.0;
            for (int temperature = -40; temperature <= 125; temperature += 5) begin
                drift = 100.0 * (reference_s(code, 27.0) / reference_s(code, temperature) - 1.0);
                $fdisplay(drift_fd, "%0d %0.6f", temperature, drift);
                if (drift < 0.0) drift = -drift;
                if (drift > worst) worst = drift;
            end
            $fclose(drift_fd);
            $display("drift_pct = %0.6f", worst);
        end
        $finish;
    end

endmodule
