// Velqa LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module velqa_lna(rfin, outp, outn, pd, iref, vdd, vss);
    inout rfin, outp, outn, pd, iref, vdd, vss;
    electrical rfin, outp, outn, pd, iref, vdd, vss;
    electrical noise_in, tank, tank_flux, enable;

    // Fitted figures, defaults rounded from the typical corner's card
    parameter real a1 = 8.87 from (0:inf);            // differential gain over half the source EMF, at fc
    parameter real a3 = 245 from (-inf:inf);          // cubic coefficient, 1/V^2, positive compresses
    parameter real fc = 2.245e9 from (0:inf);         // resonance centre, Hz
    parameter real q = 1.70 from (0.1:inf);           // resonance quality factor
    parameter real imbalance_db = -0.29;              // |outp/outn| in dB
    parameter real imbalance_deg = 0.45;              // phase of outp against -outn
    parameter real nf_db = 3.93 from [0:inf);         // noise figure against 50 ohm at 290 K
    parameter real idd_on = 7.67e-3 from [0:inf);     // supply current, amplifying
    parameter real idd_pd = 9e-9 from [0:inf);        // supply current, powered down
    parameter real vcm = 0.4;                         // output common mode, amplifying
    parameter real t_wake = 100e-9 from (0:inf);      // settles within 2% in 0.4 us, as the core at tt
    parameter real rin = 50 from (0:inf);
    parameter real rout = 1 from (0:inf);
    parameter real riref = 10e3 from (0:inf);         // reference input diode, near 0.5 V at 50 uA

    real w0, vclip, x, y;
    real ratio, phase, den, k_re, k_im;
    real pd_level, enabled, d, quad, common;

    analog begin
        @(initial_step) begin
            w0 = 2 * `M_PI * fc;

            // clip the cubic at its turning point so large inputs saturate
            vclip = (a3 > 0) ? sqrt(a1 / (3 * a3)) : 1e9;

            // common-mode share of vdm from the imbalance, r = outp / -outn
            ratio = pow(10, imbalance_db / 20);
            phase = imbalance_deg * `M_PI / 180;
            den = 4 * ((ratio * cos(phase) + 1) * (ratio * cos(phase) + 1)
                       + ratio * ratio * sin(phase) * sin(phase));
            k_re = 2 * (ratio * ratio - 1) / den;
            k_im = 4 * ratio * sin(phase) / den;
        end

        // input match and reference diode
        I(rfin, vss) <+ V(rfin, vss) / rin;
        I(iref, vss) <+ V(iref, vss) / riref;

        // noise added at the input, (F - 1) times the source noise at half EMF
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise((pow(10, nf_db / 10) - 1) * `P_K * 290 * 50, "input");

        // power-down state, first order toward the pd level
        pd_level = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 0.03));
        I(enable) <+ V(enable) - pd_level;
        I(enable) <+ ddt(t_wake * V(enable));
        enabled = V(enable);

        // cubic transfer, a1 x - a3 x^3
        x = V(rfin, vss) + V(noise_in);
        if (abs(x) < vclip)
            y = a1 * x - a3 * x * x * x;
        else
            y = (x > 0 ? 1.0 : -1.0) * 2.0 / 3.0 * a1 * vclip;

        // band-pass resonance, unity at fc
        I(tank) <+ V(tank) + ddt(V(tank) * q / w0) + V(tank_flux) - enabled * y;
        I(tank_flux) <+ ddt(V(tank_flux) / (q * w0)) - V(tank);

        // split into outp and outn with the fitted imbalance
        // -tank_flux / q leads the tank by 90 degrees in the band.
        d = V(tank);
        quad = -V(tank_flux) / q;
        common = enabled * vcm + k_re * d + k_im * quad;
        I(outp, vss) <+ (V(outp, vss) - (common + d / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (common - d / 2)) / rout;

        // supply current
        I(vdd, vss) <+ idd_pd + (idd_on - idd_pd) * enabled;
    end
endmodule
