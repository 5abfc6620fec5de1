`timescale 1ns / 1fs

module twiq_ctrl_bench;

    localparam real TARGET_HZ = 4.0e9;
    localparam real DIVIDE = 32.0;
    localparam real WINDOW_US = 2.048;

    // model parameters of the corner in use
    string corner_name;
    real p_vdd, p_temp;
    real p_vco_ftop_hz, p_vco_kband, p_vco_kv1, p_vco_kv2, p_vco_vmid, p_vco_tc;
    real p_icp_a, p_icp_mismatch_a, p_icp_tc;
    real p_r_ohm, p_c1_f, p_c2_f, p_pfd_reset_s, p_feedback_delay_s;
    real p_trim_deg_per_code, p_trim_error_code0_deg, p_trim_error_tc, p_sensor_offset_deg;
    real p_preset_v, p_window_low_v, p_window_high_v;

    `include "twiq_params.svh"

    logic rst_n = 1'b0;

    `include "twiq_ctrl_harness.svh"

    // plant state and disturbances
    real vctrl;
    real ftop_scale = 1.0;
    real frequency_jump = 1.0;
    real chop_ripple_deg = 0.0;
    logic loop_open = 1'b0;
    logic force_vhi = 1'b0;
    logic force_vlo = 1'b0;
    logic chop = 1'b0;
    real fb_delay_ns = 0.0;

    function automatic real vco_frequency(input integer band_index, input real voltage);
        real x, offset;
        offset = voltage - p_vco_vmid;
        x = 1.0 + p_vco_kband * (31 - band_index) - p_vco_kv1 * offset + p_vco_kv2 * offset * offset;
        if (x < 0.01) x = 0.01;
        return p_vco_ftop_hz * ftop_scale * (1.0 + p_vco_tc * (p_temp - 27.0)) / $sqrt(x);
    endfunction

    // vctrl at which the loop puts the oscillator on target, clamped to the rails
    function automatic real lock_voltage(input integer band_index);
        real ratio, constant_term, discriminant, offset;
        ratio = p_vco_ftop_hz * ftop_scale * (1.0 + p_vco_tc * (p_temp - 27.0)) / TARGET_HZ;
        constant_term = 1.0 + p_vco_kband * (31 - band_index) - ratio * ratio;
        if (p_vco_kv2 > -1e-9 && p_vco_kv2 < 1e-9) offset = constant_term / p_vco_kv1;
        else begin
            discriminant = p_vco_kv1 * p_vco_kv1 - 4.0 * p_vco_kv2 * constant_term;
            if (discriminant < 0.0) return (constant_term > 0.0) ? p_vdd : 0.0;
            offset = 2.0 * constant_term / (p_vco_kv1 + $sqrt(discriminant));
        end
        if (p_vco_vmid + offset > p_vdd) return p_vdd;
        if (p_vco_vmid + offset < 0.0) return 0.0;
        return p_vco_vmid + offset;
    endfunction

    function automatic real vco_gain(input integer band_index, input real voltage);
        return (vco_frequency(band_index, voltage + 1e-3) - vco_frequency(band_index, voltage - 1e-3)) / 2e-3;
    endfunction

    // first-order settling from the loop's crossover
    function automatic real loop_tau(input integer band_index, input real voltage);
        real gain, pump;
        gain = vco_gain(band_index, voltage);
        pump = p_icp_a * (1.0 + p_icp_tc * (p_temp - 27.0));
        if (gain <= 0.0 || pump <= 0.0) return 1e-6;
        return DIVIDE / (pump * p_r_ohm * gain);
    endfunction

    function automatic integer plant_band();
        integer value;
        value = band;
        return $isunknown(band) ? 0 : value;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // oscillator, divider and filter
    initial begin
        real half_ns, frequency, target, tau, step_s;
        vctrl = 0.9;
        forever begin
            if (fb_delay_ns > 0.0) begin
                #(fb_delay_ns);
                fb_delay_ns = 0.0;
            end
            frequency = vco_frequency(plant_band(), vctrl) * frequency_jump;
            half_ns = 0.5e9 * DIVIDE / frequency;
            #(half_ns);
            fb = ~fb;

            step_s = half_ns * 1e-9;
            if (preset !== 1'b0) begin
                target = p_preset_v;
                tau = p_r_ohm * p_c1_f;
            end else if (loop_open) begin
                target = vctrl;
                tau = 1.0;
            end else begin
                target = lock_voltage(plant_band());
                tau = loop_tau(plant_band(), target);
            end
            vctrl = vctrl + (target - vctrl) * (1.0 - $exp(-step_s / tau));
            vhi_flag = force_vhi || vctrl > p_window_high_v;
            vlo_flag = force_vlo || vctrl < p_window_low_v;
        end
    end

    // corrector and sensor
    logic signed [5:0] code_signed;
    assign code_signed = $isunknown({cp, cn}) ? 6'sd0 : $signed({2'b00, cp}) - $signed({2'b00, cn});

    function automatic integer trim_code();
        integer value;
        value = code_signed;
        return value;
    endfunction

    function automatic real spacing_error(input integer code);
        return p_trim_error_code0_deg + p_trim_error_tc * (p_temp - 27.0) + p_trim_deg_per_code * code;
    endfunction

    // the chop swaps on every falling clk62 edge, and its residual ripple reads as a signed offset
    always @(negedge clk62) begin
        chop <= ~chop;
        sense <= spacing_error(trim_code()) - p_sensor_offset_deg + (chop ? -chop_ripple_deg : chop_ripple_deg) > 0.0;
    end

    // results
    integer checks = 0;
    integer failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) $display("PASS %s: %s", name, detail);
        else begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // trim watch
    integer cycle = 0;
    integer watching = 0;
    integer last_code = 0;
    integer last_change = -1;
    integer code_changes, parity_errors, code_low, code_high;
    real worst_error;
    integer lock_drops = 0;
    integer cal_fail_rises = 0;

    always @(posedge clk62) begin
        cycle = cycle + 1;
        if (watching) begin
            if (trim_code() != last_code) begin
                if (last_change >= 0 && cycle - last_change <= 17 && (cycle - last_change) % 2 == 0)
                    parity_errors = parity_errors + 1;
                code_changes = code_changes + 1;
                last_change = cycle;
            end
            if (trim_code() < code_low) code_low = trim_code();
            if (trim_code() > code_high) code_high = trim_code();
            if (magnitude(spacing_error(trim_code()) - p_sensor_offset_deg) > worst_error)
                worst_error = magnitude(spacing_error(trim_code()) - p_sensor_offset_deg);
        end
        last_code = trim_code();
    end

    always @(negedge locked) if (watching) lock_drops = lock_drops + 1;
    always @(posedge cal_fail) cal_fail_rises = cal_fail_rises + 1;

    real reset_time;

    task automatic watch_trim(input real duration_us);
        code_changes = 0;
        parity_errors = 0;
        lock_drops = 0;
        code_low = trim_code();
        code_high = trim_code();
        worst_error = 0.0;
        last_change = -1;
        watching = 1;
        #(duration_us * 1e3);
        watching = 0;
    endtask

    // register port, one write or read per call
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk62);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge clk62);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk62);
        reg_addr = address;
        @(negedge clk62);
        data = reg_rdata;
    endtask

    function automatic logic [7:0] ctrl_value(input bit override, input bit hold);
        return {2'b00, hold, override, p_trim_deg_per_code < 0.0, 1'b1, 1'b0, 1'b1};
    endfunction

    // fresh start of plant and controller
    task automatic start(input real delay_ns);
        rst_n = 1'b0;
        loop_open = 1'b0;
        frequency_jump = 1.0;
        force_vhi = 1'b0;
        force_vlo = 1'b0;
        vctrl = p_preset_v;
        fb_delay_ns = delay_ns;
        #100;
        @(negedge clk62) rst_n = 1'b1;
        reset_time = $realtime;
        cal_fail_rises = 0;

        // the register port opens once the reset synchroniser has released
        repeat (3) @(posedge clk62);
        // the polarity bit resets for a negative phase per code
        if (p_trim_deg_per_code >= 0.0) write_register(4'h0, ctrl_value(0, 0));
    endtask

    task automatic wait_lock(input real limit_us, output real elapsed_us);
        real begin_time;
        begin_time = $realtime;
        while (locked !== 1'b1 && $realtime - begin_time < limit_us * 1e3) @(posedge clk62);
        elapsed_us = (locked === 1'b1) ? ($realtime - begin_time) / 1e3 : -1.0;
    endtask

    // band whose preset frequency is nearest the target
    function automatic integer nearest_band();
        integer best;
        best = 0;
        for (integer b = 1; b < 32; b++)
            if (magnitude(vco_frequency(b, p_preset_v) - TARGET_HZ) < magnitude(vco_frequency(best, p_preset_v) - TARGET_HZ))
                best = b;
        return best;
    endfunction

    // the long window resolves one count, 1/512 of the target
    task automatic check_band(input string name);
        integer best;
        real chosen_error, best_error, residual;
        best = nearest_band();
        chosen_error = magnitude(vco_frequency(plant_band(), p_preset_v) - TARGET_HZ);
        best_error = magnitude(vco_frequency(best, p_preset_v) - TARGET_HZ);
        residual = lock_voltage(plant_band()) - p_preset_v;
        check(name, chosen_error <= best_error + TARGET_HZ / 512.0,
              $sformatf("band %0d, nearest %0d, %.1f MHz off against %.1f MHz, residual %.3f V",
                        plant_band(), best, chosen_error / 1e6, best_error / 1e6, residual));
    endtask

    task automatic check_trim(input string name, input real ripple_deg);
        real low_error, high_error, bound;
        low_error = spacing_error(code_low) - p_sensor_offset_deg;
        high_error = spacing_error(code_high) - p_sensor_offset_deg;
        bound = magnitude(p_trim_deg_per_code) + ripple_deg + 1e-9;
        check(name, code_changes > 8 && parity_errors == 0 && magnitude(low_error) <= bound
              && magnitude(high_error) <= bound && code_high - code_low <= (ripple_deg > 0.0 ? 3 : 1),
              $sformatf("codes %0d to %0d, error less offset %.2f to %.2f deg, %0d steps, %0d in one chop state",
                        code_low, code_high, low_error, high_error, code_changes, parity_errors));
    endtask

    // one normal acquisition and trim
    task automatic normal_lock(input string tag);
        real elapsed;
        logic [7:0] status, count_low, count_high;
        start(3.1);
        wait_lock(45.0, elapsed);
        check({"lock_", tag}, elapsed > 0.0 && elapsed <= 40.0, $sformatf("locked %.2f us after reset", elapsed));
        check_band({"band_", tag});
        watch_trim(8.0);
        check_trim({"trim_", tag}, 0.0);
        check({"hold_", tag}, lock_drops == 0 && locked === 1'b1 && cal_fail === 1'b0,
              $sformatf("%0d lock drops, cal_fail %b", lock_drops, cal_fail));
        read_register(4'h1, status);
        read_register(4'h4, count_low);
        read_register(4'h5, count_high);
        check({"status_", tag}, status == 8'h21 && {count_high[1:0], count_low} >= 10'd255
              && {count_high[1:0], count_low} <= 10'd257,
              $sformatf("STATUS %02h, last count %0d", status, {count_high[1:0], count_low}));
    endtask

    // error at code 0 that puts the null at a given code, at the corner's temperature
    function automatic real code0_for_null(input real null_code, input real offset_deg);
        return offset_deg - p_trim_error_tc * (p_temp - 27.0) - p_trim_deg_per_code * null_code;
    endfunction

    // trim with the corrector and sensor keys changed from the corner's; outcome 0 for a trimmed code and no
    // failure, 1 for a failure, 2 for no failure with the code held at the end of the range
    task automatic trim_case(input string name, input real code0_deg, input real offset_deg, input real ripple_deg,
                             input integer outcome);
        real saved_code0, saved_offset, elapsed;
        saved_code0 = p_trim_error_code0_deg;
        saved_offset = p_sensor_offset_deg;
        p_trim_error_code0_deg = code0_deg;
        p_sensor_offset_deg = offset_deg;
        chop_ripple_deg = ripple_deg;
        start(5.3);
        wait_lock(45.0, elapsed);
        watch_trim(10.0);
        if (outcome == 1)
            check(name, cal_fail === 1'b1 && locked === 1'b1,
                  $sformatf("cal_fail %b with codes %0d to %0d, null at code %.1f, locked %b", cal_fail, code_low,
                            code_high, (offset_deg - spacing_error(0)) / p_trim_deg_per_code, locked));
        else begin
            if (outcome == 2)
                check({name, "_end"}, (code_low == -15 || code_high == 15) && locked === 1'b1,
                      $sformatf("codes %0d to %0d, null at code %.1f, locked %b", code_low, code_high,
                                (offset_deg - spacing_error(0)) / p_trim_deg_per_code, locked));
            else
                check_trim(name, ripple_deg);
            check({name, "_flag"}, cal_fail_rises == 0 && cal_fail === 1'b0,
                  $sformatf("cal_fail %b, raised %0d times", cal_fail, cal_fail_rises));
        end
        p_trim_error_code0_deg = saved_code0;
        p_sensor_offset_deg = saved_offset;
        chop_ripple_deg = 0.0;
    endtask

    // oscillator scaled so that the target lies a fraction of the way from band 15 to band 16
    function automatic real scale_between(input real fraction);
        real low, high;
        ftop_scale = 1.0;
        low = vco_frequency(15, p_preset_v);
        high = vco_frequency(16, p_preset_v);
        return TARGET_HZ / (low + fraction * (high - low));
    endfunction

    task automatic band_cases();
        real elapsed, worst;
        integer phase;

        // target beyond either end of the range
        ftop_scale = 1.0;
        ftop_scale = 0.995 * TARGET_HZ / vco_frequency(31, p_preset_v);
        start(1.7);
        wait_lock(45.0, elapsed);
        check("band_edge_top", plant_band() == 31 && elapsed > 0.0,
              $sformatf("band %0d, locked after %.2f us", plant_band(), elapsed));
        ftop_scale = 1.0;
        ftop_scale = 1.004 * TARGET_HZ / vco_frequency(0, p_preset_v);
        start(2.9);
        wait_lock(45.0, elapsed);
        check("band_edge_bottom", plant_band() == 0 && elapsed > 0.0,
              $sformatf("band %0d, locked after %.2f us", plant_band(), elapsed));

        // target midway between two bands, over start phases of fb
        worst = 0.0;
        for (integer i = 0; i < 3; i++)
            for (phase = 0; phase < (i == 0 ? 8 : 2); phase++) begin
                ftop_scale = scale_between(i == 0 ? 0.5 : (i == 1 ? 0.45 : 0.55));
                start(0.93 * phase + 0.11);
                wait_lock(45.0, elapsed);
                if (magnitude(lock_voltage(plant_band()) - p_preset_v) > worst)
                    worst = magnitude(lock_voltage(plant_band()) - p_preset_v);
                check_band($sformatf("band_residual_%0d_%0d", i, phase));
            end
        $display("info: worst band residual %.3f V from the preset", worst);
        ftop_scale = 1.0;
    endtask

    task automatic wait_unlock(input real limit_us, output real delay_us);
        real begin_time;
        begin_time = $realtime;
        while (locked === 1'b1 && $realtime - begin_time < limit_us * 1e3) @(posedge clk62);
        delay_us = (locked === 1'b0) ? ($realtime - begin_time) / 1e3 : -1.0;
    endtask

    task automatic loss_cases();
        real elapsed, delay;
        logic [7:0] status;

        // small offset with the loop open: within the count tolerance
        start(4.1);
        wait_lock(45.0, elapsed);
        loop_open = 1'b1;
        frequency_jump = 1.002;
        watch_trim(8.0);
        check("loss_small_jump", locked === 1'b1 && lock_drops == 0,
              $sformatf("0.2 %% jump with the loop open, %0d lock drops", lock_drops));

        // frequency jump that the loop does not follow, 2 counts a window
        frequency_jump = 1.008;
        wait_unlock(3 * WINDOW_US, delay);
        loop_open = 1'b0;
        frequency_jump = 1.0;
        read_register(4'h1, status);
        check("loss_count", delay > 0.0 && delay < 2.2 * WINDOW_US && status[1] && !status[6] && status[7],
              $sformatf("0.8 %% jump, unlocked after %.2f us, STATUS %02h", delay, status));
        wait_lock(45.0, elapsed);
        read_register(4'h1, status);
        check("relock_count", elapsed > 0.0 && status == 8'h23,
              $sformatf("relocked after %.2f us, STATUS %02h", elapsed, status));
        write_register(4'h1, 8'h42);
        read_register(4'h1, status);
        check("status_clear", status == 8'h21, $sformatf("STATUS %02h after clearing", status));

        // window flags: a pulse shorter than 1 us is ignored, a held one unlocks
        force_vlo = 1'b1;
        #900;
        force_vlo = 1'b0;
        #3000;
        read_register(4'h1, status);
        check("flag_short", locked === 1'b1 && status == 8'h21, $sformatf("0.9 us vlo pulse, STATUS %02h", status));
        force_vhi = 1'b1;
        wait_unlock(1.5, delay);
        force_vhi = 1'b0;
        read_register(4'h1, status);
        check("loss_flag", delay >= 1.008 && delay < 1.1 && status[1] && status[6] && status[7],
              $sformatf("vhi held, unlocked after %.3f us, STATUS %02h", delay, status));
        wait_lock(45.0, elapsed);
        check("relock_flag", elapsed > 0.0, $sformatf("relocked after %.2f us", elapsed));

        // hold on loss: no new search
        write_register(4'h1, 8'h42);
        write_register(4'h0, ctrl_value(0, 1));
        force_vlo = 1'b1;
        wait_unlock(1.5, delay);
        force_vlo = 1'b0;
        read_register(4'h1, status);
        check("hold_unlock", delay > 0.0 && preset === 1'b0 && status[1] && status[6] && !status[7],
              $sformatf("vlo held, unlocked after %.3f us, STATUS %02h, preset %b", delay, status, preset));
        wait_lock(12.0, elapsed);
        check("hold_relock", elapsed > 0.0 && elapsed < 4.5 * WINDOW_US, $sformatf("relocked after %.2f us", elapsed));
        write_register(4'h0, ctrl_value(0, 0));
    endtask

    // temperature ramp in lock, the trim following the drift of the spacing error within half a step of lag
    task automatic drift_case(input real from_c, input real to_c);
        real elapsed;
        integer start_band;
        p_temp = from_c;
        p_trim_error_tc = 0.03;
        start(3.7);
        wait_lock(45.0, elapsed);
        watch_trim(2.0);
        start_band = plant_band();
        code_changes = 0;
        parity_errors = 0;
        lock_drops = 0;
        worst_error = 0.0;
        code_low = trim_code();
        code_high = trim_code();
        watching = 1;
        for (integer i = 1; i <= 100; i++) begin
            p_temp = from_c + (to_c - from_c) * i / 100.0;
            #1000;
        end
        watching = 0;
        check($sformatf("drift_%0d_%0d", from_c, to_c), elapsed > 0.0 && lock_drops == 0 && locked === 1'b1
              && plant_band() == start_band && parity_errors == 0 && worst_error <= 1.5 * magnitude(p_trim_deg_per_code),
              $sformatf("100 us ramp, band %0d, %0d lock drops, codes %0d to %0d, worst error less offset %.2f deg, vctrl %.3f V",
                        plant_band(), lock_drops, code_low, code_high, worst_error, vctrl));
        load_corner(0);
    endtask

    task automatic register_cases();
        real elapsed, released;
        logic [7:0] value;
        integer chosen, forced, held_code;

        start(2.3);
        read_register(4'h0, value);
        check("reg_ctrl_reset", value == ctrl_value(0, 0), $sformatf("CTRL %02h", value));

        // the wrapper forces band 19 and skips the search
        repeat (20) @(posedge clk62);
        check("cosim_band", cosim_out[14:10] == 5'd19 && cosim_out[15] === 1'b1 && !$isunknown(cosim_out),
              $sformatf("wrapper band %0d, preset %b", cosim_out[14:10], cosim_out[15]));
        released = $realtime;
        while (cosim_out[15] !== 1'b0 && $realtime - released < 5000.0) @(posedge clk62);
        check("cosim_release", cosim_out[15] === 1'b0 && cosim_out[14:10] == 5'd19
              && ($realtime - reset_time) < 1.3e3,
              $sformatf("wrapper released preset %.2f us after reset in band %0d", ($realtime - reset_time) / 1e3,
                        cosim_out[14:10]));

        wait_lock(45.0, elapsed);
        chosen = plant_band();
        read_register(4'h2, value);
        check("reg_band_read", value == 8'(chosen), $sformatf("BAND %02h, band %0d", value, chosen));

        // band override and restart
        forced = (chosen < 31) ? chosen + 1 : chosen - 1;
        write_register(4'h2, 8'(forced));
        write_register(4'h0, ctrl_value(1, 0) | 8'h02);
        read_register(4'h0, value);
        check("reg_ctrl_read", value == ctrl_value(1, 0) && preset === 1'b1,
              $sformatf("CTRL %02h after restart, preset %b", value, preset));
        released = $realtime;
        while (preset !== 1'b0 && $realtime - released < 5000.0) @(posedge clk62);
        check("override_release", plant_band() == forced && $realtime - released < 1.2e3,
              $sformatf("band %0d, preset released after %.2f us", plant_band(), ($realtime - released) / 1e3));
        wait_lock(45.0, elapsed);
        read_register(4'h1, value);
        check("override_lock", elapsed > 0.0 && value == 8'h01,
              $sformatf("locked after %.2f us in band %0d, STATUS %02h", elapsed, plant_band(), value));

        // forced code holds the trim
        write_register(4'h3, 8'h99);
        repeat (3) @(posedge clk62);
        held_code = trim_code();
        watch_trim(2.0);
        read_register(4'h3, value);
        check("code_force", held_code == -7 && cn == 4'd7 && cp == 4'd0 && code_changes == 0 && value == 8'hf9,
              $sformatf("code %0d, cp %0d, cn %0d, CODE %02h, %0d steps", held_code, cp, cn, value, code_changes));
        write_register(4'h3, 8'h00);
        watch_trim(4.0);
        read_register(4'h3, value);
        check("code_release", code_changes > 4 && value[7] == 1'b0,
              $sformatf("%0d steps after release, CODE %02h", code_changes, value));

        // unused addresses read zero
        read_register(4'hb, value);
        check("reg_unused", value == 8'h00, $sformatf("address b reads %02h", value));

        // disable holds preset, enable starts again
        write_register(4'h0, ctrl_value(0, 0) & 8'hfe);
        repeat (4) @(posedge clk62);
        check("disable", preset === 1'b1 && locked === 1'b0, $sformatf("preset %b, locked %b", preset, locked));
        write_register(4'h0, ctrl_value(0, 0));
        wait_lock(45.0, elapsed);
        check("enable", elapsed > 0.0 && plant_band() == chosen,
              $sformatf("locked after %.2f us in band %0d", elapsed, plant_band()));

        // corrector with the other sign, polarity bit set
        p_trim_deg_per_code = -p_trim_deg_per_code;
        start(6.7);
        wait_lock(45.0, elapsed);
        watch_trim(8.0);
        check_trim("trim_polarity", 0.0);
        p_trim_deg_per_code = -p_trim_deg_per_code;
    endtask

    initial begin
        for (integer index = 0; index < CORNER_COUNT; index++) begin
            load_corner(index);
            $display("info: corner %s, %.3g V, %.3g C", corner_name, p_vdd, p_temp);
            normal_lock(corner_name);

            // sensor offset, corrector saturation, and a null close to the end of the range
            trim_case({"offset_", corner_name}, p_sensor_offset_deg + 0.6 + 9.7 * p_trim_deg_per_code,
                      p_sensor_offset_deg + 0.6, 0.15, 0);
            trim_case({"cal_fail_", corner_name}, 7.0 * p_trim_deg_per_code / 0.35, p_sensor_offset_deg, 0.0, 1);
            // the chop ripple splits the decisions at -15 when the null lies 0.6 code past it, so the sensor asks
            // past the end in fewer than 8 of 16 steps and no failure is due; 1.5 codes past, it asks in every one
            trim_case({"end_ripple_", corner_name}, code0_for_null(-15.6, p_sensor_offset_deg + 0.6),
                      p_sensor_offset_deg + 0.6, 0.3 * p_trim_deg_per_code / 0.35, 2);
            trim_case({"cal_fail_toggle_", corner_name}, code0_for_null(-16.5, p_sensor_offset_deg + 0.6),
                      p_sensor_offset_deg + 0.6, 0.3 * p_trim_deg_per_code / 0.35, 1);
            trim_case({"near_end_", corner_name}, p_sensor_offset_deg + 13.5 * p_trim_deg_per_code,
                      p_sensor_offset_deg, 0.0, 0);
            trim_case({"end_toggle_", corner_name}, code0_for_null(-14.5, p_sensor_offset_deg), p_sensor_offset_deg,
                      0.0, 0);
        end

        load_corner(0);
        band_cases();
        loss_cases();
        drift_case(27.0, 125.0);
        drift_case(27.0, -40.0);
        register_cases();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
