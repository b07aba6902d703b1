// ==============================================================================
// liptrak.va   small-signal and DC model of the liptrak regulator
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module liptrak(VIN, VSS, VREF, VOUT, FB,
               TRIMN4, TRIMN3, TRIMN2, TRIMN1, TRIMN0,
               TRIMP4, TRIMP3, TRIMP2, TRIMP1, TRIMP0);

    inout VIN, VSS, VREF, VOUT, FB;
    inout TRIMN4, TRIMN3, TRIMN2, TRIMN1, TRIMN0;
    inout TRIMP4, TRIMP3, TRIMP2, TRIMP1, TRIMP0;
    electrical VIN, VSS, VREF, VOUT, FB;
    electrical TRIMN4, TRIMN3, TRIMN2, TRIMN1, TRIMN0;
    electrical TRIMP4, TRIMP3, TRIMP2, TRIMP1, TRIMP0;
    electrical X2, Z, GATE, DRAIN, ESR, BN;

    // ---------------------------------------------------------------------------
    // Input pairs and current switch
    // ---------------------------------------------------------------------------
    parameter real gmn    = 4e-5    from (0:inf);    // n pair with the whole tail
    parameter real gmp    = 4e-5    from (0:inf);    // p pair with the whole tail
    parameter real vsw    = 1.3;                     // common mode of equal shares
    parameter real vwidth = 0.04    from (0:inf);    // handover width
    parameter real nslope = 1.4     from (1:inf);    // weak-inversion slope factor

    // ---------------------------------------------------------------------------
    // Offsets at the centre code, and the trim DACs
    // ---------------------------------------------------------------------------
    parameter real vosn   = 0;
    parameter real vosp   = 0;
    parameter real lsb    = 0.39e-3 from (0:inf);
    parameter real wn0 = 1,  wn1 = 2,  wn2 = 4,  wn3 = 8,  wn4 = 16;
    parameter real wp0 = 1,  wp1 = 2,  wp2 = 4,  wp3 = 8,  wp4 = 16;
    parameter real vlogic = 0.05    from (0:inf);    // code input transition

    // ---------------------------------------------------------------------------
    // Summing node X2, second stage and compensation
    // ---------------------------------------------------------------------------
    parameter real vin0   = 3.3;                     // supply of the fitted point
    parameter real g1v    = 1e-9    from [0:inf);    // X2 to VIN
    parameter real g1s    = 1e-9    from [0:inf);    // X2 to VSS
    parameter real c1v    = 1e-13   from [0:inf);
    parameter real c1s    = 1e-13   from [0:inf);
    parameter real rz     = 6e5     from (0:inf);
    parameter real cc     = 1.6e-10 from (0:inf);
    parameter real vsg2   = 1.0;                     // VIN - X2 at the fitted point
    parameter real i2     = 1e-5    from (0:inf);    // second-stage current
    parameter real gm2    = 1e-4    from (0:inf);
    parameter real g2v    = 1e-7    from [0:inf);    // GATE to VIN
    parameter real g2s    = 1e-7    from [0:inf);    // GATE to VSS
    parameter real cgv    = 1e-12   from [0:inf);
    parameter real cgg    = 1e-12   from [0:inf);
    parameter real vsgp0  = 1.2;                     // VIN - GATE at the fitted point

    // ---------------------------------------------------------------------------
    // Supply paths besides the VIN-referred conductances
    // ---------------------------------------------------------------------------
    parameter real gvx    = 0;                       // VIN into X2
    parameter real gmx    = 0;                       // NMOS bias line into X2
    parameter real gmk    = 0;                       // NMOS bias line on the sink
    parameter real gbn    = 1e-6    from (0:inf);    // bias-line node scale
    parameter real kbn    = 0;
    parameter real cbv    = 1e-13   from [0:inf);
    parameter real cbn    = 1e-12   from [0:inf);

    // ---------------------------------------------------------------------------
    // Pass device, strap and output capacitor
    // ---------------------------------------------------------------------------
    parameter real ispec  = 1e-3    from (0:inf);    // EKV specific current
    parameter real vtp    = 0.9;
    parameter real np     = 1.4     from (1:inf);
    parameter real nd     = 1.4     from (0:inf);    // drain's share in pinch-off
    parameter real kclm   = 0.4     from [0:inf);    // drain pull in saturation
    parameter real vclm   = 0.7     from (0:inf);
    parameter real cgs    = 2e-11   from [0:inf);
    parameter real cgd    = 5e-12   from [0:inf);
    parameter real rstrap = 0.14    from (0:inf);
    parameter real cout   = 1e-6    from (0:inf);
    parameter real esr    = 0.02    from (0:inf);

    real share, gm_n, gm_p, gm1, code_n, code_p, vos_n, vos_p, vos;
    real drive, i1max, ms2, vsg, vsd, forward, reverse, vsdp, ipass;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / width));
    endfunction

    analog begin

        // tail share and gm
        share = 0.5 * (1 + tanh((V(FB, VSS) - vsw) / (2 * vwidth)));
        gm_n  = gmn * share;
        gm_p  = gmp * (1 - share);
        gm1   = gm_n + gm_p;

        // trim codes
        code_n = wn4 * level(V(TRIMN4, VSS), V(VIN, VSS), vlogic)
               + wn3 * level(V(TRIMN3, VSS), V(VIN, VSS), vlogic)
               + wn2 * level(V(TRIMN2, VSS), V(VIN, VSS), vlogic)
               + wn1 * level(V(TRIMN1, VSS), V(VIN, VSS), vlogic)
               + wn0 * level(V(TRIMN0, VSS), V(VIN, VSS), vlogic);
        code_p = wp4 * level(V(TRIMP4, VSS), V(VIN, VSS), vlogic)
               + wp3 * level(V(TRIMP3, VSS), V(VIN, VSS), vlogic)
               + wp2 * level(V(TRIMP2, VSS), V(VIN, VSS), vlogic)
               + wp1 * level(V(TRIMP1, VSS), V(VIN, VSS), vlogic)
               + wp0 * level(V(TRIMP0, VSS), V(VIN, VSS), vlogic);

        // offset, gm-weighted over the pairs
        vos_n = vosn + lsb * (16 - code_n);
        vos_p = vosp + lsb * (16 - code_p);
        vos   = (gm_n * vos_n + gm_p * vos_p) / gm1;

        // first stage into X2, limited by its tail
        drive = V(VREF, VSS) + vos - V(FB, VSS);
        i1max = 2 * nslope * $vt * gm1;
        I(VSS, X2) <+ i1max * tanh(gm1 * drive / i1max);

        // NMOS bias lines, held by the bias block and pulled by VIN
        I(BN, VSS) <+ gbn * (V(BN, VSS) + kbn * (V(VIN, VSS) - vin0));
        I(BN, VSS) <+ cbn * ddt(V(BN, VSS));
        I(VIN, BN) <+ cbv * ddt(V(VIN, BN));
        I(VSS, X2) <+ gvx * (V(VIN, VSS) - vin0) + gmx * V(BN, VSS);

        // summing node
        I(X2, VIN) <+ g1v * (V(X2, VIN) + vsg2);
        I(X2, VSS) <+ g1s * (V(X2, VSS) - (vin0 - vsg2));
        I(X2, VIN) <+ c1v * ddt(V(X2, VIN));
        I(X2, VSS) <+ c1s * ddt(V(X2, VSS));

        // Rz and Cc
        I(X2, Z)   <+ V(X2, Z) / rz;
        I(Z, GATE) <+ cc * ddt(V(Z, GATE));

        // second stage, PMOS from VIN against its sink
        ms2 = i2 * limexp(gm2 * (V(VIN, X2) - vsg2) / i2);
        I(VIN, GATE) <+ ms2 + g2v * (V(VIN, GATE) - vsgp0);
        I(GATE, VSS) <+ i2 + g2s * (V(GATE, VSS) - (vin0 - vsgp0)) + gmk * V(BN, VSS);
        I(GATE, VIN) <+ cgv * ddt(V(GATE, VIN));
        I(GATE, VSS) <+ cgg * ddt(V(GATE, VSS));

        // pass device, EKV forward and reverse currents
        vsg   = V(VIN, GATE);
        vsd   = V(VIN, DRAIN);
        forward = ln(1 + limexp((vsg - vtp) / (2 * np * $vt)));
        reverse = ln(1 + limexp((vsg - vtp - nd * vsd) / (2 * np * $vt)));
        vsdp    = 0.05 * ln(1 + limexp(vsd / 0.05));
        ipass = ispec * (forward * forward - reverse * reverse) * pow(1 + vsdp / vclm, kclm);
        I(VIN, DRAIN)  <+ ipass;
        I(VIN, GATE)   <+ cgs * ddt(V(VIN, GATE));
        I(GATE, DRAIN) <+ cgd * ddt(V(GATE, DRAIN));

        // strap and output capacitor
        I(DRAIN, VOUT) <+ V(DRAIN, VOUT) / rstrap;
        I(VOUT, ESR)   <+ V(VOUT, ESR) / esr;
        I(ESR, VSS)    <+ cout * ddt(V(ESR, VSS));
    end

endmodule
