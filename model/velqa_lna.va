// Velqa LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module velqa_lna(rfin, outp, outn, pd, iref, vdd, vss);
    inout rfin, outp, outn, pd, iref, vdd, vss;
    electrical rfin, outp, outn, pd, iref, vdd, vss;
    electrical noise_in, tank, tank_flux, enable, awake, outp_drop, outn_drop;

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
    parameter real t_dead = 121e-9 from [0:inf);      // no gain for this long after release
    parameter real t_wake = 60e-9 from (0:inf);       // lag of the enable after the dead time
    parameter real rin = 50 from (0:inf);
    parameter real rout = 51.1 from (0:inf);          // output resistance
    parameter real lout = 85e-12 from [0:inf);        // output inductance in series with rout, H
    parameter real cout = 0 from [0:inf);             // output capacitance across rout and lout, F
    parameter real riref = 10e3 from (0:inf);         // reference input diode, near 0.5 V at 50 uA
    parameter real iref_on = 25e-6 from (0:inf);      // reference current that lets the LNA wake

    real w0, vclip, x, y;
    real ratio, phase, den, k_re, k_im;
    real pd_level, released, awake_limit, awake_threshold, enabled, d, quad, common;
    real target_p, target_n;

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

            // awake time in ns at the end of the dead time, on the timer's curve
            awake_limit = 1e4;
            awake_threshold = awake_limit * (1 - exp(-max(t_dead * 1e9, 1) / awake_limit));
        end

        // input match and reference diode
        I(rfin, vss) <+ V(rfin, vss) / rin;
        I(iref, vss) <+ V(iref, vss) / riref;

        // noise added at the input, (F - 1) times the source noise at half EMF
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise((pow(10, nf_db / 10) - 1) * `P_K * 290 * 50, "input");

        // released while pd is low and the reference current flows
        pd_level = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 0.03));
        released = pd_level * 0.5 * (1 + tanh((V(iref, vss) / riref - iref_on) / (0.1 * iref_on)));

        // time since release in ns, reset within about 1 ns
        // The timer slows toward awake_limit so that it stays bounded; the
        // threshold is taken on the same curve, so the dead time is exact.
        I(awake) <+ ddt(1e-9 * V(awake)) - released * (1 - V(awake) / awake_limit) + (1 - released) * V(awake);

        // enable after the dead time, first order with the lag
        I(enable) <+ V(enable) - 0.5 * (1 + tanh((V(awake) - awake_threshold) / 0.1));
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
        target_p = common + d / 2;
        target_n = common - d / 2;

        // output impedance behind the open-output voltage
        // The drop nodes hold the voltage across rout, so they scale as volts.
        I(outp_drop) <+ V(outp_drop) + ddt(lout / rout * V(outp_drop)) - (target_p - V(outp, vss));
        I(outn_drop) <+ V(outn_drop) + ddt(lout / rout * V(outn_drop)) - (target_n - V(outn, vss));
        I(outp, vss) <+ -V(outp_drop) / rout + cout * ddt(V(outp, vss) - target_p);
        I(outn, vss) <+ -V(outn_drop) / rout + cout * ddt(V(outn, vss) - target_n);

        // supply current
        I(vdd, vss) <+ idd_pd + (idd_on - idd_pd) * enabled;
    end
endmodule
