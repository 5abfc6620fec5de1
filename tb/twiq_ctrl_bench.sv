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
    real p_pair_step_ps, p_pair_skew_i_ps, p_pair_skew_q_ps, p_sensor_offset_i_ps, p_sensor_offset_q_ps;

    `include "twiq_params.svh"
    integer corner_index = 0;

    logic rst_n = 1'b0;

    `include "twiq_ctrl_harness.svh"

    // plant state and disturbances
    real vctrl;
    real ftop_scale = 1.0;
    real frequency_jump = 1.0;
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

    // corrector, pair converters and sensor
    localparam int TRIM_I = 0;
    localparam int TRIM_Q = 1;
    localparam int TRIM_ALPHA = 2;
    // clk62 cycles after a mode change before the sensor's decisions are valid
    localparam int SENSOR_WAIT = 16;
    // untrimmed errors of the mismatch case in which lock must include every trim
    localparam real MISMATCH_QUADRATURE_DEG = 4.5;
    localparam real MISMATCH_SKEW_PS = 3.0;
    // chop ripple that splits the two decisions at -15 when the null lies 0.6 code past it, so the sensor asks past
    // the end in fewer than 8 of 16 steps and no failure is due; 1.5 codes past, both decisions ask in every step
    localparam real END_RIPPLE_STEPS = 0.86;

    real chop_ripple_steps = 0.0;
    real mode_time = 0.0;
    string trim_names [0:2] = '{"pair_i", "pair_q", "alpha"};

    wire signed [5:0] code_i = ti_sign ? -$signed({2'b00, ti}) : $signed({2'b00, ti});
    wire signed [5:0] code_q = tq_sign ? -$signed({2'b00, tq}) : $signed({2'b00, tq});
    wire signed [5:0] code_alpha = $signed({2'b00, cp}) - $signed({2'b00, cn});

    function integer code_of(input integer which);
        integer value;
        if ((^{cp, cn, ti, ti_sign, tq, tq_sign}) === 1'bx) value = 0;
        else if (which == TRIM_I) value = code_i;
        else if (which == TRIM_Q) value = code_q;
        else value = code_alpha;
        return value;
    endfunction

    function automatic integer trim_code();
        return code_of(TRIM_ALPHA);
    endfunction

    function automatic real spacing_error(input integer code);
        return p_trim_error_code0_deg + p_trim_error_tc * (p_temp - 27.0) + p_trim_deg_per_code * code;
    endfunction

    // what the sensor compares in each mode: deg in quadrature mode, ps of rising-edge skew in the pair modes
    function automatic real trim_error(input integer which, input integer code);
        case (which)
            TRIM_I: return p_pair_skew_i_ps - p_pair_step_ps * code - p_sensor_offset_i_ps;
            TRIM_Q: return p_pair_skew_q_ps - p_pair_step_ps * code - p_sensor_offset_q_ps;
            default: return spacing_error(code) - p_sensor_offset_deg;
        endcase
    endfunction

    function automatic real trim_step(input integer which);
        return (which == TRIM_ALPHA) ? magnitude(p_trim_deg_per_code) : p_pair_step_ps;
    endfunction

    // untrimmed error that puts the trim's null at the given code
    task automatic place_null(input integer which, input real null_code);
        case (which)
            TRIM_I: p_pair_skew_i_ps = p_sensor_offset_i_ps + p_pair_step_ps * null_code;
            TRIM_Q: p_pair_skew_q_ps = p_sensor_offset_q_ps + p_pair_step_ps * null_code;
            default: p_trim_error_code0_deg = p_sensor_offset_deg - p_trim_deg_per_code * null_code
                                              - p_trim_error_tc * (p_temp - 27.0);
        endcase
    endtask

    function automatic real null_code(input integer which);
        return (trim_error(which, 0) - trim_error(which, 1)) == 0.0 ? 0.0
               : trim_error(which, 0) / (trim_error(which, 0) - trim_error(which, 1));
    endfunction

    function automatic integer mode_trim();
        case (mode)
            2'b01: return TRIM_I;
            2'b10: return TRIM_Q;
            default: return TRIM_ALPHA;
        endcase
    endfunction

    always @(mode) mode_time = $realtime;

    // the chop swaps on every falling clk62 edge and its residual ripple reads as a signed error; until the
    // averages have settled after a mode change every decision reads the wrong way
    integer mode_errors = 0;
    real value;
    always @(negedge clk62) begin
        chop <= ~chop;
        if (mode === 2'b11 || $isunknown(mode)) mode_errors = mode_errors + 1;
        value = trim_error(mode_trim(), code_of(mode_trim()))
                + (chop ? -1.0 : 1.0) * chop_ripple_steps * trim_step(mode_trim());
        // this value is the decision of the next rising edge
        if ($realtime + 8.0 - mode_time < SENSOR_WAIT * 16.0 - 1.0) sense <= !(value > 0.0);
        else sense <= value > 0.0;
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
    integer last_codes [0:2] = '{0, 0, 0};
    integer code_changes [0:2];
    integer code_low [0:2];
    integer code_high [0:2];
    integer wrong_steps = 0;
    real first_change [0:2];
    real worst_error;
    integer lock_drops = 0;
    integer fail_rises [0:2] = '{0, 0, 0};

    function automatic real spacing_now();
        real pair_i, pair_q;
        pair_i = magnitude(trim_error(TRIM_I, code_of(TRIM_I)) + p_sensor_offset_i_ps) * 0.72;
        pair_q = magnitude(trim_error(TRIM_Q, code_of(TRIM_Q)) + p_sensor_offset_q_ps) * 0.72;
        return magnitude(spacing_error(trim_code())) + (pair_i + pair_q) / 2.0;
    endfunction

    integer present, previous, wanted;
    logic watch_start = 1'b0;

    // a whole step (or the given number of α steps) and the sensor's offset on each trim
    function automatic real spacing_bound(input real alpha_steps);
        return alpha_steps * magnitude(p_trim_deg_per_code) + magnitude(p_sensor_offset_deg)
               + 0.72 * (p_pair_step_ps + (magnitude(p_sensor_offset_i_ps) + magnitude(p_sensor_offset_q_ps)) / 2.0);
    endfunction

    // a step is wrong when it moves away from the null from outside the chop ripple
    always @(posedge clk62) begin
        cycle = cycle + 1;
        for (integer which = 0; which < 3; which++) begin
            present = code_of(which);
            previous = last_codes[which];
            if (rst_n === 1'b1 && (present - previous == 1 || present - previous == -1)) begin
                wanted = (magnitude(trim_error(which, previous + 1)) < magnitude(trim_error(which, previous - 1))) ? 1 : -1;
                if (present - previous != wanted && magnitude(trim_error(which, previous))
                    > chop_ripple_steps * trim_step(which) + 1e-9) begin
                    wrong_steps = wrong_steps + 1;
                    $display("info: %s stepped from %0d to %0d at %.2f us, away from its null at %.2f",
                             trim_names[which], previous, present, $realtime / 1e3, null_code(which));
                end
                if (first_change[which] < 0.0) first_change[which] = $realtime;
            end
            if (watch_start) begin
                code_changes[which] = 0;
                code_low[which] = present;
                code_high[which] = present;
            end
            if (watching && present != previous) code_changes[which] = code_changes[which] + 1;
            if (present < code_low[which]) code_low[which] = present;
            if (present > code_high[which]) code_high[which] = present;
            last_codes[which] = present;
        end
        if (watching && spacing_now() > worst_error) worst_error = spacing_now();
        watch_start = 1'b0;
    end

    always @(negedge locked) if (watching) lock_drops = lock_drops + 1;
    for (genvar which = 0; which < 3; which++)
        always @(posedge trim_fail[which]) fail_rises[which] = fail_rises[which] + 1;

    real reset_time;

    // the watch starts on the next clk62 edge, where the watcher takes the present codes
    task automatic watch_trim(input real duration_us);
        lock_drops = 0;
        worst_error = 0.0;
        watch_start = 1;
        @(posedge clk62);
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
        for (integer which = 0; which < 3; which++) begin
            fail_rises[which] = 0;
            first_change[which] = -1.0;
        end
        wrong_steps = 0;
        mode_errors = 0;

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

    // both codes of the final dither within a step and the ripple of the null, and no step away from it
    task automatic check_trim(input string name, input integer which);
        real low_error, high_error, bound;
        low_error = trim_error(which, code_low[which]);
        high_error = trim_error(which, code_high[which]);
        bound = (1.0 + chop_ripple_steps) * trim_step(which) + 1e-9;
        check(name, (code_changes[which] > 2 || chop_ripple_steps > 0.0) && wrong_steps == 0 && magnitude(low_error) <= bound
              && magnitude(high_error) <= bound && code_high[which] - code_low[which] <= 1,
              $sformatf("%s codes %0d to %0d, error less offset %.3f to %.3f, null at %.2f, %0d steps, %0d wrong",
                        trim_names[which], code_low[which], code_high[which], low_error, high_error,
                        null_code(which), code_changes[which], wrong_steps));
    endtask

    task automatic mismatch_case();
        p_pair_skew_i_ps = p_sensor_offset_i_ps + MISMATCH_SKEW_PS;
        p_pair_skew_q_ps = p_sensor_offset_q_ps - MISMATCH_SKEW_PS;
        p_trim_error_code0_deg = p_trim_error_code0_deg + MISMATCH_QUADRATURE_DEG;
    endtask

    // lock from reset with every trim at its null, pair trims first
    task automatic normal_lock(input string tag);
        real elapsed;
        integer settled;
        logic [7:0] status, count_low, count_high, trim;
        mismatch_case();
        start(3.1);
        wait_lock(45.0, elapsed);
        settled = 0;
        for (integer which = 0; which < 3; which++)
            if (magnitude(trim_error(which, code_of(which))) <= trim_step(which) + 1e-9) settled = settled + 1;
        check({"lock_", tag}, elapsed > 0.0 && elapsed <= 40.0 && settled == 3 && wrong_steps == 0,
              $sformatf("locked %.2f us after reset, codes I %0d Q %0d alpha %0d against nulls %.2f %.2f %.2f",
                        elapsed, code_of(TRIM_I), code_of(TRIM_Q), code_of(TRIM_ALPHA), null_code(TRIM_I),
                        null_code(TRIM_Q), null_code(TRIM_ALPHA)));
        check({"turns_", tag}, first_change[TRIM_I] > 0.0 && first_change[TRIM_I] < first_change[TRIM_Q]
              && first_change[TRIM_Q] < first_change[TRIM_ALPHA] && mode_errors == 0,
              $sformatf("first steps I %.2f, Q %.2f, alpha %.2f us after reset, %0d invalid modes",
                        (first_change[TRIM_I] - reset_time) / 1e3, (first_change[TRIM_Q] - reset_time) / 1e3,
                        (first_change[TRIM_ALPHA] - reset_time) / 1e3, mode_errors));
        check_band({"band_", tag});
        watch_trim(10.0);
        for (integer which = 0; which < 3; which++) check_trim({"trim_", trim_names[which], "_", tag}, which);
        check({"spacing_", tag}, worst_error <= spacing_bound(1.0) + 1e-9,
              $sformatf("worst spacing error in lock %.3f deg", worst_error));
        check({"hold_", tag}, lock_drops == 0 && locked === 1'b1 && trim_fail === 3'b000,
              $sformatf("%0d lock drops, trim_fail %b", lock_drops, trim_fail));
        read_register(4'h1, status);
        read_register(4'h4, count_low);
        read_register(4'h5, count_high);
        read_register(4'h8, trim);
        check({"status_", tag}, status == 8'h21 && trim[2:0] == 3'b000 && {count_high[1:0], count_low} >= 10'd255
              && {count_high[1:0], count_low} <= 10'd257,
              $sformatf("STATUS %02h, TRIM %02h, last count %0d", status, trim, {count_high[1:0], count_low}));
        load_corner(corner_index);
    endtask

    // one trim's null placed in or beyond its range, the other two at code 0.4 so that they settle at once;
    // outcome 0 for a trimmed code and no failure, 1 for that trim's failure, 2 for no failure with the code
    // held at the end of the range
    task automatic trim_case(input string name, input integer which, input real null_at, input real ripple_steps,
                             input integer outcome);
        real elapsed;
        logic [7:0] trim;
        for (integer other = 0; other < 3; other++) place_null(other, (other == which) ? null_at : 0.4);
        chop_ripple_steps = ripple_steps;
        start(5.3);
        wait_lock(45.0, elapsed);
        watch_trim(14.0);
        read_register(4'h8, trim);
        if (outcome == 1)
            check({name, "_", trim_names[which]}, trim_fail === 3'(1 << which) && trim[2:0] == 3'(1 << which)
                  && locked === 1'b1,
                  $sformatf("trim_fail %b with codes %0d to %0d, null at code %.1f, locked %b", trim_fail,
                            code_low[which], code_high[which], null_code(which), locked));
        else begin
            if (outcome == 2)
                check({name, "_", trim_names[which], "_end"},
                      (code_low[which] == -15 || code_high[which] == 15) && locked === 1'b1,
                      $sformatf("codes %0d to %0d, null at code %.1f, locked %b", code_low[which], code_high[which],
                                null_code(which), locked));
            else
                check_trim({name, "_", trim_names[which]}, which);
            check({name, "_", trim_names[which], "_flag"}, fail_rises[which] == 0 && trim_fail === 3'b000,
                  $sformatf("trim_fail %b, raised %0d times", trim_fail, fail_rises[which]));
        end
        chop_ripple_steps = 0.0;
        load_corner(corner_index);
    endtask

    function automatic logic [3:0] code_address(input integer which);
        case (which)
            TRIM_I: return 4'h6;
            TRIM_Q: return 4'h7;
            default: return 4'h3;
        endcase
    endfunction

    // chop ripple larger than the error at the null: decisions of the two states cancel and the code holds
    task automatic ripple_case(input string name, input integer which);
        real elapsed;
        integer held;
        logic [7:0] value;
        for (integer other = 0; other < 3; other++) place_null(other, (other == which) ? 5.0 : 0.4);
        start(4.4);
        wait_lock(45.0, elapsed);
        write_register(code_address(which), 8'h85);
        chop_ripple_steps = 2.6;
        write_register(code_address(which), 8'h05);
        watch_trim(10.0);
        read_register(code_address(which), value);
        check({name, "_", trim_names[which]}, code_low[which] >= 4 && code_high[which] <= 6 && value[4:0] == 5'(last_codes[which]),
              $sformatf("ripple of 2.6 steps, codes %0d to %0d from the null at 5, register reads %02h",
                        code_low[which], code_high[which], value));
        chop_ripple_steps = 0.0;
        load_corner(corner_index);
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

    // temperature ramp in lock, the trims following the drift of the spacing error within half a step of lag
    task automatic drift_case(input real from_c, input real to_c);
        real elapsed;
        integer start_band;
        p_temp = from_c;
        p_trim_error_tc = 0.03;
        start(3.7);
        wait_lock(45.0, elapsed);
        watch_trim(2.0);
        start_band = plant_band();
        lock_drops = 0;
        worst_error = 0.0;
        watch_start = 1;
        @(posedge clk62);
        watching = 1;
        for (integer i = 1; i <= 100; i++) begin
            p_temp = from_c + (to_c - from_c) * i / 100.0;
            #1000;
        end
        watching = 0;
        check($sformatf("drift_%0d_%0d", from_c, to_c), elapsed > 0.0 && lock_drops == 0 && locked === 1'b1
              && plant_band() == start_band && wrong_steps == 0
              && worst_error <= spacing_bound(1.5),
              $sformatf("100 us ramp, band %0d, %0d lock drops, alpha codes %0d to %0d, worst spacing %.2f deg, vctrl %.3f V",
                        plant_band(), lock_drops, code_low[TRIM_ALPHA], code_high[TRIM_ALPHA], worst_error, vctrl));
        load_corner(corner_index);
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
        check("cosim_band", cosim_out[28:24] == 5'd19 && cosim_out[29] === 1'b1 && !$isunknown(cosim_out),
              $sformatf("wrapper band %0d, preset %b", cosim_out[28:24], cosim_out[29]));
        released = $realtime;
        while (cosim_out[29] !== 1'b0 && $realtime - released < 5000.0) @(posedge clk62);
        check("cosim_release", cosim_out[29] === 1'b0 && cosim_out[28:24] == 5'd19
              && ($realtime - reset_time) < 1.3e3,
              $sformatf("wrapper released preset %.2f us after reset in band %0d", ($realtime - reset_time) / 1e3,
                        cosim_out[28:24]));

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

        // a forced code holds its trim, the others run on
        write_register(4'h3, 8'h99);
        write_register(4'h6, 8'h8c);
        write_register(4'h7, 8'h90);
        repeat (3) @(posedge clk62);
        held_code = trim_code();
        watch_trim(3.0);
        read_register(4'h3, value);
        check("code_force", held_code == -7 && cn == 4'd7 && cp == 4'd0 && code_changes[TRIM_ALPHA] == 0
              && value == 8'hf9,
              $sformatf("code %0d, cp %0d, cn %0d, CODE %02h, %0d steps", held_code, cp, cn, value,
                        code_changes[TRIM_ALPHA]));
        read_register(4'h6, value);
        check("code_force_i", ti == 4'd12 && ti_sign == 1'b0 && code_changes[TRIM_I] == 0 && value == 8'h8c,
              $sformatf("ti %0d, ti_sign %b, CODE_I %02h, %0d steps", ti, ti_sign, value, code_changes[TRIM_I]));
        read_register(4'h7, value);
        check("code_force_q", tq == 4'd15 && tq_sign == 1'b1 && code_changes[TRIM_Q] == 0 && value == 8'hf1
              && mode === 2'b00,
              $sformatf("tq %0d, tq_sign %b, CODE_Q %02h, %0d steps, mode %b", tq, tq_sign, value,
                        code_changes[TRIM_Q], mode));
        write_register(4'h3, 8'h00);
        write_register(4'h7, 8'h00);
        watch_trim(4.0);
        read_register(4'h3, value);
        check("code_release", code_changes[TRIM_ALPHA] > 4 && code_changes[TRIM_Q] > 4 && code_changes[TRIM_I] == 0
              && value[7] == 1'b0,
              $sformatf("%0d alpha and %0d Q steps after release, %0d I steps, CODE %02h", code_changes[TRIM_ALPHA],
                        code_changes[TRIM_Q], code_changes[TRIM_I], value));
        write_register(4'h6, 8'h00);
        watch_trim(8.0);
        check("code_release_i", code_changes[TRIM_I] > 4, $sformatf("%0d I steps after release", code_changes[TRIM_I]));

        // the wrapper's vector carries its controller's trim outputs in order
        check("cosim_trims", cosim_out[23:3] === {wrapper.ctrl.cp, wrapper.ctrl.cn, wrapper.ctrl.mode, wrapper.ctrl.ti,
                                                  wrapper.ctrl.ti_sign, wrapper.ctrl.tq, wrapper.ctrl.tq_sign,
                                                  wrapper.ctrl.locked}
              && cosim_out[2:0] === {wrapper.ctrl.trim_fail[2], wrapper.ctrl.trim_fail[0], wrapper.ctrl.trim_fail[1]},
              $sformatf("wrapper vector %b", cosim_out));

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

        // corrector with the other sign, polarity bit set; the pair trims keep theirs
        p_trim_deg_per_code = -p_trim_deg_per_code;
        mismatch_case();
        start(6.7);
        wait_lock(45.0, elapsed);
        watch_trim(8.0);
        for (integer which = 0; which < 3; which++) check_trim({"trim_polarity_", trim_names[which]}, which);
        load_corner(corner_index);
    endtask

    initial begin
        for (corner_index = 0; corner_index < CORNER_COUNT; corner_index++) begin
            load_corner(corner_index);
            $display("info: corner %s, %.3g V, %.3g C", corner_name, p_vdd, p_temp);
            normal_lock(corner_name);

            // for each trim: a null inside the range with chop ripple, a code that saturates before its error
            // nulls (null at 20 and at -20, and 1.5 codes past the end with ripple), loops alternating between
            // 14 and 15 at either end, and a ripple larger than the error at the null
            for (integer which = 0; which < 3; which++) begin
                trim_case({"offset_", corner_name}, which, -9.7, 0.4, 0);
                trim_case({"fail_", corner_name}, which, 20.0, 0.0, 1);
                trim_case({"fail_low_", corner_name}, which, -20.0, 0.0, 1);
                trim_case({"cal_fail_toggle_", corner_name}, which, -16.5, END_RIPPLE_STEPS, 1);
                trim_case({"end_ripple_", corner_name}, which, -15.6, END_RIPPLE_STEPS, 2);
                trim_case({"end_toggle_", corner_name}, which, -14.5, 0.0, 0);
                trim_case({"toggle_", corner_name}, which, 14.5, 0.0, 0);
                trim_case({"toggle_ripple_", corner_name}, which, -14.5, 0.3, 0);
                ripple_case({"chop_hold_", corner_name}, which);
            end
        end

        corner_index = 0;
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
