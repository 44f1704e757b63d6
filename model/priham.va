// Priham harmonic mixer model

`include "constants.vams"
`include "disciplines.vams"

module priham_model(rfp, rfn, ifp, ifn);
    inout rfp, rfn, ifp, ifn;
    electrical rfp, rfn, ifp, ifn;
    electrical outp, outn;

    // LO drive at the LO node against the RF bases' common mode,
    // x(t) = x0 + sum of xc_k cos(k w t) + xs_k sin(k w t)
    parameter real f_lo = 1.22e9 from (0:inf);
    parameter real x0 = 0.0;
    parameter real xc1 = 0.0;
    parameter real xs1 = 0.0;
    parameter real xc2 = 0.0;
    parameter real xs2 = 0.0;
    parameter real xc3 = 0.0;
    parameter real xs3 = 0.0;
    parameter real xc4 = 0.0;
    parameter real xs4 = 0.0;
    parameter real xc5 = 0.0;
    parameter real xs5 = 0.0;
    parameter real xc6 = 0.0;
    parameter real xs6 = 0.0;
    parameter real xc7 = 0.0;
    parameter real xs7 = 0.0;
    parameter real xc8 = 0.0;
    parameter real xs8 = 0.0;
    parameter real xc9 = 0.0;
    parameter real xs9 = 0.0;

    // LO at the RF pins with the RF off, RFP less RFN,
    // u(t) = u0 + sum of uc_k cos(k w t) + us_k sin(k w t); pair A's drive
    // is x - u / 2 (LO node less RFP) and pair B's x + u / 2
    parameter real u0 = 0.0;
    parameter real uc1 = 0.0, us1 = 0.0, uc2 = 0.0, us2 = 0.0, uc3 = 0.0, us3 = 0.0;
    parameter real uc4 = 0.0, us4 = 0.0, uc5 = 0.0, us5 = 0.0, uc6 = 0.0, us6 = 0.0;
    parameter real uc7 = 0.0, us7 = 0.0, uc8 = 0.0, us8 = 0.0, uc9 = 0.0, us9 = 0.0;

    // pairs: tail currents, input offsets, slope factors
    parameter real it_a = 3e-3 from (0:inf);
    parameter real it_b = 3e-3 from (0:inf);
    parameter real d_a = 0.0;
    parameter real d_b = 0.0;
    parameter real n_a = 1.0 from (0:inf);
    parameter real n_b = 1.0 from (0:inf);

    // loads, their resting current, the IF pole
    parameter real r_p = 400.0 from (0:inf);
    parameter real r_n = 400.0 from (0:inf);
    parameter real i_load = 1e-3;
    parameter real f_if = 20e6 from (0:inf);

    // RF centre taps to the common-mode reference
    parameter real r_tap = 2.08e3 from (0:inf);

    // RF input capacitance between the pins
    parameter real c_in = 0.0 from [0:inf);

    // each pair's current over the LO period against its mean,
    // m_a(t) = 1 + sum of mac_k cos(k w t) + mas_k sin(k w t), and m_b(t) alike
    parameter real mac1 = 0.0, mas1 = 0.0, mbc1 = 0.0, mbs1 = 0.0;
    parameter real mac2 = 0.0, mas2 = 0.0, mbc2 = 0.0, mbs2 = 0.0;
    parameter real mac3 = 0.0, mas3 = 0.0, mbc3 = 0.0, mbs3 = 0.0;
    parameter real mac4 = 0.0, mas4 = 0.0, mbc4 = 0.0, mbs4 = 0.0;
    parameter real mac5 = 0.0, mas5 = 0.0, mbc5 = 0.0, mbs5 = 0.0;
    parameter real mac6 = 0.0, mas6 = 0.0, mbc6 = 0.0, mbs6 = 0.0;
    parameter real mac7 = 0.0, mas7 = 0.0, mbc7 = 0.0, mbs7 = 0.0;
    parameter real mac8 = 0.0, mas8 = 0.0, mbc8 = 0.0, mbs8 = 0.0;
    parameter real mac9 = 0.0, mas9 = 0.0, mbc9 = 0.0, mbs9 = 0.0;

    // IM2 that the quasi-static pairs leave out (the pairs' and tails' charge):
    // a differential current at the outputs from the square of the RF at the
    // pins, on the nominal circuit and per unit of the pairs' offset
    // difference and of the tails' relative current difference,
    // i_ch = (g_0 + g_d * (d_a - d_b) + g_t * (it_a - it_b) / ((it_a + it_b) / 2)) * v_pins^2
    parameter real g_0 = 0.0;
    parameter real g_d = 0.0;
    parameter real g_t = 0.0;

    // IF buffer
    parameter real a_buf = 0.9;
    parameter real v_if = 1.0;

    real w, t, x, u, m_a, m_b, v_rf, v_a, v_b, t_a, t_b, i_p, i_n, i_q, i_ch, r_mean;

    analog begin
        w = 2 * `M_PI * f_lo;
        t = $abstime;

        // drive
        x = x0
            + xc1 * cos(w * t) + xs1 * sin(w * t)
            + xc2 * cos(2 * w * t) + xs2 * sin(2 * w * t)
            + xc3 * cos(3 * w * t) + xs3 * sin(3 * w * t)
            + xc4 * cos(4 * w * t) + xs4 * sin(4 * w * t)
            + xc5 * cos(5 * w * t) + xs5 * sin(5 * w * t)
            + xc6 * cos(6 * w * t) + xs6 * sin(6 * w * t)
            + xc7 * cos(7 * w * t) + xs7 * sin(7 * w * t)
            + xc8 * cos(8 * w * t) + xs8 * sin(8 * w * t)
            + xc9 * cos(9 * w * t) + xs9 * sin(9 * w * t);

        // LO at the RF pins
        u = u0
            + uc1 * cos(w * t) + us1 * sin(w * t)
            + uc2 * cos(2 * w * t) + us2 * sin(2 * w * t)
            + uc3 * cos(3 * w * t) + us3 * sin(3 * w * t)
            + uc4 * cos(4 * w * t) + us4 * sin(4 * w * t)
            + uc5 * cos(5 * w * t) + us5 * sin(5 * w * t)
            + uc6 * cos(6 * w * t) + us6 * sin(6 * w * t)
            + uc7 * cos(7 * w * t) + us7 * sin(7 * w * t)
            + uc8 * cos(8 * w * t) + us8 * sin(8 * w * t)
            + uc9 * cos(9 * w * t) + us9 * sin(9 * w * t);

        // pairs' currents
        m_a = 1
            + mac1 * cos(w * t) + mas1 * sin(w * t)
            + mac2 * cos(2 * w * t) + mas2 * sin(2 * w * t)
            + mac3 * cos(3 * w * t) + mas3 * sin(3 * w * t)
            + mac4 * cos(4 * w * t) + mas4 * sin(4 * w * t)
            + mac5 * cos(5 * w * t) + mas5 * sin(5 * w * t)
            + mac6 * cos(6 * w * t) + mas6 * sin(6 * w * t)
            + mac7 * cos(7 * w * t) + mas7 * sin(7 * w * t)
            + mac8 * cos(8 * w * t) + mas8 * sin(8 * w * t)
            + mac9 * cos(9 * w * t) + mas9 * sin(9 * w * t);
        m_b = 1
            + mbc1 * cos(w * t) + mbs1 * sin(w * t)
            + mbc2 * cos(2 * w * t) + mbs2 * sin(2 * w * t)
            + mbc3 * cos(3 * w * t) + mbs3 * sin(3 * w * t)
            + mbc4 * cos(4 * w * t) + mbs4 * sin(4 * w * t)
            + mbc5 * cos(5 * w * t) + mbs5 * sin(5 * w * t)
            + mbc6 * cos(6 * w * t) + mbs6 * sin(6 * w * t)
            + mbc7 * cos(7 * w * t) + mbs7 * sin(7 * w * t)
            + mbc8 * cos(8 * w * t) + mbs8 * sin(8 * w * t)
            + mbc9 * cos(9 * w * t) + mbs9 * sin(9 * w * t);

        // pair A takes RFP, pair B takes RFN, each with its own share of u
        v_rf = V(rfp, rfn) + u;
        v_a = x - v_rf / 2 - d_a;
        v_b = x + v_rf / 2 - d_b;
        t_a = tanh(v_a / (2 * n_a * $vt));
        t_b = tanh(v_b / (2 * n_b * $vt));

        // centre taps
        I(rfp) <+ V(rfp) / r_tap;
        I(rfn) <+ V(rfn) / r_tap;

        // RF input capacitance
        I(rfp, rfn) <+ c_in * ddt(V(rfp, rfn));

        // collector currents: QA_lo and QB_rf into OUTP, QA_rf and QB_lo into OUTN
        i_p = it_a * m_a / 2 * (1 + t_a) + it_b * m_b / 2 * (1 - t_b);
        i_n = it_a * m_a / 2 * (1 - t_a) + it_b * m_b / 2 * (1 + t_b);
        i_q = (it_a + it_b) / 2;

        // IM2 left out by the quasi-static pairs, the LO at the pins left out
        i_ch = (g_0 + g_d * (d_a - d_b) + g_t * (it_a - it_b) / i_q) * V(rfp, rfn) * V(rfp, rfn);

        // loads below the supply, each with its share of the IF pole
        I(outp) <+ V(outp) / r_p + ddt(V(outp)) / (2 * `M_PI * f_if * r_p) + (i_p - i_q + i_load) + i_ch / 2;
        I(outn) <+ V(outn) / r_n + ddt(V(outn)) / (2 * `M_PI * f_if * r_n) + (i_n - i_q + i_load) - i_ch / 2;

        // followers, referred to a matched resting output
        r_mean = (r_p + r_n) / 2;
        V(ifp) <+ v_if + a_buf * (V(outp) + r_mean * i_load);
        V(ifn) <+ v_if + a_buf * (V(outn) + r_mean * i_load);
    end
endmodule
