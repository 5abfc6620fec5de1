`include "constants.vams"
`include "disciplines.vams"

// oscillator equation, shared by the oscillator alone and the behavioural loop
`define oscillator_parameters \
    parameter real vco_ftop_hz = 4.5e9 from (0:inf); \
    parameter real vco_kband = 0.0172 from [0:inf); \
    parameter real vco_kv1 = 0.09; \
    parameter real vco_kv2 = 0.0; \
    parameter real vco_vmid = 0.9; \
    parameter real vco_tc = -1.1e-4; \
    parameter real feedback_delay_s = 600e-12 from [0:inf); \
    parameter real fb_sharpness = 2.5 from (0:inf); \
    parameter real bit_width = 0.05 from (0:inf);

`define bit(node) (0.5 * (1 + tanh((V(node, vss) - half) / bit_width)))

`define oscillator_frequency(band, vctrl, temp) \
    (vco_ftop_hz * (1 + vco_tc * ((temp) - 27)) / sqrt(max(0.05, 1 + vco_kband * (31 - (band)) \
     - vco_kv1 * ((vctrl) - vco_vmid) + vco_kv2 * ((vctrl) - vco_vmid) * ((vctrl) - vco_vmid))))

// the divider delay is applied as a phase lag at the present frequency
`define feedback_clock(theta, freq) \
    (half * (1 + tanh(fb_sharpness * sin(((theta) - `M_TWO_PI * (freq) * feedback_delay_s) / 32))))

module twiq_vco(vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, fb, phase, outp, outn);
    inout vdd, vss;
    input vctrl, temp, b4, b3, b2, b1, b0;
    output fb, phase, outp, outn;
    electrical vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, fb, phase, outp, outn;
    electrical theta;

    `oscillator_parameters
    parameter real out_swing = 0.6 from [0:inf);

    real half, band, freq;

    analog begin
        half = 0.5 * V(vdd, vss);
        band = 16 * `bit(b4) + 8 * `bit(b3) + 4 * `bit(b2) + 2 * `bit(b1) + `bit(b0);
        freq = `oscillator_frequency(band, V(vctrl, vss), V(temp, vss));

        // phase integrator, zero in the operating point
        V(theta) <+ idt(`M_TWO_PI * freq, 0);

        V(fb, vss) <+ `feedback_clock(V(theta), freq);
        V(phase) <+ V(theta);
        V(outp, vss) <+ half + 0.5 * out_swing * cos(V(theta));
        V(outn, vss) <+ half - 0.5 * out_swing * cos(V(theta));
    end
endmodule

module twiq_loop(vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, cp3, cp2, cp1, cp0, cn3, cn2, cn1, cn0, preset,
                 mode1, mode0, ti3, ti2, ti1, ti0, ti_sign, tq3, tq2, tq1, tq0, tq_sign,
                 ref, fb, phase, sense, vhi, vlo, band, code, codei, codeq);
    inout vdd, vss, vctrl;
    input temp, b4, b3, b2, b1, b0, cp3, cp2, cp1, cp0, cn3, cn2, cn1, cn0, preset;
    input mode1, mode0, ti3, ti2, ti1, ti0, ti_sign, tq3, tq2, tq1, tq0, tq_sign;
    output ref, fb, phase, sense, vhi, vlo, band, code, codei, codeq;
    electrical vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, cp3, cp2, cp1, cp0, cn3, cn2, cn1, cn0, preset;
    electrical mode1, mode0, ti3, ti2, ti1, ti0, ti_sign, tq3, tq2, tq1, tq0, tq_sign;
    electrical ref, fb, phase, sense, vhi, vlo, band, code, codei, codeq;
    electrical theta, upmaster, up, downmaster, down, delayed, reset;

    `oscillator_parameters
    parameter real ref_hz = 125e6 from (0:inf);
    parameter real ref_delay_s = 1e-9;
    parameter real icp_a = 200e-6 from [0:inf);
    parameter real icp_mismatch_a = 0.0;
    parameter real icp_tc = 0.0;
    parameter real pfd_reset_s = 150e-12 from (0:inf);
    parameter real detector_offset_s = 0.0;
    parameter real preset_v = 0.9;
    parameter real preset_ohm = 1e3 from (0:inf);
    parameter real pump_headroom_v = 0.15 from [0:inf);
    parameter real trim_deg_per_code = 0.35;
    parameter real trim_error_code0_deg = 1.0;
    parameter real trim_error_tc = 0.0;
    parameter real sensor_offset_deg = 0.0;
    parameter real pair_step_ps = 0.3;
    parameter real pair_skew_i_ps = 0.0;
    parameter real pair_skew_q_ps = 0.0;
    parameter real sensor_offset_i_ps = 0.0;
    parameter real sensor_offset_q_ps = 0.0;
    parameter real window_low_v = 0.432;
    parameter real window_high_v = 1.332;
    parameter real latch_tau = 100e-12 from (0:inf);
    parameter real hold_tau = 400e-12 from (0:inf);
    parameter real reset_tau = 20e-12 from (0:inf);
    parameter real edge_latency_s = 80e-12 from [0:inf);
    parameter real edge_width = 0.15 from (0:inf);

    real supply, half, low, band_number, code_number, freq, ref_level, fb_level, seen_level;
    real ref_high, ref_open, fb_high, fb_open, clear, both, fire, idle, pump, spacing;
    real code_i, code_q, skew_i, skew_q, pair_i, pair_q, quadrature;

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog function real keep;
        input q;
        real q;
        keep = step(q - 0.5, 0.1) - q;
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.1);
        half = 0.5 * supply;
        low = 0.3 * supply;

        // oscillator
        band_number = 16 * `bit(b4) + 8 * `bit(b3) + 4 * `bit(b2) + 2 * `bit(b1) + `bit(b0);
        freq = `oscillator_frequency(band_number, V(vctrl, vss), V(temp, vss));
        V(theta) <+ idt(`M_TWO_PI * freq, 0);
        fb_level = `feedback_clock(V(theta), freq);
        V(fb, vss) <+ fb_level;
        V(phase) <+ V(theta);
        V(band, vss) <+ band_number;

        // reference shaped like the feedback clock, so both detector inputs see the same edge
        ref_level = half * (1 + tanh(fb_sharpness * sin(`M_TWO_PI * ref_hz * ($abstime - ref_delay_s))));
        V(ref, vss) <+ ref_level;

        // the detector sees fb detector_offset_s early, so the loop settles with fb that much late
        seen_level = half * (1 + tanh(fb_sharpness * sin((V(theta) - `M_TWO_PI * freq
                     * (feedback_delay_s - detector_offset_s)) / 32)));

        // each master closes at 0.3 vdd, below the slave's vdd/2, so no edge ripples through both
        ref_high = step(ref_level - half, edge_width);
        ref_open = 1 - step(ref_level - low, edge_width);
        fb_high = step(seen_level - half, edge_width);
        fb_open = 1 - step(seen_level - low, edge_width);
        clear = 1 - (1 - V(reset)) * (1 - step(V(preset, vss) - half, edge_width));

        // detector flops with D high
        I(upmaster) <+ latch_tau * ddt(V(upmaster)) - (1 - clear) * (ref_open * (1 - V(upmaster))
                       + latch_tau / hold_tau * (1 - ref_open) * keep(V(upmaster)))
                       + latch_tau / reset_tau * clear * V(upmaster);
        I(up) <+ latch_tau * ddt(V(up)) - (1 - clear) * (ref_high * (V(upmaster) - V(up))
                 + latch_tau / hold_tau * (1 - ref_high) * keep(V(up)))
                 + latch_tau / reset_tau * clear * V(up);
        I(downmaster) <+ latch_tau * ddt(V(downmaster)) - (1 - clear) * (fb_open * (1 - V(downmaster))
                         + latch_tau / hold_tau * (1 - fb_open) * keep(V(downmaster)))
                         + latch_tau / reset_tau * clear * V(downmaster);
        I(down) <+ latch_tau * ddt(V(down)) - (1 - clear) * (fb_high * (V(downmaster) - V(down))
                   + latch_tau / hold_tau * (1 - fb_high) * keep(V(down)))
                   + latch_tau / reset_tau * clear * V(down);

        // detector reset: the AND delayed, latched until both outputs have fallen
        both = step(V(up) * V(down) - 0.5, 0.05);
        fire = step(V(delayed) - 0.5, 0.05);
        idle = step(0.05 - V(up), 0.01) * step(0.05 - V(down), 0.01);
        // the latch edges add edge_latency_s to the overlap of up and down, so the delay is shortened by it
        I(delayed) <+ max(pfd_reset_s - edge_latency_s, 10e-12) / ln(2) * ddt(V(delayed)) - both + V(delayed);
        I(reset) <+ reset_tau * ddt(V(reset)) - (1 - idle) * fire * (1 - V(reset)) + idle * V(reset)
                    - reset_tau / hold_tau * keep(V(reset));

        // pump, which runs out of headroom near either rail, and the preset switch
        pump = (1 + icp_tc * (V(temp, vss) - 27))
               * ((icp_a + 0.5 * icp_mismatch_a) * V(up) * step(supply - pump_headroom_v - V(vctrl, vss), 0.03)
                  - (icp_a - 0.5 * icp_mismatch_a) * V(down) * step(V(vctrl, vss) - pump_headroom_v, 0.03));
        I(vss, vctrl) <+ pump;
        I(vctrl, vss) <+ step(V(preset, vss) - half, edge_width) * (V(vctrl, vss) - preset_v) / preset_ohm;

        // sensor on the trimmable spacing error or on one pair's rising-edge skew, by mode
        code_number = (8 * (V(cp3, vss) - V(cn3, vss)) + 4 * (V(cp2, vss) - V(cn2, vss))
                  + 2 * (V(cp1, vss) - V(cn1, vss)) + V(cp0, vss) - V(cn0, vss)) / supply;
        code_i = (1 - 2 * `bit(ti_sign)) * (8 * `bit(ti3) + 4 * `bit(ti2) + 2 * `bit(ti1) + `bit(ti0));
        code_q = (1 - 2 * `bit(tq_sign)) * (8 * `bit(tq3) + 4 * `bit(tq2) + 2 * `bit(tq1) + `bit(tq0));
        spacing = trim_error_code0_deg + trim_error_tc * (V(temp, vss) - 27) + trim_deg_per_code * code_number;
        skew_i = pair_skew_i_ps - pair_step_ps * code_i;
        skew_q = pair_skew_q_ps - pair_step_ps * code_q;
        quadrature = (1 - `bit(mode1)) * (1 - `bit(mode0));
        pair_i = (1 - `bit(mode1)) * `bit(mode0);
        pair_q = `bit(mode1) * (1 - `bit(mode0));
        V(code, vss) <+ code_number;
        V(codei, vss) <+ code_i;
        V(codeq, vss) <+ code_q;
        V(sense, vss) <+ supply * step(quadrature * (spacing - sensor_offset_deg) + pair_i * (skew_i - sensor_offset_i_ps)
                                       + pair_q * (skew_q - sensor_offset_q_ps), 0.005);

        // window comparators
        V(vhi, vss) <+ supply * step(V(vctrl, vss) - window_high_v, 0.002);
        V(vlo, vss) <+ supply * step(window_low_v - V(vctrl, vss), 0.002);
    end
endmodule
