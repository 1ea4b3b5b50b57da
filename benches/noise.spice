* Noise bench: the short-circuit differential noise current of the cell, referred through |Z12|.
*
* Why short-circuit current: the cell alone is a negative resistor with capacitance at V1/V2.
* Left open (or loaded by anything weaker than it), it is unstable and has no noise voltage to
* measure: the small-signal solution a .noise of the open cell returns is that of a circuit that
* cannot sit at its operating point. So V1 and V2 stay held by the ideal sources (Vcm +/- vd/2,
* AC shorts for noise, the same drive as the AC and I-V benches) and the noise the devices make
* is taken as the current the sources absorb: i1 and i2 are sensed through 0 V sources and the
* differential part (i1 - i2)/2 is turned into a voltage by two CCVS of 0.5 ohm each (1 ohm on the
* differential current, bench only). With the vd source as the .noise input:
*   onoise = in_d, the differential short-circuit noise current density (A/rtHz, numerically V);
*   gain   = v(OUT)/vd = Y12, so inoise = onoise/|Y12| = in_d * |Z12| is the noise voltage at
*            V1-V2 of the Norton equivalent (in_d in parallel with Z12): what a load that
*            stabilises the cell sees from it, before its own noise.
* Noise that reaches both halves alike (the bias diode M13 and the level-shifter bias M26/M27 of
* the quad, their own mirror images) cancels in i1 - i2 by construction; the noise of the ideal
* bench sources is zero. The follower current sources M14/M15 do not cancel: each sets one
* follower's current, the FVF turns its noise into a move of SA (SB) and the two composites there
* turn that back into current at V1 and, mirrored, at V2 (weight ~1, the largest share at tt 27;
* the hand model with every device's weight: tests/test_6_ac_noise.tcl).
* An AC run in the same deck gives |Z12| at the same frequency, for the check vn = in_d * |Z12|.
* The deck writes noise.dat (frequency, in_d A/rtHz, vn V/rtHz, |Z12| ohm); tcl/bench_noise.tcl
* takes the figures at 1 MHz from it. The code: the bias lines (the top's B0..B3, or an ideal I0 for
* the core alone; tcl/bench.tcl codelines).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vd D 0 0 AC 1
E1 N1 CM D 0 0.5
E2 N2 CM D 0 -0.5
* i(Vs1) = i1, i(Vs2) = i2: the currents into the cell at V1 and V2
Vs1 N1 V1 0
Vs2 N2 V2 0
HD1 OUT MID Vs1 0.5
HD2 MID 0 Vs2 -0.5
.control
set num_threads=1
set numdgt=10
noise v(OUT) Vd dec @PPD@ @FSTART@ @FSTOP@
setplot noise1
let in_d=onoise_spectrum
let vn=inoise_spectrum
ac dec @PPD@ @FSTART@ @FSTOP@
* v(OUT)/vd = (i1 - i2)/2 per volt of vd = Y12
let z12mag=1/mag(v(OUT))
let nac=length(z12mag)
let npoints=length(noise1.in_d)
set wr_singlescale
set wr_vecnames
wrdata noise.dat noise1.in_d noise1.vn z12mag
* every echo after the last analysis: ngspice writes its gmin notes to stderr unbuffered
echo "@@RES npoints $&npoints"
echo "@@RES nac $&nac"
echo "@@END"
.endc
.end
