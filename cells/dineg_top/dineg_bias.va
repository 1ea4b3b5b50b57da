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
`include "constants.vams"
`include "disciplines.vams"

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
