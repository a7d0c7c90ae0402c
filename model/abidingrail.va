// AbidingRail behavioural model: the regulation loop and the well feed-forward as equations
`include "constants.vams"
`include "disciplines.vams"

module abidingrail_va(vin, vout, vss, vref, range);
    inout vin, vout, vss, vref, range;
    electrical vin, vout, vss, vref, range;

    // inner nodes: feedback tap, amplifier output, Miller tap, pass gate, well, servo state,
    // range state and the load current seen by the tracker, each less its operating point
    electrical fb, ea, cm, gate, well, vq, act, itrk;

    // range switch: time constants of the active legs' current as RANGE falls and rises
    parameter real range_fall = 0.2e-6 from (0:inf);
    parameter real range_rise = 1e-6 from (0:inf);

    // divider
    parameter real r_top = 500e3 from (0:inf);
    parameter real r_bottom = 400e3 from (0:inf);
    parameter real c_ff = 0.2e-12 from [0:inf);
    parameter real c_fb = 0.1e-12 from [0:inf);

    // error amplifier, active (_a) and sleep (_s)
    parameter real gm_ea_a = 100e-6 from (0:inf);
    parameter real go_ea_a = 100e-9 from (0:inf);
    parameter real gvin_ea_a = 0;
    parameter real isrc_ea_a = 10e-6 from (0:inf);
    parameter real isnk_ea_a = 10e-6 from (0:inf);
    parameter real vos_ea_a = 0;
    parameter real ea0_a = 0.5;
    parameter real gm_ea_s = 10e-6 from (0:inf);
    parameter real go_ea_s = 10e-9 from (0:inf);
    parameter real gvin_ea_s = 0;
    parameter real isrc_ea_s = 1e-6 from (0:inf);
    parameter real isnk_ea_s = 1e-6 from (0:inf);
    parameter real vos_ea_s = 0;
    parameter real ea0_s = 0.5;
    parameter real c_ea = 0.1e-12 from [0:inf);
    parameter real c_m = 2.7e-12 from (0:inf);
    parameter real r_m = 5e3 from (0:inf);

    // gate buffer
    parameter real gm_buf_a = 100e-6 from (0:inf);
    parameter real go_buf_a = 100e-6 from (0:inf);
    parameter real gvin_buf_a = 0;
    parameter real ipull_buf_a = 20e-6 from (0:inf);
    parameter real gate0_a = 0.7;
    parameter real gm_buf_s = 10e-6 from (0:inf);
    parameter real go_buf_s = 10e-6 from (0:inf);
    parameter real gvin_buf_s = 0;
    parameter real ipull_buf_s = 1e-6 from (0:inf);
    parameter real gate0_s = 0.7;
    parameter real c_ea_buf = 0.1e-12 from [0:inf);
    parameter real c_gate = 0.1e-12 from [0:inf);

    // operating point that the amplifiers' anchors and the inner nodes refer to
    parameter real vin0 = 1.2;
    parameter real fb0 = 0.4;

    // pass device: EKV-like current with its body and drain terms
    parameter real pass_is = 1e-3 from (0:inf);
    parameter real pass_vt = 0.4;
    parameter real pass_n = 1.3 from (0:inf);
    parameter real pass_eta = 0.2 from [0:inf);
    parameter real pass_vsat = 0.05 from (0:inf);
    parameter real pass_lambda = 1 from [0:inf);
    parameter real c_gs = 1e-12 from [0:inf);
    parameter real c_gd = 0.5e-12 from [0:inf);
    parameter real c_gb = 0.1e-12 from [0:inf);
    parameter real c_sb = 1e-12 from [0:inf);
    parameter real c_db = 1e-12 from [0:inf);

    // the other loads on VOUT (bleeder, tracker reference)
    parameter real iaux0 = 1e-6;
    parameter real gaux = 0 from [0:inf);
    parameter real vout0 = 0.9;

    // feed-forward: K = k0 + k1 u + k2 u^2 with u = ln(I / 1 mA), fitted over each range's load span
    parameter real k0_a = 6.5;
    parameter real k1_a = 0;
    parameter real k2_a = 0;
    parameter real imin_a = 0.5e-3 from (0:inf);
    parameter real imax_a = 10e-3 from (0:inf);
    parameter real k0_s = 6.5;
    parameter real k1_s = 0;
    parameter real k2_s = 0;
    parameter real imin_s = 10e-6 from (0:inf);
    parameter real imax_s = 1e-3 from (0:inf);
    parameter real fk_a = 2e6 from (0:inf);
    parameter real fk_s = 0.5e6 from (0:inf);
    parameter real tau_trk = 1e-6 from (0:inf);

    // well servo: integrator on the well's distance from its dc level
    parameter real well_drop = 0.2;
    parameter real fc_a = 150 from (0:inf);
    parameter real fc_s = 150 from (0:inf);

    // quiescent current of the blocks, from VIN
    parameter real iq_a = 80e-6 from [0:inf);
    parameter real iq_s = 8e-6 from [0:inf);

    // rail clamps of EAOUT and the gate, 1 mS a few v_rail beyond a rail
    parameter real g_rail = 1e-3 from (0:inf);
    parameter real v_rail = 0.02 from (0:inf);

    analog function real rail;
        input v, width;
        real v, width;
        rail = width * ln(1 + exp(min(v, 1) / width)) + max(v - 1, 0);
    endfunction

    real a, vsg, vsd, vfwd, x, soft, ekv, drain, id;
    real ea_drive, ea_out, limit, gate_drive;
    real gm_ea, go_ea, gvin_ea, isrc, isnk, vos, ea0;
    real gm_buf, go_buf, gvin_buf, ipull, gate0;
    real iload, kgain, k_a, k_s, u_a, u_s, fk, wi, target, iq;
    real pin, fbv, eaout, cmv, gatev, wellv, vqv, itrkv, range_tau;

    analog begin
        // Inner nodes hold each voltage less its value at the operating point of the range
        // that the pin selects, so that Newton's first guess (every node at zero) is that
        // operating point. Charges are written on the whole voltages, which stay continuous
        // when the pin moves the reference.
        pin = 1 / (1 + limexp(-(V(range, vss) - 0.5 * V(vin, vss)) / 0.02));
        a = pin + V(act, vss);
        fbv = fb0 + V(fb, vss);
        eaout = ea0_s + pin * (ea0_a - ea0_s) + V(ea, vss);
        cmv = vout0 + V(cm, vss);
        gatev = gate0_s + pin * (gate0_a - gate0_s) + V(gate, vss);
        wellv = vin0 - well_drop + V(well, vss);
        vqv = vin0 - well_drop + V(vq, vss);
        itrkv = imax_s + pin * (imax_a - imax_s) + V(itrk, vss);

        // range: RANGE high selects the active set, and the active legs follow in their own time
        if (pin > a)
            range_tau = range_rise;
        else
            range_tau = range_fall;
        I(act, vss) <+ a - pin + range_tau * ddt(a);
        a = min(max(a, 0), 1);

        gm_ea = gm_ea_s + a * (gm_ea_a - gm_ea_s);
        go_ea = go_ea_s + a * (go_ea_a - go_ea_s);
        gvin_ea = gvin_ea_s + a * (gvin_ea_a - gvin_ea_s);
        isrc = isrc_ea_s + a * (isrc_ea_a - isrc_ea_s);
        isnk = isnk_ea_s + a * (isnk_ea_a - isnk_ea_s);
        vos = vos_ea_s + a * (vos_ea_a - vos_ea_s);
        ea0 = ea0_s + a * (ea0_a - ea0_s);
        gm_buf = gm_buf_s + a * (gm_buf_a - gm_buf_s);
        go_buf = go_buf_s + a * (go_buf_a - go_buf_s);
        gvin_buf = gvin_buf_s + a * (gvin_buf_a - gvin_buf_s);
        ipull = ipull_buf_s + a * (ipull_buf_a - ipull_buf_s);
        gate0 = gate0_s + a * (gate0_a - gate0_s);
        iq = iq_s + a * (iq_a - iq_s);

        // divider
        I(vout, fb) <+ (V(vout, vss) - fbv) / r_top + c_ff * ddt(V(vout, fb));
        I(fb, vss) <+ fbv / r_bottom + c_fb * ddt(V(fb, vss));

        // error amplifier: gm into its output resistance, clipped at the tail's currents;
        // FB on (+), so a rise of VOUT lifts EAOUT and the gate
        ea_drive = gm_ea * (fbv - V(vref, vss) - vos);
        if (ea_drive > 0)
            ea_out = isrc * tanh(ea_drive / isrc);
        else
            ea_out = isnk * tanh(ea_drive / isnk);
        I(vss, ea) <+ ea_out + gvin_ea * (V(vin, vss) - vin0);
        I(ea, vss) <+ go_ea * (eaout - ea0) + c_ea * ddt(eaout);

        // EAOUT and the gate stay between the rails, as their transistors' outputs do
        I(ea, vss) <+ g_rail * (rail(eaout - V(vin, vss), v_rail) - rail(-eaout, v_rail));
        I(gate, vss) <+ g_rail * (rail(gatev - V(vin, vss), v_rail) - rail(-gatev, v_rail));

        // Miller capacitor C_M and its nulling resistor R_M from VOUT
        I(ea, cm) <+ c_m * ddt(eaout - cmv);
        I(cm, vout) <+ (cmv - V(vout, vss)) / r_m;

        // gate buffer: a follower from EAOUT that can source no more than its pull-up
        gate_drive = gm_buf * (eaout - ea0) + gvin_buf * (V(vin, vss) - vin0) - go_buf * (gatev - gate0);
        limit = ipull * tanh(gate_drive / ipull);
        if (gate_drive > 0)
            I(vss, gate) <+ limit;
        else
            I(vss, gate) <+ gate_drive;
        I(ea, vss) <+ c_ea_buf * ddt(eaout);
        I(gate, vss) <+ c_gate * ddt(gatev);

        // pass device: Id = Is ln^2(1 + exp(x)) tanh(VSD / Vsat) (1 + lambda VSD),
        // x = (VSG - Vt + eta (VIN - WELL)) / (2 n Ut); forward body bias lowers Vt
        vsg = V(vin, vss) - gatev;
        vsd = V(vin, vout);
        vfwd = V(vin, vss) - wellv;
        x = (vsg - pass_vt + pass_eta * vfwd) / (2 * pass_n * $vt);
        soft = max(x, 0) + ln(1 + exp(-abs(x)));
        ekv = soft * soft;
        drain = tanh(vsd / pass_vsat) * (1 + pass_lambda * vsd);
        id = pass_is * ekv * drain;
        I(vin, vout) <+ id;
        I(gate, vin) <+ c_gs * ddt(gatev - V(vin, vss));
        I(gate, vout) <+ c_gd * ddt(gatev - V(vout, vss));
        I(gate, well) <+ c_gb * ddt(gatev - wellv);
        I(vin, well) <+ c_sb * ddt(V(vin, vss) - wellv);
        I(vout, well) <+ c_db * ddt(V(vout, vss) - wellv);

        // the other loads on VOUT, and the blocks' own supply current
        I(vout, vss) <+ iaux0 + gaux * (V(vout, vss) - vout0);
        I(vin, vss) <+ iq;

        // load tracker: the replica current reaches r_ff after tau_trk; itrk carries it in amperes
        I(itrk, vss) <+ 1e3 * (itrkv - id);
        I(itrk, vss) <+ 1e3 * tau_trk * ddt(itrkv);
        iload = max(itrkv, 1e-9);

        // feed-forward gain K(I), each range held within twice its own load span; the fitted
        // loads are the span's ends, where a limit would put a corner under Newton's method
        u_a = ln(min(max(iload, 0.5 * imin_a), 2 * imax_a) / 1e-3);
        u_s = ln(min(max(iload, 0.5 * imin_s), 2 * imax_s) / 1e-3);
        k_a = k0_a + k1_a * u_a + k2_a * u_a * u_a;
        k_s = k0_s + k1_s * u_s + k2_s * u_s * u_s;
        kgain = k_s + a * (k_a - k_s);
        fk = fk_s + a * (fk_a - fk_s);

        // well = VQ + K (VP - VQ) through K's pole, with VP = VIN - well_drop, and never
        // beyond the rails; the servo integrates the well's distance from VP into VQ, which
        // puts the well's closed-loop corner at wi (K - 1)
        target = vqv + kgain * (V(vin, vss) - well_drop - vqv);
        target = target + rail(-target, v_rail) - rail(target - V(vin, vss), v_rail);
        I(well, vss) <+ wellv - target;
        I(well, vss) <+ ddt(V(well, vss)) / (2 * `M_PI * fk);
        wi = 2 * `M_PI * (fc_s + a * (fc_a - fc_s)) / max(kgain - 1, 0.1);
        I(vq, vss) <+ ddt(V(vq, vss));
        I(vq, vss) <+ -wi * (wellv - (V(vin, vss) - well_drop));

        // the servo's output, like the well, stays between the rails
        I(vq, vss) <+ 10 * wi * (rail(vqv - V(vin, vss), v_rail) - rail(-vqv, v_rail));
    end
endmodule
