`include "constants.vams"
`include "disciplines.vams"

module twiq_vco(vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, fb, phase, outp, outn);
    inout vdd, vss;
    input vctrl, temp, b4, b3, b2, b1, b0;
    output fb, phase, outp, outn;
    electrical vdd, vss, vctrl, temp, b4, b3, b2, b1, b0, fb, phase, outp, outn;
    electrical theta;

    parameter real vco_ftop_hz = 4.5e9 from (0:inf);
    parameter real vco_kband = 0.0172 from [0:inf);
    parameter real vco_kv1 = 0.09;
    parameter real vco_kv2 = 0.0;
    parameter real vco_vmid = 0.9;
    parameter real vco_tc = -1.1e-4;
    parameter real feedback_delay_s = 600e-12 from [0:inf);
    parameter real fb_sharpness = 2.5 from (0:inf);
    parameter real out_swing = 0.6 from [0:inf);
    parameter real bit_width = 0.05 from (0:inf);

    real half, band, x, freq, feedback_phase;

    analog begin
        half = 0.5 * V(vdd, vss);

        // band code, smoothed across the bit threshold
        band = 16 * (1 + tanh((V(b4, vss) - half) / bit_width))
             + 8 * (1 + tanh((V(b3, vss) - half) / bit_width))
             + 4 * (1 + tanh((V(b2, vss) - half) / bit_width))
             + 2 * (1 + tanh((V(b1, vss) - half) / bit_width))
             + (1 + tanh((V(b0, vss) - half) / bit_width));
        band = 0.5 * band;

        x = 1 + vco_kband * (31 - band) - vco_kv1 * (V(vctrl, vss) - vco_vmid)
            + vco_kv2 * (V(vctrl, vss) - vco_vmid) * (V(vctrl, vss) - vco_vmid);
        if (x < 0.05)
            x = 0.05;
        freq = vco_ftop_hz * (1 + vco_tc * (V(temp, vss) - 27)) / sqrt(x);

        // phase integrator, zero in the operating point
        V(theta) <+ idt(`M_TWO_PI * freq, 0);

        // the divider delay is applied as a phase lag at the present frequency
        feedback_phase = (V(theta) - `M_TWO_PI * freq * feedback_delay_s) / 32;

        V(fb, vss) <+ half * (1 + tanh(fb_sharpness * sin(feedback_phase)));
        V(phase) <+ V(theta);
        V(outp, vss) <+ half + 0.5 * out_swing * cos(V(theta));
        V(outn, vss) <+ half - 0.5 * out_swing * cos(V(theta));
    end
endmodule
