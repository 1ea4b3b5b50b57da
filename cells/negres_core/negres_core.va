// negres_core_va: behavioural view of negres_core (Ercan's self-cascode floating negative
// resistor, IHP SG13G2), for the agreement bench (tcl/bench_agree.tcl) and hand-over.
// Compiled by OpenVAF into the run folder at run time (tcl/va.tcl); the parameter card is
// written from va_params.tsv (step vaparams, fitted from the transistor op points).
//
// Pins as the cell: V1 V2 IBIAS VDD VSS.
//  - V1-V2: a floating element, i1 = -i2, with Ercan's eq. (4) and this circuit's factor 2
//    (tail 2*I0e per pair):  i1 = -vd sqrt(K/2) sqrt(4 I0e - K vd^2/2)  for |vd| <= sqrt(4 I0e/K),
//    -/+2 I0e beyond (the pair fully switched; value and slope are continuous there).
//  - IBIAS: the bias diode seen as a resistor rbias to VSS, so the bench's I0 source drives this
//    view as it drives the transistors; I0 = V(IBIAS,VSS)/rbias. rbias puts V(IBIAS) at code 8 on
//    the real diode's VGS. With code >= 0 (instance parameter) the model sets
//    I0 = code*ilsb*(T/300.15)^nexp itself and the pin only sinks what it is given.
//  - I0e, the current each composite carries at balance: the tails copy 2*I0 with a gain above 1
//    at the low codes and compress as they go into triode at the top codes (0.6 V common mode
//    leaves them 0.6 V - VGS):  I0e = ileak + g0*I0*(I0/iref)^-p / (1+(I0/ic)^m)^(1/m).
//    ileak: what the tails pass at I0 = 0 (subthreshold at VGS = 0, large when hot).
//  - K: the composite is not in strong inversion at the low codes. EKV interpolation
//    gm = 2 I0e / (n UT (1 + sqrt(1 + 4 I0e/Is))), Is = 2 n^2 UT^2 k, and K = gm^2/(2 I0e), so
//    the small-signal R12 = -1/gm and the large-signal law share one K at each I0e.
//  - Half of each port current comes through a PMOS mirror (M9/M10, M11/M12): its pole
//    gm9/cmir is kept with gm9 = pmir*sqrt(I0e). Port capacitance cport from V1 and V2 to VSS.
//  - Supply VDD->VSS: 4*I0e (the four PMOS; the bench's I0 comes from its own source).
//  - No common-mode path: the cell has none (the circuit around it holds V1, V2), and none was
//    needed for convergence in the benches.
// Temperature: every fitted parameter is given at three temperatures (t_lo, t_mid, t_hi, C) and
// interpolated piecewise-linearly in $temperature, held constant outside [t_lo, t_hi].
`include "constants.vams"
`include "disciplines.vams"

module negres_core_va(V1, V2, IBIAS, VDD, VSS);
    inout V1, V2, IBIAS, VDD, VSS;
    electrical V1, V2, IBIAS, VDD, VSS;
    electrical NM;

    (*type="instance"*) parameter real code = -1 from [-1:15];
    parameter real ilsb = 1.5e-6 from (0:inf);
    parameter real nexp = 0 from [-4:4];
    parameter real iref = 1.5e-6 from (0:inf);
    // scale of the internal mirror node (V per A): keeps its voltage well above vntol
    parameter real rmir = 1e4 from (0:inf);
    parameter real t_lo = -40, t_mid = 27, t_hi = 125;

    parameter real rbias_lo = 30e3 from (0:inf), rbias_mid = 30e3 from (0:inf), rbias_hi = 30e3 from (0:inf);
    parameter real ileak_lo = 0 from [0:inf), ileak_mid = 0 from [0:inf), ileak_hi = 0 from [0:inf);
    parameter real g0_lo = 1 from (0:inf), g0_mid = 1 from (0:inf), g0_hi = 1 from (0:inf);
    parameter real p_lo = 0, p_mid = 0, p_hi = 0;
    parameter real ic_lo = 1 from (0:inf), ic_mid = 1 from (0:inf), ic_hi = 1 from (0:inf);
    parameter real m_lo = 1 from (0:inf), m_mid = 1 from (0:inf), m_hi = 1 from (0:inf);
    parameter real k_lo = 400e-6 from (0:inf), k_mid = 400e-6 from (0:inf), k_hi = 400e-6 from (0:inf);
    parameter real n_lo = 1.1 from (0:inf), n_mid = 1.1 from (0:inf), n_hi = 1.1 from (0:inf);
    parameter real cport_lo = 0 from [0:inf), cport_mid = 0 from [0:inf), cport_hi = 0 from [0:inf);
    parameter real cmir_lo = 0 from [0:inf), cmir_mid = 0 from [0:inf), cmir_hi = 0 from [0:inf);
    parameter real pmir_lo = 0.03 from (0:inf), pmir_mid = 0.03 from (0:inf), pmir_hi = 0.03 from (0:inf);

    real tc, w, ut, rbias, ileak, g0, p, ic, m, k, n, cport, cmir, pmir;
    real i0, i0c, i0e, is, gm, keff, vd, vsw, id, tau;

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

    analog begin
        tc = $temperature - `P_CELSIUS0;
        ut = $vt;
        rbias = interp3(tc, t_lo, t_mid, t_hi, rbias_lo, rbias_mid, rbias_hi);
        ileak = interp3(tc, t_lo, t_mid, t_hi, ileak_lo, ileak_mid, ileak_hi);
        g0 = interp3(tc, t_lo, t_mid, t_hi, g0_lo, g0_mid, g0_hi);
        p = interp3(tc, t_lo, t_mid, t_hi, p_lo, p_mid, p_hi);
        ic = interp3(tc, t_lo, t_mid, t_hi, ic_lo, ic_mid, ic_hi);
        m = interp3(tc, t_lo, t_mid, t_hi, m_lo, m_mid, m_hi);
        k = interp3(tc, t_lo, t_mid, t_hi, k_lo, k_mid, k_hi);
        n = interp3(tc, t_lo, t_mid, t_hi, n_lo, n_mid, n_hi);
        cport = interp3(tc, t_lo, t_mid, t_hi, cport_lo, cport_mid, cport_hi);
        cmir = interp3(tc, t_lo, t_mid, t_hi, cmir_lo, cmir_mid, cmir_hi);
        pmir = interp3(tc, t_lo, t_mid, t_hi, pmir_lo, pmir_mid, pmir_hi);

        // the bias diode as a resistor: always present, so the pin is loaded in both modes
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
        if (code >= 0)
            i0 = floor(code + 0.5) * ilsb * pow($temperature / 300.15, nexp);
        else
            i0 = V(IBIAS, VSS) / rbias;

        // the tails: gain and triode compression; at I0 <= 0 only the leakage is left
        i0c = max(i0, 1e-18);
        i0e = ileak + g0 * i0c * pow(i0c / iref, -p) / pow(1 + pow(i0c / ic, m), 1 / m);
        i0e = max(i0e, 1e-18);

        is = 2 * n * n * ut * ut * k;
        gm = 2 * i0e / (n * ut * (1 + sqrt(1 + 4 * i0e / is)));
        keff = gm * gm / (2 * i0e);

        vd = V(V1, V2);
        vsw = sqrt(4 * i0e / keff);
        if (vd >= vsw) id = 2 * i0e;
        else if (vd <= -vsw) id = -2 * i0e;
        else id = vd * sqrt(keff / 2) * sqrt(max(4 * i0e - keff * vd * vd / 2, 0));

        // half of each port current direct (M4 into V1, M2 into V2), half through a mirror
        tau = cmir / (pmir * sqrt(i0e));
        I(NM) <+ V(NM) / rmir - id / 2;
        I(NM) <+ ddt(tau * V(NM) / rmir);
        I(V1, V2) <+ -(id / 2 + V(NM) / rmir);

        I(V1, VSS) <+ ddt(cport * V(V1, VSS));
        I(V2, VSS) <+ ddt(cport * V(V2, VSS));
        I(VDD, VSS) <+ 4 * i0e;
    end
endmodule
