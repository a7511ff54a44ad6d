// Fielo receiver at baseband: FE, injection-locked ring, PLL and RC average
//
// The ring and the VCO are carried as phase differences in cycles (ring against the
// input tone, VCO against the ring), so both stay bounded while the loops hold lock.
// The tone enters as its instantaneous frequency (freq, 1 V per MHz) and its
// open-circuit peak amplitude at the 50 ohm source (amp, V). noise_i and noise_q are
// the in-phase and quadrature parts of the input-referred noise, an estimate scaled
// from the front end's .noise.

`include "constants.vams"
`include "disciplines.vams"

module fielo_bb(freq, amp, noise_i, noise_q, vctrl, vavg);
    input freq, amp, noise_i, noise_q;
    output vctrl, vavg;
    electrical freq, amp, noise_i, noise_q, vctrl, vavg;
    electrical ilro_phase, loop_phase, lf_mid;

    // fielo_fe, voltage gain from the source's open-circuit voltage to inj
    parameter real fe_gain_30 = 60.0 from (0:inf);
    parameter real fe_gain_40 = 60.0 from (0:inf);

    // fielo_ilro with the held trim code: how far below and above its free-running
    // frequency it holds lock, at two injected amplitudes
    parameter real ilro_f_free = 35e6 from (0:inf);
    parameter real ilro_amp_1 = 0.1 from (0:inf);
    parameter real ilro_amp_2 = 0.15 from (ilro_amp_1:inf);
    parameter real ilro_below_1 = 4e6 from (0:inf);
    parameter real ilro_below_2 = 6e6 from (0:inf);
    parameter real ilro_above_1 = 4e6 from (0:inf);
    parameter real ilro_above_2 = 6e6 from (0:inf);

    // fielo_pfd and fielo_cp, pump current per cycle of phase error
    parameter real cp_gain = 10e-6 from (0:inf);
    parameter real cp_range = 1.0 from (0:inf);

    // fielo_lf
    parameter real lf_r1 = 28e3 from (0:inf);
    parameter real lf_c1 = 12.5e-12 from (0:inf);
    parameter real lf_c2 = 1e-12 from (0:inf);

    // fielo_vco, cubic about vco_v0 between the fitted levels, straight beyond them. The
    // straight parts rise at least half as steeply as the middle: at ss_cold the cubic
    // flattens at both ends, and the operating point search ran off along a flat end.
    parameter real vco_v0 = 0.8;
    parameter real vco_f0 = 35e6 from (0:inf);
    parameter real vco_k1 = 50e6;
    parameter real vco_k2 = 0.0;
    parameter real vco_k3 = 0.0;
    parameter real vco_v_low = 0.5;
    parameter real vco_v_high = 1.1;

    // fielo_avg
    parameter real avg_r = 1e6 from (0:inf);
    parameter real avg_c = 10e-12 from (0:inf);

    // Phase equations are written in cycles per microsecond, which keeps their
    // residuals near unity against the circuit's current tolerances.
    localparam real scale = 1e-6;

    real f_in, gain, a_inj, n_i, n_q, lock_below, lock_above, psi, drive, pull, f_ilro;
    real dv, f_vco, slope, error, i_cp;

    // Half lock range at amplitude a: the power law through the two measured points
    // between them, and in proportion to a (Adler) outside them
    analog function real half_range;
        input a, a1, a2, d1, d2;
        real a, a1, a2, d1, d2;
        begin
            if (a <= a1)
                half_range = d1 * a / a1;
            else if (a >= a2)
                half_range = d2 * a / a2;
            else
                half_range = d1 * pow(a / a1, ln(d2 / d1) / ln(a2 / a1));
        end
    endfunction

    analog begin
        // front end
        f_in = 1e6 * V(freq);
        gain = fe_gain_30 + (fe_gain_40 - fe_gain_30) * (f_in - 30e6) / 10e6;
        a_inj = gain * max(V(amp), 1e-9);
        n_i = gain * V(noise_i);
        n_q = gain * V(noise_q);

        // Adler ring whose pull down reaches lock_below and whose pull up reaches lock_above
        lock_below = half_range(a_inj, ilro_amp_1, ilro_amp_2, ilro_below_1, ilro_below_2);
        lock_above = half_range(a_inj, ilro_amp_1, ilro_amp_2, ilro_above_1, ilro_above_2);
        psi = `M_TWO_PI * V(ilro_phase);
        drive = ((a_inj + n_i) * sin(psi) - n_q * cos(psi)) / a_inj;
        pull = drive * (drive > 0 ? lock_below : lock_above);
        f_ilro = ilro_f_free - pull;
        I(ilro_phase) <+ scale * (ddt(V(ilro_phase)) - (f_ilro - f_in));

        // VCO
        dv = min(max(V(vctrl), vco_v_low), vco_v_high) - vco_v0;
        slope = max(vco_k1 + dv * (2 * vco_k2 + 3 * vco_k3 * dv), vco_k1 / 2);
        f_vco = vco_f0 + dv * (vco_k1 + dv * (vco_k2 + dv * vco_k3))
            + slope * (V(vctrl) - vco_v0 - dv);

        // detector and pump
        I(loop_phase) <+ scale * (ddt(V(loop_phase)) - (f_ilro - f_vco));
        error = min(max(V(loop_phase), -cp_range), cp_range);
        i_cp = cp_gain * error;

        // loop filter
        I(vctrl) <+ -i_cp + lf_c2 * ddt(V(vctrl));
        I(vctrl, lf_mid) <+ V(vctrl, lf_mid) / lf_r1;
        I(lf_mid) <+ lf_c1 * ddt(V(lf_mid));

        // RC average, which loads vctrl as the block does
        I(vctrl, vavg) <+ V(vctrl, vavg) / avg_r;
        I(vavg) <+ avg_c * ddt(V(vavg));
    end
endmodule
