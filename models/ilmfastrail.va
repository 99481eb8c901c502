// ilmfastrail behavioural model

`include "disciplines.vams"

module ilmfastrail(vin, vss, vout, vref, vset, aout, fb, cal, t0, t1, t2, t3, t4, t5, vos);
    inout vin, vss, vout, vref, vset, aout, fb, cal, t0, t1, t2, t3, t4, t5, vos;
    electrical vin, vss, vout, vref, vset, aout, fb, cal, t0, t1, t2, t3, t4, t5, vos;
    electrical x, cfz;

    // error amplifier
    parameter real gm_in = 64e-6 from (0:inf);          // input pair transconductance (S)
    parameter real i_up = 5e-6 from (0:inf);            // largest current into VSET (A)
    parameter real i_down = 5e-6 from (0:inf);          // largest current out of VSET (A)
    parameter real g_out_vss = 1e-9 from [0:inf);       // output conductance (S)
    parameter real gm_vin = 0;                          // output current per volt of VIN (S)
    parameter real vin_fit = 5.0;                       // VIN where the amplifier was measured (V)
    parameter real v_out_low = 0.3;                     // lowest output (V)
    parameter real drop_out_high = 0.6;                 // highest output below VIN (V)
    parameter real c_vset = 3.6e-12 from (0:inf);       // Cg and the output's own capacitance (F)
    parameter real c_aout = 30e-15 from (0:inf);        // AOUT alone, in cal (F)
    parameter real g_s3 = 1e-4 from (0:inf);            // S3 closed (S)
    parameter real g_pulldown = 1e-4 from (0:inf);      // Mpd on, in cal (S)

    // offset trim
    parameter real trim_unit = 0.26e-3 from (0:inf);    // Iu / gm_in; correction (2 code - 63) trim_unit (V)
    parameter real v_logic = 1.8 from (0:inf);          // logic high of CAL and the trim bits (V)

    // pass device MP
    parameter real beta_mp = 20e-3 from (0:inf);        // EKV specific-current factor (A/V2)
    parameter real vt_mp = 0.9;                         // threshold (V)
    parameter real n_mp = 1.3 from (0:inf);             // slope factor
    parameter real lambda_mp = 0.15 from [0:inf);       // output conductance over current (1/V)
    parameter real vsd_mp_fit = 1.7;                    // VIN - VOUT where the law was fitted (V)

    // follower MC
    parameter real beta_mc = 1e-3 from (0:inf);
    parameter real vt_mc = 0.9;
    parameter real n_mc = 1.3 from (0:inf);
    parameter real lambda_mc = 0.02 from [0:inf);
    parameter real v_f = 0.45;                          // MC's drain F (V)
    parameter real vsd_mc_fit = 2.85;

    // folding currents and node X
    parameter real i_mb = 50e-6 from (0:inf);           // sink MB at F (A)
    parameter real i_mpl = 20e-6 from (0:inf);          // source MPL into X (A)
    parameter real g_x = 1e-7 from (0:inf);             // X to VIN, MPL and MN outputs (S)
    parameter real c_x_vin = 0.1e-12 from [0:inf);      // X to VIN, MP's gate-source (F)
    parameter real c_x_vout = 0.02e-12 from [0:inf);    // X to VOUT, MP's gate-drain (F)
    parameter real c_f = 2.25e-12 from (0:inf);         // Cf (F)
    parameter real r_z = 4.5e3 from (0:inf);            // RZ (Ohm)
    parameter real c_z = 0.4e-12 from [0:inf);          // CZ (F)
    parameter real c_vout = 0.15e-12 from [0:inf);      // rail's own capacitance (F)

    // current limit and anti-windup
    parameter real sense_ratio = 230 from (0:inf);      // I_MP / I_MS
    parameter real i_threshold = 10e-6 from (0:inf);    // two bias units (A)
    parameter real v_foldback = 1.0;                    // VOUT below which half the threshold goes (V)
    parameter real inject_gain = 16 from [0:inf);       // excess into X
    parameter real windup_gain = 12 from [0:inf);       // excess out of VSET

    // divider
    parameter real r_top = 208e3 from (0:inf);
    parameter real r_bottom = 119e3 from (0:inf);
    parameter real c_top = 0.2e-12 from [0:inf);        // CT and the units' share across the top leg (F)
    parameter real c_fb = 0.3e-12 from [0:inf);         // FB to VSS, units and the amplifier's input (F)

    real ut, s_cal, b0, b1, b2, b3, b4, b5, code, v_inn, drive, i_ea;
    real x_mp, x_mc, i_mp, i_mc_law, i_mc, i_sense, threshold, excess;

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 40.0)
                softplus = z;
            else
                softplus = ln(1.0 + exp(z));
        end
    endfunction

    analog function real logistic;
        input z;
        real z;
        begin
            if (z > 40.0)
                logistic = 1.0;
            else if (z < -40.0)
                logistic = 0.0;
            else
                logistic = 1.0 / (1.0 + exp(-z));
        end
    endfunction

    analog begin
        ut = $vt;

        // mode and code
        s_cal = logistic((V(cal, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b0 = logistic((V(t0, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b1 = logistic((V(t1, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b2 = logistic((V(t2, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b3 = logistic((V(t3, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b4 = logistic((V(t4, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        b5 = logistic((V(t5, vss) - 0.5 * v_logic) / (0.02 * v_logic));
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4 + 32 * b5;

        // amplifier input: FB in run, VREF in cal
        v_inn = s_cal * V(vref, vss) + (1.0 - s_cal) * V(fb, vss);
        drive = V(vref, vss) + V(vos, vss) + (2 * code - 63) * trim_unit - v_inn;
        if (drive > 0)
            i_ea = i_up * tanh(gm_in * drive / i_up);
        else
            i_ea = i_down * tanh(gm_in * drive / i_down);

        // amplifier output
        I(vss, aout) <+ i_ea;
        I(vss, aout) <+ gm_vin * (V(vin, vss) - vin_fit);
        I(aout, vss) <+ g_out_vss * V(aout, vss);
        I(aout, vss) <+ 1e-3 * 0.02 * softplus((V(aout, vin) + drop_out_high) / 0.02);
        I(vss, aout) <+ 1e-3 * 0.02 * softplus((v_out_low - V(aout, vss)) / 0.02);
        I(aout, vss) <+ c_aout * ddt(V(aout, vss));

        // S3 and Mpd
        I(aout, vset) <+ (g_s3 * (1.0 - s_cal) + 1e-12) * V(aout, vset);
        I(vset, vss) <+ (g_pulldown * s_cal + 1e-12) * V(vset, vss);
        I(vset, vss) <+ c_vset * ddt(V(vset, vss));

        // pass device
        x_mp = (V(vin, x) - vt_mp) / (2 * n_mp * ut);
        i_mp = 2 * n_mp * beta_mp * ut * ut * pow(softplus(x_mp), 2)
               * (1 + lambda_mp * (V(vin, vout) - vsd_mp_fit));
        I(vin, vout) <+ i_mp;

        // follower, capped at MB's current
        x_mc = (V(vout, vset) - vt_mc) / (2 * n_mc * ut);
        i_mc_law = 2 * n_mc * beta_mc * ut * ut * pow(softplus(x_mc), 2)
                   * (1 + lambda_mc * (V(vout, vss) - v_f - vsd_mc_fit));
        i_mc = i_mb - 0.5e-6 * softplus((i_mb - i_mc_law) / 0.5e-6);
        I(vout, vss) <+ i_mc;

        // folding node X
        I(vin, x) <+ i_mpl + g_x * V(vin, x);
        I(x, vss) <+ i_mb - i_mc;
        I(x, vin) <+ c_x_vin * ddt(V(x, vin));
        I(x, vout) <+ c_x_vout * ddt(V(x, vout));
        I(vout, cfz) <+ c_f * ddt(V(vout, cfz));
        I(cfz, x) <+ V(cfz, x) / r_z + c_z * ddt(V(cfz, x));
        I(vout, vss) <+ c_vout * ddt(V(vout, vss));

        // current limit with foldback
        i_sense = i_mp / sense_ratio;
        threshold = i_threshold * (0.5 + 0.5 * logistic((V(vout, vss) - v_foldback) / 0.1));
        excess = 50e-9 * softplus((i_sense - threshold) / 50e-9);
        I(vin, x) <+ inject_gain * excess;
        I(vset, vss) <+ windup_gain * excess;

        // divider
        I(vout, fb) <+ V(vout, fb) / r_top + c_top * ddt(V(vout, fb));
        I(fb, vss) <+ V(fb, vss) / r_bottom + c_fb * ddt(V(fb, vss));
    end
endmodule
