// Self-checking testbench of helka_cal around the real-number model of the channel, at each corner's parameter set.
`timescale 1ns / 1fs

module helka_cal_tb;

    localparam real CLOCK_NS = 15.625;
    localparam real TARGET = 545.0;
    localparam real TARGET_NS = TARGET * CLOCK_NS / 4.0;
    localparam real LOW_KHZ = 462.95;
    localparam real HIGH_KHZ = 477.05;
    localparam real TIMEOUT_NS = 4096.0 * CLOCK_NS;
    localparam int  SHORTEST_CLOCKS = 54;
    localparam real SHORTEST_NS = SHORTEST_CLOCKS * CLOCK_NS;
    localparam real HOLD_NS = 30000.0;
    localparam int  OFFSET_CASES = 30;
    localparam int  LATE_START_CASES = 6;
    // flip time constant of a fast generator, on which an open sensor runs instead of resting
    localparam real FAST_TAU_S = 5e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ext = 1'b0;
    logic [5:0] trim_ext = 6'd0;
    logic       sel_ext = 1'b0;
    wire        osc;
    wire  [5:0] trim;
    wire        sel;
    wire        done;
    wire        err;

    real  sensor_f = 20e-12;
    logic sensor_short = 1'b0;
    real  temp_c = 27.0;
    real  vdd_v = 3.3;
    wire  sq;
    real  vout_v;

    helka_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .osc     (osc),
        .ext     (ext),
        .trim_ext(trim_ext),
        .sel_ext (sel_ext),
        .trim    (trim),
        .sel     (sel),
        .done    (done),
        .err     (err)
    );

    helka_model model (
        .trim        (trim),
        .sel         (sel),
        .sensor_f    (sensor_f),
        .sensor_short(sensor_short),
        .temp_c      (temp_c),
        .vdd_v       (vdd_v),
        .sq          (sq),
        .vout_v      (vout_v)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // bookkeeping
    int    checks = 0;
    int    failures = 0;
    int    late_start_failures = 0;
    int    error_flag_failures = 0;
    int    failures_before = 0;
    integer seed = 7411;
    string corner = "";

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us, %s: %s", $realtime / 1000.0, corner, message);
        end
    endtask

    // Start-up of the generator. The model runs from time zero, so its start from rest is made here.
    // osc stays low until the start, and then follows the model, inverted where the model is high
    // then, so that osc rises at the model's next edge. A late start holds osc high over one more
    // model edge, a first high phase of one whole period (about 1.46 half periods in the circuit,
    // which starts with CX at 0 V).
    logic following = 1'b0;
    logic held_level = 1'b0;
    logic inverted = 1'b0;
    bit   start_pending = 1'b0;
    bit   stretch_start = 1'b0;

    assign osc = following ? sq ^ inverted : held_level;

    always begin : start_up
        wait (start_pending);
        start_pending = 1'b0;
        inverted = sq;
        following = 1'b1;
        if (stretch_start) begin
            @(posedge osc);
            held_level = 1'b1;
            following = 1'b0;
            @(sq);
            inverted = ~inverted;
            following = 1'b1;
        end
    end

    task automatic stop_generator(input logic level);
        disable start_up;
        start_pending = 1'b0;
        held_level = level;
        following = 1'b0;
    endtask

    task automatic start_generator(input bit stretched);
        stop_generator(1'b0);
        stretch_start = stretched;
        start_pending = 1'b1;
    endtask

    // edges of osc
    int  osc_rises = 0;
    real last_rise_ns = 0.0;
    real last_edge_ns = 0.0;

    always @(posedge osc) begin
        osc_rises++;
        last_rise_ns = $realtime;
    end

    always @(osc) last_edge_ns = $realtime;

    // flags raised while a calibration runs, and err changes after it
    bit  watching = 1'b0;
    bit  early_flag = 1'b0;
    int  err_rises = 0;
    int  err_falls = 0;
    real err_rise_ns = 0.0;

    always @(posedge clk)
        if (watching && !done && (sel || err)) early_flag = 1'b1;

    always @(posedge err) begin
        err_rises++;
        err_rise_ns = $realtime;
    end

    always @(negedge err) err_falls++;

    // first oscillator edge and first code change after the release
    real release_time = 0.0;
    real first_rise_ns = -1.0;
    real first_change_ns = -1.0;
    bit  tracking = 1'b0;

    always @(posedge osc)
        if (tracking && first_rise_ns < 0.0) first_rise_ns = $realtime;

    always @(trim)
        if (tracking && first_change_ns < 0.0) first_change_ns = $realtime;

    // state and phase values reached from reset
    bit    state_reached [0:3];
    bit    phase_reached [0:3];
    string state_names [0:3];
    string phase_names [0:3];

    always @(posedge clk)
        if (dut.reset_n === 1'b1) begin
            state_reached[dut.state] = 1'b1;
            state_names[dut.state] = dut.state.name();
            phase_reached[dut.phase] = 1'b1;
            phase_names[dut.phase] = dut.phase.name();
        end

    // model access
    real base_r3 [0:63];
    real base_cref;
    real base_tau;

    function automatic real reference_ns(input int code);
        return 1e9 * model.period_at(code, 1'b0, 0.0, 1'b0, temp_c, vdd_v);
    endfunction

    function automatic real sensor_ns(input int code, input real farads);
        return 1e9 * model.period_at(code, 1'b1, farads, 1'b0, temp_c, vdd_v);
    endfunction

    function automatic real ideal_count(input int code);
        return 4.0 * reference_ns(code) / CLOCK_NS;
    endfunction

    function automatic real distance(input real count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    function automatic int best_code(input int not_this);
        int best;
        best = -1;
        for (int code = 0; code < 64; code++)
            if (code != not_this && (best < 0 || distance(ideal_count(code)) < distance(ideal_count(best)))) best = code;
        return best;
    endfunction

    task automatic load_corner(input string path);
        model.load(path);
        temp_c = model.fit_temp_c;
        vdd_v = model.fit_vdd_v;
        for (int code = 0; code < 64; code++) base_r3[code] = model.r3_ohm[code];
        base_cref = model.cref_f;
        base_tau = model.tau_flip_s;
    endtask

    // the corner's parameters, a good 20 pF sensor and the generator's pins at rest
    task automatic restore();
        for (int code = 0; code < 64; code++) model.r3_ohm[code] = base_r3[code];
        model.cref_f = base_cref;
        model.tau_flip_s = base_tau;
        sensor_f = 20e-12;
        sensor_short = 1'b0;
        ext = 1'b0;
    endtask

    // Process offsets: every step of the R3 table moves by up to 30 % of itself and the whole table
    // by up to 8 %, so the table stays monotonic.
    task automatic perturb_table();
        real ratio;
        model.r3_ohm[0] = base_r3[0] * (1.0 + 0.08 * $dist_uniform(seed, -1000, 1000) / 1000.0);
        for (int code = 1; code < 64; code++) begin
            ratio = base_r3[code] / base_r3[code - 1];
            ratio = 1.0 + (ratio - 1.0) * (1.0 + 0.3 * $dist_uniform(seed, -1000, 1000) / 1000.0);
            model.r3_ohm[code] = model.r3_ohm[code - 1] * ratio;
        end
    endtask

    // cref_f that puts the reference period at code + fraction on target_ns, by bisection on a log scale
    task automatic solve_cref(input int code, input real fraction, input real target_ns);
        real low;
        real high;
        real period;
        low = 1e-15;
        high = 1e-8;
        repeat (120) begin
            model.cref_f = $sqrt(low * high);
            period = reference_ns(code);
            if (fraction > 0.0) period = (1.0 - fraction) * period + fraction * reference_ns(code + 1);
            if (period < target_ns) low = model.cref_f;
            else                    high = model.cref_f;
        end
        model.cref_f = $sqrt(low * high);
    endtask

    // R3 at one code that puts its reference period on target_ns; the caller scales the rest
    task automatic solve_r3(input int code, input real target_ns, output real ohms);
        real low;
        real high;
        low = 1.0;
        high = 1e9;
        repeat (120) begin
            model.r3_ohm[code] = $sqrt(low * high);
            if (reference_ns(code) < target_ns) low = model.r3_ohm[code];
            else                                high = model.r3_ohm[code];
        end
        ohms = $sqrt(low * high);
    endtask

    // sensor capacitance whose period at code is target_ns
    function automatic real solve_sensor(input int code, input real target_ns);
        real low;
        real high;
        real middle;
        low = 1e-16;
        high = 1e-9;
        repeat (120) begin
            middle = $sqrt(low * high);
            if (sensor_ns(code, middle) < target_ns) low = middle;
            else                                     high = middle;
        end
        return $sqrt(low * high);
    endfunction

    // waits on the clock, so that nothing hangs on a dead generator
    task automatic wait_done(input real limit_ns, output real took_ns);
        real deadline;
        deadline = $realtime + limit_ns;
        while (done !== 1'b1 && $realtime < deadline) @(posedge clk);
        took_ns = $realtime - release_time;
    endtask

    task automatic wait_err(input logic level, input real limit_ns, output bit found);
        real deadline;
        deadline = $realtime + limit_ns;
        while (err !== level && $realtime < deadline) @(posedge clk);
        found = err === level;
    endtask

    task automatic wait_rises(input int count, input real limit_ns, output bit found);
        real deadline;
        int  target;
        deadline = $realtime + limit_ns;
        target = osc_rises + count;
        while (osc_rises < target && $realtime < deadline) @(posedge clk);
        found = osc_rises >= target;
    endtask

    // one whole period of osc, or 0 where none comes within limit_ns
    task automatic measure_period(input real limit_ns, output real period_ns);
        bit  found;
        real start;
        period_ns = 0.0;
        wait_rises(1, limit_ns, found);
        if (!found) return;
        start = last_rise_ns;
        wait_rises(1, limit_ns, found);
        if (found) period_ns = last_rise_ns - start;
    endtask

    // start a calibration: reset, then release with the generator started start_ns after the release
    task automatic restart(input real start_ns, input bit stretched, input bit start);
        stop_generator(1'b0);
        rst_n = 1'b0;
        #(200.0 + 1.37);
        first_rise_ns = -1.0;
        first_change_ns = -1.0;
        if (!start) begin
            rst_n = 1'b1;
            release_time = $realtime;
            tracking = 1'b1;
        end else if (start_ns < 0.0) begin
            start_generator(stretched);
            #(-start_ns);
            rst_n = 1'b1;
            release_time = $realtime;
            tracking = 1'b1;
        end else begin
            rst_n = 1'b1;
            release_time = $realtime;
            tracking = 1'b1;
            #(start_ns);
            start_generator(stretched);
        end
    endtask

    // Final code against the model: the best code, or the next-best where the count quantisation of 1
    // can swap the two; err by the verify count; 470 kHz within 1.5 % where the trim reaches it.
    task automatic check_result(input string name, input int final_code, input logic final_err);
        int  first;
        int  second;
        real khz;
        first = best_code(-1);
        second = best_code(first);
        check(final_code == first || final_code == second && distance(ideal_count(second)) - distance(ideal_count(first)) < 2.0,
              $sformatf("%s: code %0d, best %0d, next %0d", name, final_code, first, second));

        // good verify counts are 537 to 552; a count within one of either end may read either way
        if (ideal_count(final_code) > 537.0 && ideal_count(final_code) < 552.0)
            check(final_err === 1'b0, $sformatf("%s: err with %0.2f counts at code %0d", name, ideal_count(final_code), final_code));
        else if (ideal_count(final_code) < 536.0 || ideal_count(final_code) > 553.0)
            check(final_err === 1'b1, $sformatf("%s: no err with %0.2f counts at code %0d", name, ideal_count(final_code), final_code));

        if (distance(ideal_count(first)) < 4.0) begin
            khz = 1e6 / reference_ns(final_code);
            check(khz >= LOW_KHZ && khz <= HIGH_KHZ && final_err === 1'b0,
                  $sformatf("%s: reference at %0.2f kHz, err %0b", name, khz, final_err));
        end
    endtask

    // a whole calibration on the present parameters, with the usual checks
    real done_ns;

    task automatic calibrate(input string name, input real start_ns, input bit stretched, input bit sensor_good,
                             output int final_code, output logic final_err);
        real took;
        real limit;
        logic [5:0] held_trim;
        restart(start_ns, stretched, 1'b1);
        early_flag = 1'b0;
        watching = 1'b1;
        check(done === 1'b0 && sel === 1'b0 && err === 1'b0, $sformatf("%s: flags not clear after reset", name));
        limit = ((start_ns > 0.0) ? start_ns : 0.0) + 47.0 * reference_ns(63) + 1000.0;
        wait_done(limit + 2.0 * TIMEOUT_NS, took);
        done_ns = $realtime;
        watching = 1'b0;
        tracking = 1'b0;
        final_code = trim;
        final_err = err;
        check(done === 1'b1, $sformatf("%s: done never rose", name));
        check(!early_flag, $sformatf("%s: sel or err rose before done", name));
        check(sel === 1'b1, $sformatf("%s: sensor not selected at done", name));
        check_result(name, final_code, final_err);

        // three periods pass after the first real edge, then four are counted at 100000
        check(first_change_ns - first_rise_ns > 6.0 * reference_ns(32) - 5.0,
              $sformatf("%s: first code change %0.3f us after the first SQ edge", name, (first_change_ns - first_rise_ns) / 1000.0));
        check(took < limit, $sformatf("%s: done after %0.1f us", name, took / 1000.0));

        // On a good sensor the code and sel hold, and err keeps the calibration's verdict while the
        // monitor judges the sensor's periods.
        if (sensor_good) begin
            held_trim = trim;
            err_rises = 0;
            #(HOLD_NS);
            check(done === 1'b1 && sel === 1'b1 && trim === held_trim && err === final_err,
                  $sformatf("%s: outputs moved after done", name));
            if (final_err === 1'b0) check(err_rises == 0, $sformatf("%s: err rose on a good sensor", name));
        end
    endtask

    // the error rule at its integer limits, on a generator whose period ignores the code
    task automatic limit_case(input real count, input logic expected);
        real took;
        restore();
        for (int code = 0; code < 64; code++) model.r3_ohm[code] = base_r3[32];
        solve_cref(32, 0.0, count * CLOCK_NS / 4.0);
        restart(3.3, 1'b0, 1'b1);
        wait_done(47.0 * reference_ns(0) + 2.0 * TIMEOUT_NS, took);
        check(done === 1'b1, $sformatf("limit %0.0f counts: done never rose", count));
        check(err === expected, $sformatf("limit %0.0f counts: err %0b", count, err));
    endtask

    int   code;
    logic flag;
    real  took;
    real  period;
    real  expected;
    real  farads;
    bit   found;
    logic [5:0] code_at_stop;
    real  sensors [0:2] = '{5e-12, 20e-12, 50e-12};

    // nominal calibration, the handover and good sensors of 5, 20 and 50 pF
    task automatic nominal_cases();
        restore();
        sensor_f = 5e-12;
        calibrate("nominal", 1000.0, 1'b0, 1'b0, code, flag);
        $display("%s: code %0d, reference %0.2f kHz, done %0.1f us after the first SQ edge", corner, code,
                 1e6 / reference_ns(code), (done_ns - first_rise_ns) / 1000.0);
        err_rises = 0;
        foreach (sensors[index]) begin
            sensor_f = sensors[index];
            expected = sensor_ns(code, sensor_f);
            // the period in flight when the sensor changes mixes the two
            wait_rises(2, 3.0 * expected + 1000.0, found);
            measure_period(2.0 * expected + 1000.0, period);
            check(period > expected - 0.01 && period < expected + 0.01,
                  $sformatf("%0.0f pF sensor: SQ period %0.3f us, the model gives %0.3f us", sensor_f * 1e12,
                            period / 1000.0, expected / 1000.0));
            wait_rises(6, 7.0 * expected + 1000.0, found);
            check(found && done === 1'b1 && sel === 1'b1 && trim === 6'(code) && err === 1'b0,
                  $sformatf("%0.0f pF sensor: done %b sel %b code %0d err %b", sensor_f * 1e12, done, sel, trim, err));
        end
        check(err_rises == 0, "good sensors: err rose after the handover");
    endtask

    // random process offsets over the whole code range
    task automatic offset_cases();
        for (int index = 0; index < OFFSET_CASES; index++) begin
            restore();
            perturb_table();
            solve_cref($dist_uniform(seed, 0, 62), $dist_uniform(seed, 0, 999) / 1000.0, TARGET_NS);
            calibrate($sformatf("offset case %0d", index), 500.0 + $dist_uniform(seed, 0, 5000), 1'b0, 1'b1, code, flag);
        end
    endtask

    // late start with the long first high phase, the target just above the mid code
    task automatic late_start_cases();
        failures_before = failures;
        for (int index = 0; index < LATE_START_CASES; index++) begin
            restore();
            solve_cref(32 + index, $dist_uniform(seed, 0, 999) / 1000.0, TARGET_NS);
            calibrate($sformatf("late start %0d", index), (index % 2) ? 5000.0 : -600.0 - 37.0 * index, 1'b1, 1'b1,
                      code, flag);
        end
        late_start_failures += failures - failures_before;
    endtask

    // err at the end codes, in a gap of the trim and at the limits of the verify count
    task automatic error_flag_cases();
        real ohms;
        real scale;
        failures_before = failures;

        restore();
        solve_cref(0, 0.0, 1.05 * TARGET_NS);
        calibrate("slow reference", 1000.0, 1'b0, 1'b1, code, flag);
        check(code == 0 && flag === 1'b1, $sformatf("slow reference: code %0d err %0b", code, flag));

        restore();
        solve_cref(63, 0.0, 0.95 * TARGET_NS);
        calibrate("fast reference", 1000.0, 1'b0, 1'b1, code, flag);
        check(code == 63 && flag === 1'b1, $sformatf("fast reference: code %0d err %0b", code, flag));

        // codes up to 40 are 3 % fast and codes from 41 3 % slow, so a mid-range code is more than 1.5 % off
        restore();
        solve_r3(40, 0.97 * TARGET_NS, ohms);
        scale = ohms / base_r3[40];
        for (int index = 0; index <= 40; index++) model.r3_ohm[index] = base_r3[index] * scale;
        solve_r3(41, 1.03 * TARGET_NS, ohms);
        scale = ohms / base_r3[41];
        for (int index = 41; index < 64; index++) model.r3_ohm[index] = base_r3[index] * scale;
        calibrate("trim gap", 1000.0, 1'b0, 1'b1, code, flag);
        check((code == 40 || code == 41) && flag === 1'b1, $sformatf("trim gap: code %0d err %0b", code, flag));

        // 537 and 552 counts are good (477.0 and 463.8 kHz), 536 and 553 are not
        limit_case(552.0, 1'b0);
        limit_case(553.0, 1'b1);
        limit_case(537.0, 1'b0);
        limit_case(536.0, 1'b1);
        error_flag_failures += failures - failures_before;
    endtask

    // sensor faults after a good calibration: shorted, open, and too fast
    task automatic sensor_cases();
        real open_ns;
        real good_ns;

        // shorted after the handover: the generator rests, and err rises a watchdog time after the
        // last edge; once the short goes the flag clears
        restore();
        calibrate("before a short", 1000.0, 1'b0, 1'b1, code, flag);
        good_ns = sensor_ns(code, sensor_f);
        sensor_short = 1'b1;
        wait_err(1'b1, TIMEOUT_NS + good_ns + 1000.0, found);
        check(found, "shorted sensor: no err");
        check(err_rise_ns - last_edge_ns > TIMEOUT_NS && err_rise_ns - last_edge_ns < TIMEOUT_NS + 200.0,
              $sformatf("shorted sensor: err %0.3f us after the last SQ edge", (err_rise_ns - last_edge_ns) / 1000.0));
        check(done === 1'b1 && sel === 1'b1 && trim === 6'(code), "shorted sensor: done, sel or code moved");
        #(10000.0);
        check(err === 1'b1, "shorted sensor: err did not stay");
        sensor_short = 1'b0;
        wait_err(1'b0, 6.0 * good_ns + 2000.0, found);
        check(found, "shorted sensor: err stayed after the short was removed");
        err_rises = 0;
        wait_rises(6, 7.0 * good_ns, found);
        check(found && err_rises == 0, "shorted sensor: err came back on a good sensor");

        // shorted from power-up: the reference calibrates, and the sensor is flagged after it
        restore();
        sensor_short = 1'b1;
        calibrate("shorted from power-up", 1000.0, 1'b0, 1'b0, code, flag);
        check(flag === 1'b0, "shorted from power-up: err at done");
        wait_err(1'b1, TIMEOUT_NS + reference_ns(code) + 1000.0, found);
        check(found && err_rise_ns - last_edge_ns > TIMEOUT_NS && err_rise_ns - last_edge_ns < TIMEOUT_NS + 200.0,
              $sformatf("shorted from power-up: err %0b, %0.3f us after the last SQ edge", err,
                        (err_rise_ns - last_edge_ns) / 1000.0));
        check(done === 1'b1 && sel === 1'b1 && trim === 6'(code), "shorted from power-up: done, sel or code moved");

        // open, with the corner's parameters: err by the watchdog or by the short period
        restore();
        sensor_f = 0.0;
        calibrate("open sensor", 1000.0, 1'b0, 1'b0, code, flag);
        open_ns = sensor_ns(code, 0.0);
        if (open_ns == 0.0) begin
            $display("%s: open sensor, the model rests", corner);
            wait_err(1'b1, TIMEOUT_NS + reference_ns(code) + 1000.0, found);
            check(found && err_rise_ns - last_edge_ns > TIMEOUT_NS && err_rise_ns - last_edge_ns < TIMEOUT_NS + 200.0,
                  $sformatf("open sensor: err %0b, %0.3f us after the last SQ edge", err, (err_rise_ns - last_edge_ns) / 1000.0));
        end else if (open_ns < SHORTEST_NS) begin
            $display("%s: open sensor, the model runs at %0.3f us", corner, open_ns / 1000.0);
            wait_err(1'b1, reference_ns(code) + 5.0 * open_ns + 1000.0, found);
            check(found, $sformatf("open sensor: no err at %0.3f us a period", open_ns / 1000.0));
        end else begin
            // an open sensor must always be flagged, so a legal open period is a miss of the design
            $display("%s: open sensor, the model runs at %0.3f us, a legal period", corner, open_ns / 1000.0);
            wait_err(1'b1, reference_ns(code) + 8.0 * open_ns + 1000.0, found);
            check(found, $sformatf("open sensor: no err at %0.3f us a period, which the monitor allows", open_ns / 1000.0));
        end
        check(done === 1'b1 && sel === 1'b1 && trim === 6'(code), "open sensor: done, sel or code moved");

        // open, on a fast generator (cref_f solved again so that the target stays at the mid code)
        restore();
        model.tau_flip_s = FAST_TAU_S;
        solve_cref(32, 0.5, TARGET_NS);
        calibrate("fast generator", 1000.0, 1'b0, 1'b1, code, flag);
        open_ns = sensor_ns(code, 0.0);
        good_ns = sensor_ns(code, sensor_f);
        check(open_ns > 0.0 && open_ns < SHORTEST_NS,
              $sformatf("fast generator: the open sensor runs at %0.3f us", open_ns / 1000.0));
        sensor_f = 0.0;
        wait_err(1'b1, good_ns + 5.0 * open_ns + 1000.0, found);
        check(found, $sformatf("open sensor on a fast generator: no err at %0.3f us a period", open_ns / 1000.0));
        err_falls = 0;
        wait_rises(20, 21.0 * open_ns, found);
        check(found && err === 1'b1 && err_falls == 0, "open sensor on a fast generator: err did not stay");
        sensor_f = 20e-12;
        wait_err(1'b0, 6.0 * good_ns + 1000.0, found);
        check(found, "open sensor on a fast generator: err stayed on a good sensor");

        // the shortest legal period: 54 clocks pass, 53 are flagged, and 54 clear the flag again
        farads = solve_sensor(code, SHORTEST_NS);
        sensor_f = farads;
        err_rises = 0;
        wait_rises(10, 11.0 * SHORTEST_NS + good_ns, found);
        check(found && err === 1'b0 && err_rises == 0,
              $sformatf("54 clocks a period (%0.3f pF): err %b", farads * 1e12, err));
        farads = solve_sensor(code, SHORTEST_NS - CLOCK_NS);
        sensor_f = farads;
        wait_err(1'b1, 6.0 * SHORTEST_NS, found);
        check(found, $sformatf("53 clocks a period (%0.3f pF): no err", farads * 1e12));
        sensor_f = solve_sensor(code, SHORTEST_NS);
        wait_err(1'b0, 3.0 * SHORTEST_NS, found);
        check(found, "54 clocks a period after 53: err stayed");
    endtask

    // a generator that never starts, and one that stops in the middle of the search
    task automatic dead_generator_cases();
        restore();
        restart(0.0, 1'b0, 1'b0);
        wait_done(3.0 * TIMEOUT_NS, took);
        check(done === 1'b1 && err === 1'b1 && sel === 1'b1, "dead generator: no done with err");
        check(took > TIMEOUT_NS && took < TIMEOUT_NS + 200.0,
              $sformatf("dead generator: time-out after %0.3f us", took / 1000.0));
        check(trim === 6'b100000, $sformatf("dead generator: code %b", trim));
        #(TIMEOUT_NS + 1000.0);
        check(err === 1'b1 && dut.sensor_error === 1'b1, "dead generator: the sensor not flagged");

        // It starts late, on a good sensor: the monitor clears its own flag, and the calibration
        // error holds.
        start_generator(1'b0);
        wait_rises(8, 9.0 * sensor_ns(32, sensor_f) + 1000.0, found);
        check(found && err === 1'b1 && dut.sensor_error === 1'b0,
              $sformatf("dead generator started late: err %b, sensor flag %b", err, dut.sensor_error));

        restore();
        restart(1000.0, 1'b0, 1'b1);
        #(40000.0);
        stop_generator(1'b1);
        #(500.0);
        code_at_stop = trim;
        wait_done(3.0 * TIMEOUT_NS, took);
        check(done === 1'b1 && err === 1'b1, "stopped generator: no done with err");
        check($realtime - last_edge_ns > TIMEOUT_NS && $realtime - last_edge_ns < TIMEOUT_NS + 200.0,
              $sformatf("stopped generator: time-out %0.3f us after the last SQ edge", ($realtime - last_edge_ns) / 1000.0));
        check(trim === code_at_stop, $sformatf("stopped generator: code moved from %b to %b", code_at_stop, trim));
    endtask

    // reset and ext in the middle of a search, and reset on a flagged sensor
    task automatic interruption_cases();
        restore();
        restart(1000.0, 1'b0, 1'b1);
        #(30000.0 + $dist_uniform(seed, 0, 20000));
        rst_n = 1'b0;
        #(1.0);
        check(done === 1'b0 && sel === 1'b0 && err === 1'b0 && trim === 6'b100000,
              $sformatf("reset during a search: done %b sel %b err %b code %b", done, sel, err, trim));
        #(500.0);
        rst_n = 1'b1;
        release_time = $realtime;
        wait_done(47.0 * reference_ns(63) + 1000.0, took);
        check(done === 1'b1, "after a reset during a search: done never rose");
        check_result("after a reset during a search", trim, err);

        // ext during a search: the pins take over at once, and the search starts again from 100000
        restore();
        restart(1000.0, 1'b0, 1'b1);
        #(30000.0 + $dist_uniform(seed, 0, 20000));
        trim_ext = 6'($dist_uniform(seed, 0, 63));
        sel_ext = 1'b1;
        ext = 1'b1;
        #(1.0);
        check(trim === trim_ext && sel === 1'b1 && done === 1'b1 && err === 1'b0,
              $sformatf("ext during a search: trim %b sel %b done %b err %b", trim, sel, done, err));
        #(100.0);
        check(dut.code === 6'b100000 && dut.done_reg === 1'b0, "ext during a search: the search did not go back to its start");
        trim_ext = 6'($dist_uniform(seed, 0, 63));
        sel_ext = 1'b0;
        #(5000.0);
        check(trim === trim_ext && sel === 1'b0, "ext during a search: outputs do not follow the pins");
        ext = 1'b0;
        release_time = $realtime;
        #(100.0);
        check(done === 1'b0 && trim === 6'b100000 && sel === 1'b0, "ext falls during a search: no restart");
        wait_done(47.0 * reference_ns(63) + 1000.0, took);
        check(done === 1'b1, "after ext during a search: done never rose");
        check_result("after ext during a search", trim, err);

        // an ext pulse of three clocks during a search starts it again too
        restore();
        restart(1000.0, 1'b0, 1'b1);
        #(30000.0 + $dist_uniform(seed, 0, 20000));
        ext = 1'b1;
        #(3.0 * CLOCK_NS);
        ext = 1'b0;
        release_time = $realtime;
        #(100.0);
        check(done === 1'b0 && trim === 6'b100000, "ext pulse during a search: no restart");
        wait_done(47.0 * reference_ns(63) + 1000.0, took);
        check(done === 1'b1, "after an ext pulse: done never rose");
        check_result("after an ext pulse", trim, err);

        // pin mode and reset on a shorted sensor's flag: err goes at once
        restore();
        sensor_short = 1'b1;
        calibrate("flagged sensor", 1000.0, 1'b0, 1'b0, code, flag);
        wait_err(1'b1, TIMEOUT_NS + reference_ns(code) + 1000.0, found);
        check(found, "flagged sensor: no err");
        ext = 1'b1;
        #(1.0);
        check(err === 1'b0 && done === 1'b1, "pin mode on a flagged sensor: err still shown");
        #(1000.0);
        ext = 1'b0;
        #(1000.0);
        check(err === 1'b0 && done === 1'b0, "leaving pin mode on a flagged sensor: no restart");
        wait_done(47.0 * reference_ns(63) + 1000.0, took);
        wait_err(1'b1, TIMEOUT_NS + reference_ns(code) + 1000.0, found);
        check(found, "flagged sensor after pin mode: no err");
        rst_n = 1'b0;
        #(1.0);
        check(err === 1'b0 && done === 1'b0 && sel === 1'b0, "reset on a flagged sensor: err or done still shown");
        #(500.0);
        rst_n = 1'b1;
    endtask

    // pin mode: outputs follow the pins at once and nothing runs
    task automatic pin_mode_cases();
        restore();
        solve_cref(20, 0.5, TARGET_NS);
        ext = 1'b1;
        #(1.0);
        check(err === 1'b0 && done === 1'b1, "pin mode: err of the last calibration still shown");
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        start_generator(1'b0);
        for (int index = 0; index < 16; index++) begin
            trim_ext = 6'($dist_uniform(seed, 0, 63));
            sel_ext = index[0];
            #(1.0);
            check(trim === trim_ext && sel === sel_ext && done === 1'b1 && err === 1'b0,
                  $sformatf("pin mode: trim %b sel %b done %b err %b", trim, sel, done, err));
            #(6000.0);
        end
        #(TIMEOUT_NS);
        check(err === 1'b0 && dut.code === 6'b100000 && dut.done_reg === 1'b0, "pin mode: the logic ran");

        // leaving pin mode starts a calibration
        sel_ext = 1'b0;
        release_time = $realtime;
        ext = 1'b0;
        #(100.0);
        check(done === 1'b0 && trim === 6'b100000 && sel === 1'b0, "leaving pin mode: no restart");
        wait_done(47.0 * reference_ns(63) + 2.0 * TIMEOUT_NS, took);
        check(done === 1'b1, "after pin mode: done never rose");
        check_result("after pin mode", trim, err);
    endtask

    // A slow generator must saturate the counter, never wrap, and not time out. Its period ignores
    // the code, and the sensor is good, so err after done is the calibration's.
    task automatic slow_generator_cases();
        restore();
        for (int index = 0; index < 64; index++) model.r3_ohm[index] = base_r3[32];
        solve_cref(32, 0.0, 120000.0);
        restart(1000.0, 1'b0, 1'b1);
        wait_done(100.0 * 120000.0, took);
        check(done === 1'b1 && err === 1'b1, "60 us half periods: no done with err");
        check(took > 40.0 * 120000.0, $sformatf("60 us half periods: done after %0.1f us", took / 1000.0));
        check(trim <= 6'd1, $sformatf("60 us half periods: code %0d", trim));
        // the reference's half period in flight at the handover ends first
        wait_rises(8, 60000.0 + 9.0 * sensor_ns(trim, sensor_f) + 1000.0, found);
        check(found && err === 1'b1 && dut.sensor_error === 1'b0,
              $sformatf("60 us half periods, then a good sensor: err %b, sensor flag %b", err, dut.sensor_error));

        solve_cref(32, 0.0, 32000.0);
        restart(1000.0, 1'b0, 1'b1);
        wait_done(100.0 * 32000.0, took);
        check(done === 1'b1 && err === 1'b1 && trim <= 6'd1,
              $sformatf("16 us half periods: done %0b err %0b code %0d", done, err, trim));
    endtask

    // corners from the bench: +model_dir=FOLDER +corners=NAME,NAME,... for FOLDER/NAME.params
    string model_dir;
    string corner_list;
    string names [$];

    initial begin
        if (!$value$plusargs("model_dir=%s", model_dir)) $fatal(1, "helka_cal_tb: no +model_dir");
        if (!$value$plusargs("corners=%s", corner_list)) $fatal(1, "helka_cal_tb: no +corners");
        begin
            int start;
            start = 0;
            for (int index = 0; index <= corner_list.len(); index++)
                if (index == corner_list.len() || corner_list[index] == ",") begin
                    if (index > start) names.push_back(corner_list.substr(start, index - 1));
                    start = index + 1;
                end
        end
        if (names.size() == 0) $fatal(1, "helka_cal_tb: no corner in +corners=%s", corner_list);

        foreach (names[index]) begin
            corner = names[index];
            load_corner({model_dir, "/", corner, ".params"});
            nominal_cases();
            offset_cases();
            late_start_cases();
            error_flag_cases();
            sensor_cases();
            dead_generator_cases();
            interruption_cases();
            pin_mode_cases();
            // the counter's saturation does not depend on the corner, and takes 6 ms of simulation
            if (index == 0) slow_generator_cases();
        end

        // an encoding outside the enumeration has no name, and shows as its value
        for (int value = 0; value < 4; value++) begin
            if (state_reached[value] && state_names[value] != "") $display("state reached: %s", state_names[value]);
            else if (state_reached[value])                        $display("state reached: %0d", value);
        end
        for (int value = 0; value < 4; value++) begin
            if (phase_reached[value] && phase_names[value] != "") $display("phase reached: %s", phase_names[value]);
            else if (phase_reached[value])                        $display("phase reached: %0d", value);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("late_start_failures = %0d", late_start_failures);
        $display("error_flag_failures = %0d", error_flag_failures);
        $finish;
    end

endmodule
