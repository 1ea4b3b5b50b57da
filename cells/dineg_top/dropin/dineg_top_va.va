// dineg_top, Verilog-A view, drop-in: both models of the cell in one source, for one OpenVAF run:
//   openvaf dineg_top_va.va -o dineg_top_va.osdi
// then `pre_osdi <path>/dineg_top_va.osdi` in the deck's .control (or `osdi` in .spiceinit) and
// .include dineg_top_va.spice (the wrapper subckt dineg_top_va and the fitted parameters).
// Written by `make dropin` (tcl/dropin.tcl) from cells/negres_core/negres_core.va and cells/dineg_top/dineg_bias.va; do not edit.

// negres_core_va: behavioural view of negres_core (Ercan's self-cascode floating negative
// resistor as a threshold-cancelling quad, IHP SG13G2), for the agreement bench
// (tcl/bench_agree.tcl) and hand-over. Compiled by OpenVAF into the run folder at run time
// (tcl/va.tcl); the parameter card is written from va_params.tsv (step vaparams, fitted from the
// transistor op points of benches/op.spice and the core's DC sweeps of benches/ivsweep.spice and
// benches/edge.spice). tcl/va.tcl holds the same laws in Tcl for the fit.
//
// Pins as the cell: V1 V2 IBIAS VDD VSS.
//  - IBIAS: I0 is drawn OUT of the pin (the DAC sinks it), as in the cell, whose PMOS bias diode
//    M13 hangs from VDD. Here the diode is a resistor rbias from VDD to IBIAS and
//    I0 = V(VDD,IBIAS)/rbias (rbias puts V(IBIAS) at code 8 on the real diode's). With the
//    instance parameter code >= 0 the model sets I0 = code*ilsb*(T/300.15)^nexp itself and the
//    pin only passes what it is given.
//  - Instance parameter dtemp (C, default 0): every temperature law below reads the circuit's
//    temperature plus dtemp (the drop-in wrapper cells/dineg_top/dropin/dineg_top_va.spice).
//  - The quad. Composites C1,C2 (gate V1, source SB) carry I1 = I2, C3,C4 (gate V2, source SA)
//    I3 = I4; port currents into the cell i1 = I4 - I1 (I1 reaches V1 through the PMOS mirror
//    M9/M10), i2 = I2 - I3 = -i1. Each composite is an EKV device
//      f(x) = Is L^2 / (1 + theta 2 n UT L),  L = ln(1 + exp(x/(2 n UT))),  Is = 2 n^2 UT^2 k
//    (k, n: the composites' own square-law constant and slope factor from their op gm and ID;
//    theta: high-overdrive compression, fitted with the large-signal terms below).
//  - Two fitted current laws of I0 (temperature-interpolated, see below):
//      Ie: the effective current. The small-signal conductance at the origin is exactly
//          G12 = 2 gm_EKV(Ie), gm_EKV(I) = f'(f^-1(I)) = Is L (1 - exp(-L)) / (n UT), L = sqrt(I/Is)
//          (theta = 0: sqrt(2 k I) in strong inversion, I/(n UT) in weak); Ie is fitted to
//          the simulated R12 at every code, so it carries the weak/moderate inversion of the low
//          codes, the follower windows that close at the low codes hot, and the collapse of the
//          top codes hot (sink out of gate drive, tracking lost):
//          J  = g0 I0 (I0/iref)^-p / (1 + (iw/I0)^q) / (1 + (I0/icc)^mcc)
//          Ie = sqrt(ileak^2 + J^2) (1 - S) + ip S,  S = 1 / (1 + (ic/I0)^m)
//      Ic: the composites' real balance current (leakage at code 0, the sink's capacity icap):
//          Ic = smin(ilc exp(-I0/iq) + gc I0, icap), smin(a,b) = a b / (a^mc + b^mc)^(1/mc)
//          (ilc: what the composites carry at code 0, their followers off, gone as I0 turns them on)
//  - Large signal (fitted to the transistors' DC sweep of vd over +-1.2 V at codes 1-15, code 0
//    within +-250 mV, and along the edge V2 = VDD; tcl/va.tcl): the composites sit at
//    x0 = f^-1(Ic). Their gates swing by +-vd/2; their
//    sources SA, SB follow the other input with the tracking tau = 2 lambda - 1,
//    lambda = gm_EKV(Ie) / f'(x0) (1: followers hold the sources; 0.5: sources fixed, gates
//    only), and a falling source stops at the floor sfl: headroom h = S0 - sfl,
//    S0 = Vcm - vt - x0 (softly kept positive), source excursion h F(vd/(2h)), F a smooth
//    min(u, 1) with F(0) = 0, F'(0) = 1. A side whose follower window is closed at balance
//    (low codes hot: tau < 1) opens it as its sink takes more current, and a sink out of gate
//    drive (top codes hot: Ic held by icap, collapse degree z = 1 - Ic/Ic(no cap)) regains
//    control as its side takes less: that side's tracking goes from tau towards 1 as
//    exp(-(gam (1-z) r+ + gamd z r-)), r = 2 (f(x0 +- vd) - f(x0))/Ic, r+- its positive and
//    negative parts softened by ku (the exponent held at or above 0).
//    So  I1 = f(x0 + vd/2 + tauB h F(vd/(2h))),  I4 = f(x0 - vd/2 + tauA h F(-vd/(2h))),
//    the gates' vd and Vcm taken with the ports held softly within the rails (clip): driven past a
//    rail the quad is driven as at the rail; and each composite's current is held below what its
//    source's sink can take, imax = imx0 + imx1 I0 (fcap; the sink's gate drive grows with the
//    bias; fitted): bounded by construction, no exponential of a port voltage. Each
//    output takes its current through its headroom, sat(u) = 2 s - s |s|, s = u / (1 + u^4)^(1/4)
//    (the square law's triode 2 u - u^2, carried smoothly into saturation):
//      into V1: I4 sat(VDS4 / (an x4')) - I1m sat((VDD - V1) / sqrt(2 I1m/kp + (2 n UT)^2))
//    (C4's drain V1 over its source SA, x4' its EKV overdrive; M10's source-drain over its
//    overdrive, I1m the mirrored I1), V2 alike with C2 and M12: at a rail the port's current
//    falls to what the other device gives, as the transistors' does, and the negative
//    resistance compresses. Within the rails and 0.1 V past them (vmo) the outputs see the ports
//    as they are. The slope at the origin is -2 gm_EKV(Ie) whatever theta, sfl, gam, gamd and vt
//    are (the sink's cap is taken into lambda), but for the headroom factors' small departure
//    from 1 at the balance point.
//  - ac (small signal about the balance point; every term below is a ddt or a state that is
//    exact at DC, so none of it moves R12 or the I-V):
//    . the mirrored halves (I1 into V1, I3 = I4 into V2) go through the mirror pole gm9/cmir,
//      gm9 = pmir sqrt(Ic), and a fitted zero tmz (sign free: negative is the excess phase of
//      the mirrored path beyond its pole, the composite's internal node and M10);
//    . the sources' excursions follow the loop as Q(s) = (1 + tsz s)/(1 + tsrc s + tsrc tsr2 s^2)
//      (the follower loop: FA, GA, SA and the RC compensation, a complex pole pair; tsz sign
//      free), and the bootstrap capacitors MB1/MB2 carry the port onto the source nodes above
//      the loop's bandwidth: a feed-forward of the port excursion onto the source-tracking
//      node, the fraction kboot of the tracking that the bootstrap carries where the loop has
//      no gain left. Both act on the large-signal excursion, so that the source stops at its
//      floor at any frequency:
//        XB = kboot SB0 + (1 - kboot) Q(s) SB0,  SB0 = tauB h F(vd/(2h))
//      (at DC exactly the large-signal excursion; in small signal tau (kboot + (1 - kboot) Q),
//      which goes to tau kboot above the loop's bandwidth). The loop's times scale as
//      sqrt(Ic(code 8)/Ic) (ic8), as the mirror pole does;
//    . port capacitance cport from V1 and V2 to VSS (the gates of C1, C2 and the drains of M4,
//      M10); the part of it that is the gates of C1, C2 (cgq) sees V1 - SB, not V1, so it
//      carries the opposite source's excursion too; cboot from each port onto its own source
//      node (MB1/MB2 and the follower gates) carries V1 - SA into the port. Both carry the
//      differential part of the source excursions only (the sources follow their ports in
//      common mode): no common-mode path, as at DC.
//    Fitted per corner x temperature at code 8 (tcl/va.tcl): Q and kboot to the transistors'
//    source-node response SA/V1 (1e5..1e9 Hz), cboot and tmz to their Y12 (1e6..5e8 Hz); cgq
//    from the op point. Held against the transistors' |Z12| at 1, 10, 50, 100 MHz and its -3 dB
//    edge at every corner and temperature (tests/test_4_hand_va.tcl, va_ac_agreement), at
//    code 8; the other codes scale as above and are not held.
//  - Supply VDD->VSS: kb I0 for the bias branches (the PMOS sources M14, M15 at I0, M27 and the
//    level shifters M22, M23 at I0/2 each, the well bias M28 at I0/2: 4 I0 as drawn; kb fitted to
//    the core's supply, their channel-length modulation included), held below ibmax (hot at the
//    top codes M14, M15 leave saturation), + I1 + I3 through the mirror
//    diodes M9, M11; the mirror outputs M10, M12 are the port terms from VDD; the bias diode's I0
//    flows VDD->IBIAS through rbias. At balance kb I0 + 4 Ic (+ I0), held within 2 % of the
//    transistors' at every code (tcl/bench_agree.tcl).
//  - Common mode: no path at balance but the port capacitance; away from balance the outputs'
//    headroom factors carry the output conductance a moving common mode meets (positive, as the
//    transistors'), and the sources' headroom follows the common mode through the low-pass tcm
//    (held no more active than the transistors' from 1 kHz to 2 GHz, tcl/bench_cmy.tcl).
// Temperature: the laws are evaluated with the parameters of t_lo, t_mid and t_hi (C) and their
// results (Ie, Ic) and the device constants (k, n, vt, sfl, theta, caps) interpolated
// piecewise-linearly in $temperature, held constant outside [t_lo, t_hi].
`include "constants.vams"
`include "disciplines.vams"

module negres_core_va(V1, V2, IBIAS, VDD, VSS);
    inout V1, V2, IBIAS, VDD, VSS;
    electrical V1, V2, IBIAS, VDD, VSS;
    electrical NA, NB, PA, QA, PB, QB, CF;

    (*type="instance"*) parameter real code = -1 from [-1:15];
    // the device's temperature against the circuit's (C): the drop-in wrapper's dtemp
    (*type="instance"*) parameter real dtemp = 0 from [-200:200];
    parameter real ilsb = 0.6e-6 from (0:inf);
    parameter real nexp = 0 from [-4:4];
    // current scale of the laws (A), fixed: not the LSB
    parameter real iref = 1e-6 from (0:inf);
    // scale of the internal mirror nodes (V per A): keeps their voltage well above vntol
    parameter real rmir = 1e4 from (0:inf);
    // softness of the headroom (V)
    parameter real hsoft = 5e-3 from (0:inf);
    // softness of the window opening, and of the hold of its exponent at 0
    parameter real ku = 4 from (0:inf);
    parameter real ke = 20 from (0:inf);
    // softness of the ports' hold within the rails (V), how far past a rail the outputs follow
    // (V); the headroom's common-mode low-pass (s)
    parameter real vclip = 0.02 from (0:inf);
    parameter real vmo = 0.1 from [0:inf);
    parameter real tcm = 1e-6 from (0:inf);
    parameter real t_lo = -40, t_mid = 27, t_hi = 125;

    parameter real rbias_lo = 80e3 from (0:inf), rbias_mid = 80e3 from (0:inf), rbias_hi = 80e3 from (0:inf);
    parameter real ileak_lo = 0 from [0:inf), ileak_mid = 0 from [0:inf), ileak_hi = 0 from [0:inf);
    parameter real g0_lo = 1 from (0:inf), g0_mid = 1 from (0:inf), g0_hi = 1 from (0:inf);
    parameter real p_lo = 0, p_mid = 0, p_hi = 0;
    parameter real iw_lo = 1e-9 from [0:inf), iw_mid = 1e-9 from [0:inf), iw_hi = 1e-9 from [0:inf);
    parameter real q_lo = 1 from (0:inf), q_mid = 1 from (0:inf), q_hi = 1 from (0:inf);
    parameter real icc_lo = 1 from (0:inf), icc_mid = 1 from (0:inf), icc_hi = 1 from (0:inf);
    parameter real mcc_lo = 1 from (0:inf), mcc_mid = 1 from (0:inf), mcc_hi = 1 from (0:inf);
    parameter real ic_lo = 1 from (0:inf), ic_mid = 1 from (0:inf), ic_hi = 1 from (0:inf);
    parameter real m_lo = 1 from (0:inf), m_mid = 1 from (0:inf), m_hi = 1 from (0:inf);
    parameter real ip_lo = 0 from [0:inf), ip_mid = 0 from [0:inf), ip_hi = 0 from [0:inf);
    parameter real ilc_lo = 0 from [0:inf), ilc_mid = 0 from [0:inf), ilc_hi = 0 from [0:inf);
    parameter real gc_lo = 1 from (0:inf), gc_mid = 1 from (0:inf), gc_hi = 1 from (0:inf);
    parameter real icap_lo = 1 from (0:inf), icap_mid = 1 from (0:inf), icap_hi = 1 from (0:inf);
    parameter real mc_lo = 4 from (0:inf), mc_mid = 4 from (0:inf), mc_hi = 4 from (0:inf);
    parameter real iq_lo = 1e-7 from (0:inf), iq_mid = 1e-7 from (0:inf), iq_hi = 1e-7 from (0:inf);
    parameter real k_lo = 300e-6 from (0:inf), k_mid = 300e-6 from (0:inf), k_hi = 300e-6 from (0:inf);
    parameter real n_lo = 1.2 from (0:inf), n_mid = 1.2 from (0:inf), n_hi = 1.2 from (0:inf);
    parameter real vt_lo = 0.3, vt_mid = 0.3, vt_hi = 0.3;
    parameter real sfl_lo = 0.02, sfl_mid = 0.02, sfl_hi = 0.02;
    parameter real theta_lo = 0 from [0:inf), theta_mid = 0 from [0:inf), theta_hi = 0 from [0:inf);
    parameter real gam_lo = 0 from [0:inf), gam_mid = 0 from [0:inf), gam_hi = 0 from [0:inf);
    parameter real gamd_lo = 0 from [0:inf), gamd_mid = 0 from [0:inf), gamd_hi = 0 from [0:inf);
    // sharpness of the source floor (F); the mirror outputs' square-law constant (A/V^2) and the
    // direct halves' saturation voltage in units of the composite's EKV overdrive
    parameter real kfl_lo = 8 from (0:inf), kfl_mid = 8 from (0:inf), kfl_hi = 8 from (0:inf);
    parameter real kp_lo = 400e-6 from (0:inf), kp_mid = 400e-6 from (0:inf), kp_hi = 400e-6 from (0:inf);
    parameter real an_lo = 0.5 from (0:inf), an_mid = 0.5 from (0:inf), an_hi = 0.5 from (0:inf);
    // the bias branches' supply in units of I0 (M14, M15, M27, M22, M23, M28: 4 I0 as drawn, and
    // their channel-length modulation), and the most they pass (A: hot at the top codes the
    // followers' sources M14, M15 leave saturation)
    parameter real kb_lo = 4 from [0:inf), kb_mid = 4 from [0:inf), kb_hi = 4 from [0:inf);
    parameter real ibmax_lo = 1 from (0:inf), ibmax_mid = 1 from (0:inf), ibmax_hi = 1 from (0:inf);
    // the sink's capacity per composite, imx0 + imx1 I0 (A, and A per A of I0)
    parameter real imx0_lo = 1e-4 from (0:inf), imx0_mid = 1e-4 from (0:inf), imx0_hi = 1e-4 from (0:inf);
    parameter real imx1_lo = 0 from [0:inf), imx1_mid = 0 from [0:inf), imx1_hi = 0 from [0:inf);
    parameter real cport_lo = 0 from [0:inf), cport_mid = 0 from [0:inf), cport_hi = 0 from [0:inf);
    parameter real cmir_lo = 0 from [0:inf), cmir_mid = 0 from [0:inf), cmir_hi = 0 from [0:inf);
    parameter real pmir_lo = 0.03 from (0:inf), pmir_mid = 0.03 from (0:inf), pmir_hi = 0.03 from (0:inf);
    // the follower loop's tracking Q(s) = (1 + tsz s)/(1 + tsrc s + tsrc tsr2 s^2) at code 8 (s)
    parameter real tsrc_lo = 1e-9 from (0:inf), tsrc_mid = 1e-9 from (0:inf), tsrc_hi = 1e-9 from (0:inf);
    parameter real tsr2_lo = 1e-9 from (0:inf), tsr2_mid = 1e-9 from (0:inf), tsr2_hi = 1e-9 from (0:inf);
    parameter real tsz_lo = 0, tsz_mid = 0, tsz_hi = 0;
    // the bootstrap: the fraction of the sources' tracking it carries above the loop's bandwidth,
    // and the capacitance from the port onto the source node (F)
    parameter real kboot_lo = 0 from [-1:1], kboot_mid = 0 from [-1:1], kboot_hi = 0 from [-1:1];
    parameter real cboot_lo = 0 from [0:inf), cboot_mid = 0 from [0:inf), cboot_hi = 0 from [0:inf);
    // the gates of C1, C2 (part of cport) that see the opposite source (F)
    parameter real cgq_lo = 0 from [0:inf), cgq_mid = 0 from [0:inf), cgq_hi = 0 from [0:inf);
    // the mirrored path's zero at code 8 (s)
    parameter real tmz_lo = 0, tmz_mid = 0, tmz_hi = 0;
    // the Ic the loop's and the mirror's times were taken at (code 8): they scale as sqrt(ic8/Ic)
    parameter real ic8_lo = 1e-6 from (0:inf), ic8_mid = 1e-6 from (0:inf), ic8_hi = 1e-6 from (0:inf);

    real tk, tc, ut, nut, rbias, k, n, vt, sfl, theta, gam, gamd, cport, cmir, pmir, is, aa, z;
    real i0, ie, ic, x0, gme, gmc, lam, tau, s0, h, vd, vcm, d1, d4, i1a, i4a, ibal, taum;
    real u0, ra, rb, taua, taub, tsrc, tsr2, tsz, kboot, cboot, cgq, tmz, ic8, sc, t1, t2, ua, ub, xa, xb, xd, hd;
    real kfl, kp, an, kb, ibmax, imx0, imx1, imax, icb, f0, vo1, vo2, vdd, v1c, v2c, ea, eb, x1, x4, i1f, i4f, gn2, gn4, im1, im2, gp1, gp2;

    analog function real interp3;
        input x, xa, xb, xc, ya, yb, yc;
        real x, xa, xb, xc, ya, yb, yc;
        begin
            if (x <= xa) interp3 = ya;
            else if (x <= xb) interp3 = ya + (yb - ya) * (x - xa) / (xb - xa);
            else if (x <= xc) interp3 = yb + (yc - yb) * (x - xb) / (xc - xb);
            else interp3 = yc;
        end
    endfunction

    // ln(1 + exp(u)) without overflow, one expression for every u (no branch on a signal)
    analog function real softplus;
        input u;
        real u;
        begin
            softplus = max(u, 0) + ln(1 + exp(-abs(u)));
        end
    endfunction

    // the effective-current law (Ie), one temperature's parameters
    analog function real lawie;
        input i, iref, ileak, g0, p, iw, q, icc, mcc, ic, m, ip;
        real i, iref, ileak, g0, p, iw, q, icc, mcc, ic, m, ip, ii, jj, ss;
        begin
            ii = max(i, 1e-18);
            // (iw/ii)^q and (ic/ii)^m with the exponent held below overflow, as tcl/va.tcl
            jj = g0 * ii * exp(min(-p * ln(ii / iref), 700)) / (1 + exp(min(q * ln(iw / ii), 700)))
                / (1 + exp(min(mcc * ln(ii / icc), 700)));
            ss = 1 / (1 + exp(min(m * ln(ic / ii), 700)));
            lawie = sqrt(ileak * ileak + jj * jj) * (1 - ss) + ip * ss;
        end
    endfunction

    // the composites' balance-current law (Ic), one temperature's parameters
    analog function real lawic;
        input i, ilc, gc, icap, mc, iq;
        real i, ilc, gc, icap, mc, iq, ii, aa;
        begin
            ii = max(i, 0);
            aa = ilc * exp(-ii / iq) + gc * ii;
            lawic = aa * icap / pow(pow(aa, mc) + pow(icap, mc), 1 / mc);
        end
    endfunction

    // EKV composite current at overdrive x (Is, n UT, theta)
    analog function real fekv;
        input x, is, nut, theta;
        real x, is, nut, theta, l;
        begin
            l = softplus(x / (2 * nut));
            fekv = is * l * l / (1 + theta * 2 * nut * l);
        end
    endfunction

    // its slope df/dx
    analog function real gekv;
        input x, is, nut, theta;
        real x, is, nut, theta, l, a, sg;
        begin
            l = softplus(x / (2 * nut));
            a = theta * 2 * nut;
            sg = 1 / (1 + exp(-x / (2 * nut)));
            gekv = is * l * (2 + a * l) / ((1 + a * l) * (1 + a * l)) * sg / (2 * nut);
        end
    endfunction

    // overdrive of an EKV device carrying i (fekv(xekv(i)) = i, theta included): L solves
    // Is L^2 = i (1 + theta 2 n UT L); x = 2 n UT ln(exp(L) - 1), written without a branch
    analog function real xekv;
        input i, is, nut, theta;
        real i, is, nut, theta, ii, a, l;
        begin
            ii = max(i, 1e-21);
            a = theta * 2 * nut;
            l = (ii * a + sqrt(ii * ii * a * a + 4 * is * ii)) / (2 * is);
            xekv = 2 * nut * (l + ln(1 - exp(-l)));
        end
    endfunction

    // a device's headroom factor, the square law's triode 2 u - u^2 (u = VDS / Vdsat) carried
    // smoothly into saturation: s = u / (1 + u^4)^(1/4) (a smooth min(u, 1)), sat = 2 s - s |s|;
    // odd (a channel conducting backwards past a rail), slope 2 at 0, |sat| < 1
    analog function real sat;
        input u;
        real u, s;
        begin
            s = u / pow(1 + u * u * u * u, 0.25);
            sat = 2 * s - s * abs(s);
        end
    endfunction

    // a current f held below imax: f imax / (f^4 + imax^4)^(1/4)
    analog function real fcap;
        input f, imax;
        real f, imax;
        begin
            fcap = f * imax / pow(f * f * f * f + imax * imax * imax * imax, 0.25);
        end
    endfunction

    // v held softly within [0, vtop] (vs the softness): a port past a rail counts as at the rail
    analog function real clip;
        input v, vtop, vs;
        real v, vtop, vs;
        begin
            clip = v - vs * softplus((v - vtop) / vs) + vs * softplus(-v / vs);
        end
    endfunction

    // smooth min(u, 1) with F(0) = 0 and F'(0) = 1
    analog function real ffl;
        input u, kk;
        real u, kk;
        begin
            ffl = (u - softplus(kk * (u - 1)) / kk + softplus(-kk) / kk) / (1 - 1 / (1 + exp(kk)));
        end
    endfunction

    analog begin
        tk = $temperature + dtemp;
        tc = tk - `P_CELSIUS0;
        ut = $vt(tk);
        rbias = interp3(tc, t_lo, t_mid, t_hi, rbias_lo, rbias_mid, rbias_hi);
        k = interp3(tc, t_lo, t_mid, t_hi, k_lo, k_mid, k_hi);
        n = interp3(tc, t_lo, t_mid, t_hi, n_lo, n_mid, n_hi);
        vt = interp3(tc, t_lo, t_mid, t_hi, vt_lo, vt_mid, vt_hi);
        sfl = interp3(tc, t_lo, t_mid, t_hi, sfl_lo, sfl_mid, sfl_hi);
        theta = interp3(tc, t_lo, t_mid, t_hi, theta_lo, theta_mid, theta_hi);
        gam = interp3(tc, t_lo, t_mid, t_hi, gam_lo, gam_mid, gam_hi);
        gamd = interp3(tc, t_lo, t_mid, t_hi, gamd_lo, gamd_mid, gamd_hi);
        kfl = interp3(tc, t_lo, t_mid, t_hi, kfl_lo, kfl_mid, kfl_hi);
        kp = interp3(tc, t_lo, t_mid, t_hi, kp_lo, kp_mid, kp_hi);
        an = interp3(tc, t_lo, t_mid, t_hi, an_lo, an_mid, an_hi);
        kb = interp3(tc, t_lo, t_mid, t_hi, kb_lo, kb_mid, kb_hi);
        ibmax = interp3(tc, t_lo, t_mid, t_hi, ibmax_lo, ibmax_mid, ibmax_hi);
        imx0 = interp3(tc, t_lo, t_mid, t_hi, imx0_lo, imx0_mid, imx0_hi);
        imx1 = interp3(tc, t_lo, t_mid, t_hi, imx1_lo, imx1_mid, imx1_hi);
        cport = interp3(tc, t_lo, t_mid, t_hi, cport_lo, cport_mid, cport_hi);
        cmir = interp3(tc, t_lo, t_mid, t_hi, cmir_lo, cmir_mid, cmir_hi);
        pmir = interp3(tc, t_lo, t_mid, t_hi, pmir_lo, pmir_mid, pmir_hi);
        tsrc = interp3(tc, t_lo, t_mid, t_hi, tsrc_lo, tsrc_mid, tsrc_hi);
        tsr2 = interp3(tc, t_lo, t_mid, t_hi, tsr2_lo, tsr2_mid, tsr2_hi);
        tsz = interp3(tc, t_lo, t_mid, t_hi, tsz_lo, tsz_mid, tsz_hi);
        kboot = interp3(tc, t_lo, t_mid, t_hi, kboot_lo, kboot_mid, kboot_hi);
        cboot = interp3(tc, t_lo, t_mid, t_hi, cboot_lo, cboot_mid, cboot_hi);
        cgq = interp3(tc, t_lo, t_mid, t_hi, cgq_lo, cgq_mid, cgq_hi);
        tmz = interp3(tc, t_lo, t_mid, t_hi, tmz_lo, tmz_mid, tmz_hi);
        ic8 = interp3(tc, t_lo, t_mid, t_hi, ic8_lo, ic8_mid, ic8_hi);

        // the bias diode as a resistor from VDD: I0 drawn out of IBIAS flows through it
        I(VDD, IBIAS) <+ V(VDD, IBIAS) / rbias;
        if (code >= 0)
            i0 = floor(code + 0.5) * ilsb * pow(tk / 300.15, nexp);
        else
            i0 = max(V(VDD, IBIAS) / rbias, 0);

        ie = interp3(tc, t_lo, t_mid, t_hi,
            lawie(i0, iref, ileak_lo, g0_lo, p_lo, iw_lo, q_lo, icc_lo, mcc_lo, ic_lo, m_lo, ip_lo),
            lawie(i0, iref, ileak_mid, g0_mid, p_mid, iw_mid, q_mid, icc_mid, mcc_mid, ic_mid, m_mid, ip_mid),
            lawie(i0, iref, ileak_hi, g0_hi, p_hi, iw_hi, q_hi, icc_hi, mcc_hi, ic_hi, m_hi, ip_hi));
        ic = interp3(tc, t_lo, t_mid, t_hi,
            lawic(i0, ilc_lo, gc_lo, icap_lo, mc_lo, iq_lo),
            lawic(i0, ilc_mid, gc_mid, icap_mid, mc_mid, iq_mid),
            lawic(i0, ilc_hi, gc_hi, icap_hi, mc_hi, iq_hi));
        // the Ic law without its cap, for the collapse degree z = 1 - Ic/aa
        aa = interp3(tc, t_lo, t_mid, t_hi,
            ilc_lo * exp(-max(i0, 0) / iq_lo) + gc_lo * max(i0, 0),
            ilc_mid * exp(-max(i0, 0) / iq_mid) + gc_mid * max(i0, 0),
            ilc_hi * exp(-max(i0, 0) / iq_hi) + gc_hi * max(i0, 0));
        ie = max(ie, 1e-18);
        ic = max(ic, 1e-18);
        z = 1 - ic / max(aa, 1e-18);

        nut = n * ut;
        is = 2 * n * n * ut * ut * k;
        gme = is * sqrt(ie / is) * (1 - exp(-sqrt(ie / is))) / nut;
        // each composite's current held below what its source's sink can take, imax = imx0 +
        // imx1 I0 (the sink's gate drive grows with the bias): fc(f) = f imax / (f^4 + imax^4)^(1/4).
        // The balance point is where fc(f(x0)) = Ic (f0 below, Ic kept under 0.95 imax), and the
        // slope there is fc'(f0) f'(x0)
        imax = imx0 + imx1 * max(i0, 0);
        icb = min(ic, 0.95 * imax);
        f0 = icb * imax / pow(pow(imax, 4) - pow(icb, 4), 0.25);
        x0 = xekv(f0, is, nut, theta);
        gmc = gekv(x0, is, nut, theta) * pow(imax, 5) / pow(pow(f0, 4) + pow(imax, 4), 1.25);
        lam = gme / gmc;
        tau = 2 * lam - 1;

        // the ports as the quad sees them, held within the rails: driven past a rail the model
        // carries what it carries at the rail (it has no junction), so every current below
        // stays bounded by construction
        vdd = V(VDD, VSS);
        v1c = clip(V(V1, VSS), vdd, vclip);
        v2c = clip(V(V2, VSS), vdd, vclip);
        vd = v1c - v2c;
        vcm = (v1c + v2c) / 2;
        // the sources' headroom follows the common mode through a low-pass of tcm (node CF, volts):
        // at DC it is the headroom at vcm; the common-mode path it opens, through the loop's
        // tracking and the mirrors' lag, would be active at the frequencies the loop's and the
        // mirror's poles turn its phase (100-400 MHz), and above 1/(2 pi tcm) it is closed
        I(CF) <+ V(CF) - vcm;
        I(CF) <+ ddt(tcm * V(CF));
        s0 = V(CF) - vt - x0;
        h = hsoft * softplus((s0 - sfl) / hsoft);
        h = max(h, 1e-6);
        ibal = fcap(f0, imax);
        // away from balance a side's tracking moves from tau towards 1: a follower window closed
        // at balance opens as the side's sink takes more current (gam), a sink out of gate
        // drive (collapse degree z) regains control as its side takes less (gamd); the exponent
        // is held at or above 0 (softly), so the tracking never moves past tau the other way
        u0 = softplus(0) / ku;
        rb = 2 * (fcap(fekv(x0 + vd, is, nut, theta), imax) - ibal) / ic;
        ra = 2 * (fcap(fekv(x0 - vd, is, nut, theta), imax) - ibal) / ic;
        eb = gam * (1 - z) * (softplus(ku * rb) / ku - u0) + gamd * z * (softplus(-ku * rb) / ku - u0);
        ea = gam * (1 - z) * (softplus(ku * ra) / ku - u0) + gamd * z * (softplus(-ku * ra) / ku - u0);
        taub = 1 - (1 - tau) * exp(-(softplus(ke * eb) - ln(2)) / ke);
        taua = 1 - (1 - tau) * exp(-(softplus(ke * ea) - ln(2)) / ke);
        // the sources' excursions: the large-signal ones (ub, ua: volts, at their floor), the
        // bootstrap's share kboot of them at once and the loop's share through Q(s): nodes
        // PB = W, QB = t1 dW/dt (volts), t1 t2 W'' + t1 W' + W = (1 - kboot) ub,
        // XB = W + tsz W' + kboot ub; side A alike
        sc = sqrt(ic8 / ic);
        t1 = tsrc * sc;
        t2 = tsr2 * sc;
        hd = vd / 2;
        ub = taub * h * ffl(vd / (2 * h), kfl);
        ua = taua * h * ffl(-vd / (2 * h), kfl);
        I(PB) <+ t1 * ddt(V(PB)) - V(QB);
        I(QB) <+ t2 * ddt(V(QB)) + V(QB) + V(PB) - (1 - kboot) * ub;
        I(PA) <+ t1 * ddt(V(PA)) - V(QA);
        I(QA) <+ t2 * ddt(V(QA)) + V(QA) + V(PA) - (1 - kboot) * ua;
        xb = V(PB) + tsz / tsrc * V(QB) + kboot * ub;
        xa = V(PA) + tsz / tsrc * V(QA) + kboot * ua;
        // the composites' overdrives and currents: C1 = C2 (gate V1, source SB) and C3 = C4
        // (gate V2, source SA)
        x1 = x0 + vd / 2 + xb;
        x4 = x0 - vd / 2 + xa;
        i1f = fcap(fekv(x1, is, nut, theta), imax);
        i4f = fcap(fekv(x4, is, nut, theta), imax);
        i1a = i1f - ibal;
        i4a = i4f - ibal;
        // drain headroom of the direct halves, sat(VDS / Vdsat) with Vdsat = an times the EKV
        // overdrive: C4 drains V1 from SA = V2 - vt - x4, C2 drains V2 from SB = V1 - vt - x1. The
        // drains are the ports held within vmo past the rails: that far past a rail an output's
        // channel conducts backwards, as the transistors' do; farther their junctions take over,
        // which the model does not carry
        vo1 = clip(V(V1, VSS) + vmo, vdd + 2 * vmo, vclip) - vmo;
        vo2 = clip(V(V2, VSS) + vmo, vdd + 2 * vmo, vclip) - vmo;
        gn4 = sat((vo1 - v2c + vt + x4) / (an * 2 * nut * softplus(x4 / (2 * nut))));
        gn2 = sat((vo2 - v1c + vt + x1) / (an * 2 * nut * softplus(x1 / (2 * nut))));

        // mirrored halves through NA (I1 into V1 by M10) and NB (I3 = I4 into V2 by M12), each a
        // pole gm9/cmir and the zero tmz; each mirror output's source-drain headroom VDD - V
        // against its overdrive sqrt(2 I / kp) (the mirrored current I, the weak-inversion floor
        // 2 n UT): sat(VSD / Vov)
        taum = cmir / (pmir * sqrt(ic));
        I(NA) <+ V(NA) / rmir - i1a;
        I(NA) <+ ddt(taum * V(NA) / rmir);
        I(NB) <+ V(NB) / rmir - i4a;
        I(NB) <+ ddt(taum * V(NB) / rmir);
        im1 = max(ibal + V(NA) / rmir, 0);
        im2 = max(ibal + V(NB) / rmir, 0);
        gp1 = sat((vdd - vo1) / sqrt(2 * im1 / kp + 4 * nut * nut));
        gp2 = sat((vdd - vo2) / sqrt(2 * im2 / kp + 4 * nut * nut));
        // into V1: C4 sinks I4, M10 sources I1 from VDD; into V2: C2 sinks I2 = I1, M12 sources I3
        I(V1, VSS) <+ i4f * gn4 - tmz * sc * ddt(V(NA)) / rmir;
        I(VDD, V1) <+ im1 * gp1;
        I(V2, VSS) <+ i1f * gn2 - tmz * sc * ddt(V(NB)) / rmir;
        I(VDD, V2) <+ im2 * gp2;

        // port capacitance; the gates of C1, C2 see their source (SB = -XB) move too; the
        // bootstrap (and follower gates) from each port onto its own source node. These carry
        // the differential part of the source excursions only, xd = (XB - XA)/2 (= XB = -XA in
        // small signal): the sources follow their ports in common mode, and a common-mode charge
        // from the floor's asymmetry at large swings would be a common-mode path the cell has not
        xd = (xb - xa) / 2;
        I(V1, VSS) <+ ddt(cport * V(V1, VSS) + cgq * xd + cboot * (hd - xd));
        I(V2, VSS) <+ ddt(cport * V(V2, VSS) - cgq * xd - cboot * (hd - xd));
        // supply: the followers' sources M14, M15 (I0 each), the level shifters' bias M27 and the
        // level shifters M22, M23 (I0/2 each), the well bias M28 (I0/2): kb I0 (4 I0 as drawn),
        // held below ibmax; the mirror diodes M9 (I1) and M11 (I3 = I4); the mirror outputs M10,
        // M12 are the port terms from VDD
        I(VDD, VSS) <+ fcap(kb * i0, ibmax) + i1f + i4f;
    end
endmodule

// dineg_bias_va: behavioural view of the bias of dineg_top, the npn13G2 delta-Vbe reference
// (cells/ref_dvbe) and the 4-bit current-steering DAC (cells/idac4) together, IHP SG13G2, 1.2 V.
// Used with negres_core_va by the Verilog-A top (tcl/va_top.tcl: dineg::va::top_dut writes the
// wrapper subckt dineg_top and the cards); the per-corner parameters are fitted from the
// transistor top's I0 and supply currents by `tclsh tcl/flow.tcl biasparams` into
// cells/dineg_top/bias_params.tsv. DC only: the model has no charge (the transistor bias has no
// dynamics the benches look at; the decoupling capacitor of the top is left out).
//
// Pins: IBIAS (the core's IBIAS: I0 is sunk OUT of it to VSS), B0..B3 (the code, 1.2 V logic),
// VDD, VSS.
//  - code = B0 + 2 B1 + 4 B2 + 8 B3, each bit 1 when V(Bi,VSS) > vth (a tanh step of width
//    vsm: smooth, so the Newton iteration never meets a jump; the bits are DC levels).
//  - I_LSB(T) = ilsb (alpha PTAT(T) + (1 - alpha) CTAT(T)) kc(T), the reference's law
//    (tcl/law.tcl, the same closed forms and constants as defaults), T = $temperature:
//      x = T - 27 C, rn(x) = 1 + rtc1 x + rtc2 x^2            (rppd R(T)/R(27 C))
//      PTAT = T[K]/t0k (1 + dvbe_tc1 x) / rn(x)                (dVbe/R, 1 at 27 C)
//      CTAT = (vbe0 + vbe_s1 x + vbe_s2 x^2) / vbe0 / rn(x)     (Vbe/R, 1 at 27 C)
//    ilsb (A, at 27 C) and alpha are fitted per corner to the transistor top's I0/code over
//    codes 1, 8, 15 at -40, 27, 125 C (least squares); kc is the fit's residual at each of those
//    temperatures (kc_lo/mid/hi at t_lo/t_mid/t_hi, piecewise-linear between them, held outside),
//    so the model gives the transistors' mean I0/code at the three temperatures exactly and the
//    law's shape between them. kc = 1 is the pure law.
//  - DAC (part 0 or 2): sinks I0 = code I_LSB from IBIAS to VSS, softened near VSS as
//    I0 tanh(V(IBIAS,VSS)/vsat) (the sinks' compliance; keeps the DC solution well behaved when
//    IBIAS is pulled low); the units of the bits that are off are steered to VDD, so
//    (15 - code) I_LSB flows VDD -> VSS; plus its cascode bias, iqdac (VDD -> VSS).
//  - Reference (part 0 or 1): its supply current iqref (VDD -> VSS; it includes the I_LSB it
//    sources into the DAC's reference diode).
//    iqref and iqdac are the transistor top's block supply currents (code 15) at t_lo, t_mid,
//    t_hi, interpolated piecewise-linearly in temperature, held outside.
//  - Instance parameter code: -1 (default) reads the code from B0..B3 as above; 0..15 sets it
//    directly and the pins are ignored: the agreement bench through the serial register
//    (tcl/bench_agree.tcl -words) gives the Verilog-A view the code of the register's word this
//    way, while the transistor top takes the same word through the register's pins.
//  - Instance parameter part: 0 the whole bias (reference and DAC), 1 the reference's supply
//    only, 2 the DAC only (sink, dump and its bias). The top wrapper uses 1 and 2 on two
//    instances, each behind its own VDD probe, so a bench reads the supply of each block as on
//    the transistor top.
//  - Instance parameter dtemp (C, default 0): the model's temperature is the circuit's plus
//    dtemp, as the drop-in wrapper (cells/dineg_top/dropin/dineg_top_va.spice) passes it.
//  - Operating-point variable isink: the current the DAC sinks out of IBIAS (A; 0 for part 1),
//    I0 as the transistor top's probe vpi0 reads it: in a deck, print @n.x1.nbias[isink] for a
//    drop-in instance X1 (the wrapper has no probe of its own).

module dineg_bias_va(IBIAS, B0, B1, B2, B3, VDD, VSS);
    inout IBIAS, B0, B1, B2, B3, VDD, VSS;
    electrical IBIAS, B0, B1, B2, B3, VDD, VSS;

    (*type="instance"*) parameter real part = 0 from [0:2];
    (*type="instance"*) parameter real code = -1 from [-1:15];
    // the device's temperature against the circuit's (C): the drop-in wrapper's dtemp
    (*type="instance"*) parameter real dtemp = 0 from [-200:200];
    // the fitted law: I_LSB at 27 C (A) and the PTAT share alpha
    parameter real ilsb = 0.6e-6 from (0:inf);
    parameter real alpha = 1.2 from [-10:10];
    // residual of the law at t_lo, t_mid, t_hi (C): 1 is the pure law
    parameter real t_lo = -40, t_mid = 27, t_hi = 125;
    parameter real kc_lo = 1 from (0:inf), kc_mid = 1 from (0:inf), kc_hi = 1 from (0:inf);
    // supply currents (A) at t_lo, t_mid, t_hi: the reference, the DAC's bias
    parameter real iqref_lo = 6.0e-6 from [0:inf), iqref_mid = 6.9e-6 from [0:inf), iqref_hi = 8.1e-6 from [0:inf);
    parameter real iqdac_lo = 0.9e-6 from [0:inf), iqdac_mid = 1.26e-6 from [0:inf), iqdac_hi = 1.8e-6 from [0:inf);
    // the shape constants of tcl/law.tcl (kit typical sections)
    parameter real t0k = 300.15 from (0:inf);
    parameter real vbe0 = 0.676847 from (0:inf);
    parameter real vbe_s1 = -1.278179e-3;
    parameter real vbe_s2 = -0.41978e-6;
    parameter real dvbe_tc1 = 167.804e-6;
    parameter real rtc1 = 165.3965e-6;
    parameter real rtc2 = 0.38146e-6;
    // logic threshold and the width of its step (V); the sink's compliance softness (V)
    parameter real vth = 0.6;
    parameter real vsm = 0.02 from (0:inf);
    parameter real vsat = 0.05 from (0:inf);
    // 0 stops the simulation, naming the cause and corner_index: the drop-in wrapper
    // (cells/dineg_top/dropin/dineg_top_va.spice) sets both from its parameter corner, so an
    // index that is no corner triple's never runs on another triple's parameters
    parameter real corner_ok = 1;
    parameter real corner_index = -1;

    real tk, tc, x, rn, ptat, ctat, kc, ilaw, cd, i0, iqr, iqd;
    (*desc="I0, the current sunk out of IBIAS", units="A"*) real isink;

    analog function real interp3;
        input x, xa, xb, xc, ya, yb, yc;
        real x, xa, xb, xc, ya, yb, yc;
        begin
            if (x <= xa) interp3 = ya;
            else if (x <= xb) interp3 = ya + (yb - ya) * (x - xa) / (xb - xa);
            else if (x <= xc) interp3 = yb + (yc - yb) * (x - xb) / (xc - xb);
            else interp3 = yc;
        end
    endfunction

    // a logic bit: 0..1, a tanh step of width w at threshold th
    analog function real bit;
        input v, th, w;
        real v, th, w;
        begin
            bit = 0.5 * (1 + tanh((v - th) / w));
        end
    endfunction

    analog begin
        if (corner_ok != 1) begin
            $strobe("dineg_top_va: corner=%g is not the index of a corner triple (the wrapper's header lists them)", corner_index);
            $finish(1);
        end
        tk = $temperature + dtemp;
        tc = tk - 273.15;
        x = tc - 27;
        rn = 1 + rtc1 * x + rtc2 * x * x;
        ptat = tk / t0k * (1 + dvbe_tc1 * x) / rn;
        ctat = (vbe0 + vbe_s1 * x + vbe_s2 * x * x) / vbe0 / rn;
        kc = interp3(tc, t_lo, t_mid, t_hi, kc_lo, kc_mid, kc_hi);
        ilaw = ilsb * (alpha * ptat + (1 - alpha) * ctat) * kc;
        iqr = interp3(tc, t_lo, t_mid, t_hi, iqref_lo, iqref_mid, iqref_hi);
        iqd = interp3(tc, t_lo, t_mid, t_hi, iqdac_lo, iqdac_mid, iqdac_hi);
        if (code >= 0)
            cd = floor(code + 0.5);
        else
            cd = bit(V(B0, VSS), vth, vsm) + 2 * bit(V(B1, VSS), vth, vsm)
               + 4 * bit(V(B2, VSS), vth, vsm) + 8 * bit(V(B3, VSS), vth, vsm);
        i0 = cd * ilaw;
        isink = 0;
        if (part < 0.5 || part > 1.5) begin
            // the DAC: the sink, the dumped units, its bias
            isink = i0 * tanh(V(IBIAS, VSS) / vsat);
            I(IBIAS, VSS) <+ isink;
            I(VDD, VSS) <+ (15 - cd) * ilaw + iqd;
        end
        if (part < 1.5) begin
            // the reference
            I(VDD, VSS) <+ iqr;
        end
    end
endmodule
