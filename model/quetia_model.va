// Baseband equivalent of the Quetia receiver, continuous-time only.

`include "constants.vams"
`include "disciplines.vams"

module quetia_model(rf_i, rf_q, en, outi_p, outi_n, outq_p, outq_n, loop_i);
    inout rf_i, rf_q, en, outi_p, outi_n, outq_p, outq_n, loop_i;
    electrical rf_i, rf_q, en, outi_p, outi_n, outq_p, outq_n, loop_i;

    // The RF ports carry the I and Q envelope of RFIN in the LO's frame: a tone above the LO
    // appears as cos and -sin, because LO90 lags LO0 by a quarter period.
    electrical x_ip, x_in, x_qp, x_qn, mid_i, mid_q;
    electrical a_ip, a_in, a_qp, a_qn;
    electrical ret_ip, ret_in, ret_qp, ret_qn;
    electrical amplifier_i, amplifier_q, wake;

    // LNTA
    parameter real r_lnta_in = 130 from (0:inf);   // input resistance, magnitude of the RFIN divider
    parameter real gm = 50e-3 from (0:inf);        // transconductance into the running mixer
    parameter real gm3 = 0 from (-inf:inf);        // third-order coefficient along gm, A/V^3
    parameter real gm3_quadrature = 0 from (-inf:inf); // and leading gm by 90 degrees at RF, A/V^3

    // MIXER
    parameter real k_mix = 0.2251 from (0:1);      // baseband current per side over the RF current
    parameter real r_mix = 530 from (0:inf);       // self resistance per side
    parameter real g_iq = 0 from (-inf:inf);       // drawn from X_QP per volt of X_IP - X_IN, times 2

    // RAUCH TIA
    parameter real r_in = 600 from (0:inf);
    parameter real r_f = 1200 from (0:inf);
    parameter real c_in = 14.3e-12 from [0:inf);   // across X_P and X_N
    parameter real c_in_cm = 0.95e-12 from [0:inf);// from each X to ground
    parameter real c_f = 4.4e-12 from (0:inf);
    parameter real a0 = 300 from (0:inf);
    parameter real f_pole = 1e6 from (0:inf);
    parameter real bend2 = 0 from [0:inf);         // outputs y (1 + bend2 y^2 + bend4 y^4)^(-1/4), 1/V^2
    parameter real bend4 = 0 from [0:inf);         // 1/V^4
    parameter real v_offset_i = 0 from (-inf:inf); // at the I amplifier's input
    parameter real v_offset_q = 0 from (-inf:inf);
    parameter real vcm = 0.5 from [0:inf);

    // ENABLE
    parameter real tau_wake = 50e-9 from (0:inf);
    parameter real v_enable = 0.9 from (0:inf);    // EN level at which the receiver is half on

    real enabled, v_i, v_q, magnitude2, current_i, current_q, tau_pole, y_i, y_q;

    analog begin
        // ENABLE STATE
        // wake follows EN with one time constant; tanh keeps the threshold smooth.
        enabled = 0.5 * (1 + tanh((V(en) - v_enable) / 0.05));
        I(wake) <+ V(wake) - enabled;
        I(wake) <+ ddt(tau_wake * V(wake));

        // LNTA
        I(rf_i) <+ V(rf_i) / r_lnta_in;
        I(rf_q) <+ V(rf_q) / r_lnta_in;
        v_i = V(rf_i);
        v_q = V(rf_q);
        magnitude2 = v_i * v_i + v_q * v_q;
        // The envelope here is the conjugate of RF's, since LO90 lags, so the quadrature part enters
        // as gm3 - j gm3_quadrature.
        current_i = V(wake) * (gm * v_i + 0.75 * magnitude2 * (gm3 * v_i + gm3_quadrature * v_q));
        current_q = V(wake) * (gm * v_q + 0.75 * magnitude2 * (gm3 * v_q - gm3_quadrature * v_i));

        // MIXER
        I(x_in, x_ip) <+ k_mix * current_i;
        I(x_qn, x_qp) <+ k_mix * current_q;
        I(x_ip, mid_i) <+ V(x_ip, mid_i) / r_mix;
        I(x_in, mid_i) <+ V(x_in, mid_i) / r_mix;
        I(x_qp, mid_q) <+ V(x_qp, mid_q) / r_mix;
        I(x_qn, mid_q) <+ V(x_qn, mid_q) / r_mix;
        I(x_qp, x_qn) <+ 0.5 * g_iq * V(x_ip, x_in);
        I(x_ip, x_in) <+ -0.5 * g_iq * V(x_qp, x_qn);

        // RAUCH NETWORKS
        I(x_ip, x_in) <+ ddt(c_in * V(x_ip, x_in));
        I(x_qp, x_qn) <+ ddt(c_in * V(x_qp, x_qn));
        I(x_ip) <+ ddt(c_in_cm * V(x_ip));
        I(x_in) <+ ddt(c_in_cm * V(x_in));
        I(x_qp) <+ ddt(c_in_cm * V(x_qp));
        I(x_qn) <+ ddt(c_in_cm * V(x_qn));

        I(x_ip, a_ip) <+ V(x_ip, a_ip) / r_in;
        I(x_in, a_in) <+ V(x_in, a_in) / r_in;
        I(x_qp, a_qp) <+ V(x_qp, a_qp) / r_in;
        I(x_qn, a_qn) <+ V(x_qn, a_qn) / r_in;

        I(x_ip, ret_in) <+ V(x_ip, ret_in) / r_f;
        I(x_in, ret_ip) <+ V(x_in, ret_ip) / r_f;
        I(x_qp, ret_qn) <+ V(x_qp, ret_qn) / r_f;
        I(x_qn, ret_qp) <+ V(x_qn, ret_qp) / r_f;

        I(a_ip, ret_in) <+ ddt(c_f * V(a_ip, ret_in));
        I(a_in, ret_ip) <+ ddt(c_f * V(a_in, ret_ip));
        I(a_qp, ret_qn) <+ ddt(c_f * V(a_qp, ret_qn));
        I(a_qn, ret_qp) <+ ddt(c_f * V(a_qn, ret_qp));

        // AMPLIFIERS
        // One dominant pole each; the state is in volts on a 1 ohm, tau_pole farad node.
        tau_pole = 1 / (`M_TWO_PI * f_pole);
        I(amplifier_i) <+ V(amplifier_i) - V(wake) * a0 * (V(a_ip, a_in) + v_offset_i);
        I(amplifier_i) <+ ddt(tau_pole * V(amplifier_i));
        I(amplifier_q) <+ V(amplifier_q) - V(wake) * a0 * (V(a_qp, a_qn) + v_offset_q);
        I(amplifier_q) <+ ddt(tau_pole * V(amplifier_q));

        // OUTPUTS
        // The network is driven from the return nodes; loop_i adds in series with the I amplifier's
        // output, so an AC source there opens its loop.
        V(ret_ip) <+ V(wake) * vcm + 0.5 * (V(amplifier_i) + V(loop_i));
        V(ret_in) <+ V(wake) * vcm - 0.5 * (V(amplifier_i) + V(loop_i));
        V(ret_qp) <+ V(wake) * vcm + 0.5 * V(amplifier_q);
        V(ret_qn) <+ V(wake) * vcm - 0.5 * V(amplifier_q);

        // The TIA's products 2 and 5 MHz off its tones are nearly equal, which a bend inside the loop,
        // divided by 1 + LG there, cannot give. So the outputs bend after the loop. The root keeps the
        // bend monotonic and saturating where a polynomial would fold back at large swings.
        y_i = V(amplifier_i) + V(loop_i);
        y_q = V(amplifier_q);
        // pow() of a negative base is not a number, so the powers of y are written out.
        y_i = y_i * pow(1 + bend2 * y_i * y_i + bend4 * y_i * y_i * y_i * y_i, -0.25);
        y_q = y_q * pow(1 + bend2 * y_q * y_q + bend4 * y_q * y_q * y_q * y_q, -0.25);
        V(outi_p) <+ V(wake) * vcm + 0.5 * y_i;
        V(outi_n) <+ V(wake) * vcm - 0.5 * y_i;
        V(outq_p) <+ V(wake) * vcm + 0.5 * y_q;
        V(outq_n) <+ V(wake) * vcm - 0.5 * y_q;
    end
endmodule
