// Velqa LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module velqa_lna(rfin, outp, outn, pd, iref, vdd, vss);
    inout rfin, outp, outn, pd, iref, vdd, vss;
    electrical rfin, outp, outn, pd, iref, vdd, vss;
    electrical pin, gate, series_flow, gate_dc, tank, tank_flux, enable, awake, outp_drop, outn_drop;

    // Fitted figures, defaults rounded from the typical corner's card
    parameter real a1 = 11.1 from (0:inf);            // differential gain over half the source EMF, at fc with the gate as at f_tone
    parameter real a3 = 410 from (-inf:inf);          // cubic coefficient, 1/V^2, positive compresses
    parameter real vsat = 0.74 from (0:inf);          // output level at which the transfer saturates, V
    parameter real fc = 2.435e9 from (0:inf);         // output resonance centre, Hz
    parameter real q = 1.47 from (0.1:inf);           // output resonance quality factor
    parameter real imbalance_db = -0.29;              // |outp/outn| in dB
    parameter real imbalance_deg = 0.45;              // phase of outp against -outn
    parameter real f_imbalance = 2.44175e9 from (0:inf); // frequency at which the imbalance is fitted
    parameter real nf_db = 3.93 from [0:inf);         // noise figure against 50 ohm at 290 K
    parameter real idd_on = 7.67e-3 from [0:inf);     // supply current, amplifying
    parameter real idd_pd = 9e-9 from [0:inf);        // supply current, powered down
    parameter real vcm = 0.4;                         // output common mode, amplifying
    parameter real t_dead = 121e-9 from [0:inf);      // no gain for this long after release
    parameter real t_wake = 60e-9 from (0:inf);       // lag of the enable after the dead time
    parameter real rin = 45 from (0:inf);             // input network: series resistance
    parameter real lin = 8.1e-9 from (0:inf);         // series inductance
    parameter real cin = 0.51e-12 from (0:inf);       // series capacitance, across which the gate voltage is taken
    parameter real cpin = 41e-15 from [0:inf);        // shunt capacitance at the pin
    parameter real f_tone = 2.44e9 from (0:inf);      // single-tone fit frequency, where the gate voltage is scaled to half the EMF
    parameter real t_couple = 100e-9 from (0:inf);    // time constant of the input's DC block
    parameter real rout = 51.1 from (0:inf);          // output resistance
    parameter real lout = 85e-12 from [0:inf);        // output inductance in series with rout, H
    parameter real cout = 0 from [0:inf);             // output capacitance across rout and lout, F
    parameter real riref = 10e3 from (0:inf);         // reference input diode, near 0.5 V at 50 uA
    parameter real iref_on = 25e-6 from (0:inf);      // reference current that lets the LNA wake

    real w0, x, y, u, cubic_inner, x_turn;
    real w_tone, series_re, series_im, loop_re, loop_im, gate_gain, branch_current;
    real ratio, phase, den, k_re, k_im;
    real pd_level, released, awake_limit, awake_threshold, enabled, d, quad, common;
    real target_p, target_n;

    analog begin
        @(initial_step) begin
            w0 = 2 * `M_PI * fc;

            // inner cubic, so that vsat tanh(u / vsat) has a3 as its whole cubic term
            // Where the inner cubic compresses, x is held at its turning point.
            cubic_inner = a1 * a1 * a1 / (3 * vsat * vsat) - a3;
            x_turn = (cubic_inner < 0) ? sqrt(a1 / (-3 * cubic_inner)) : 1e9;

            // gate voltage over half the EMF of a 50 ohm source at f_tone
            w_tone = 2 * `M_PI * f_tone;
            series_re = rin;
            series_im = w_tone * lin - 1 / (w_tone * cin);
            loop_re = series_re - series_im * 50 * w_tone * cpin + 50;
            loop_im = series_im + series_re * 50 * w_tone * cpin;
            gate_gain = 2 / (w_tone * cin * sqrt(loop_re * loop_re + loop_im * loop_im));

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

        // input noise in series with the pin, (F - 1) times a 50 ohm source's
        V(rfin, pin) <+ white_noise((pow(10, nf_db / 10) - 1) * 4 * `P_K * 290 * 50, "input");

        // input network, series current held as volts across 50 ohm
        branch_current = V(series_flow) / 50;
        I(pin, vss) <+ ddt(cpin * V(pin, vss)) + branch_current;
        I(gate, vss) <+ ddt(cin * V(gate, vss)) - branch_current;
        I(series_flow) <+ (V(pin, vss) - V(gate, vss) - rin * branch_current - ddt(lin * branch_current)) / 50;

        // DC block ahead of the nonlinearity
        I(gate_dc) <+ V(gate_dc) - V(gate, vss);
        I(gate_dc) <+ ddt(t_couple * V(gate_dc));

        // reference diode
        I(iref, vss) <+ V(iref, vss) / riref;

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

        // saturating transfer, a1 x - a3 x^3 for small x
        x = (V(gate, vss) - V(gate_dc)) / gate_gain;
        if (abs(x) > x_turn)
            x = (x > 0 ? 1.0 : -1.0) * x_turn;
        u = a1 * x + cubic_inner * x * x * x;
        y = vsat * tanh(u / vsat);

        // band-pass resonance, unity at fc
        I(tank) <+ V(tank) + ddt(V(tank) * q / w0) + V(tank_flux) - enabled * y;
        I(tank_flux) <+ ddt(V(tank_flux) / (q * w0)) - V(tank);

        // split into outp and outn with the fitted imbalance
        // -tank_flux / q leads the tank by 90 degrees with a size of fc / f,
        // so it is scaled to be exact at f_imbalance.
        d = V(tank);
        quad = -V(tank_flux) / q * f_imbalance / fc;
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
