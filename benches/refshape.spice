* Reference-shape bench: the temperature shapes of the Release 2 bias reference's two currents,
* from the kit's npn13G2 and rppd models (tcl/bench_refshape.tcl; constants in tcl/law.tcl).
* A delta-Vbe core with ideal parts around the kit devices: unit Q1 (Nx=1) and Q2 (Nx=1, m=@RATIO@,
* an emitter-area ratio of @RATIO@), both diode-connected, each fed the same current I by an ideal
* mirror (B1, B2); an ideal amplifier (Ectl, gain 1e6) sets I so that V(A) = V(B), hence
*   I = dVbe / R1   (PTAT current; dVbe = Vbe(Q1) - Vbe(Q2) at equal currents)
* and Ec copies Vbe(Q1) across R2:  Ictat = Vbe / R2 (CTAT current, Vbe at the PTAT bias).
* Ist (1 pA) and the clamp at 0 in B1/B2 remove the zero-current state; the temperature is swept
* in one DC sweep, each point starting from the last (a fresh operating point per temperature
* did not converge with the ideal loop).
@CORNERLIBS@
XQ1 A A 0 0 npn13G2 Nx=1
XQ2 B B E2 0 npn13G2 Nx=1 m=@RATIO@
XR1 E2 0 0 rppd w=0.5u l=@L1@
Ectl CTL 0 A B 1e6
B1 0 A I=1e-6*max(v(ctl),0)
B2 0 B I=1e-6*max(v(ctl),0)
Ist 0 A 1e-12
Ec C 0 A 0 1
Vm C C2 0
XR2 C2 0 0 rppd w=0.5u l=@L2@
.nodeset v(CTL)=1.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp @TMIN@ @TMAX@ @TSTEP@
let iptat=v(ctl)*1e-6
let vbe=v(a)
let dvbe=v(a)-v(b)+v(e2)
let ictat=i(vm)
let r1=v(e2)/iptat
let vab=v(a)-v(b)
wrdata @OUT@ iptat vbe dvbe ictat r1 vab
echo "@@END"
.endc
.end
