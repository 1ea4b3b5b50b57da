* AC impedance bench: the differential admittance Y12 = id/vd and Z12 = 1/Y12 from 10 kHz up.
* V1 = Vcm + vd/2 and V2 = Vcm - vd/2 come from ideal sources (bench only) with AC 1 on vd, so the
* common mode is held and both pins see the full differential drive; id = (i1 - i2)/2 is the
* differential current, as in benches/iv.spice, so Re Z12 at low frequency is the DC slope R12
* (a negative number for a negative resistor) and any common-mode current stays out of it.
* The capacitances at V1/V2 enter Y12 as +jwC beside -G; the PMOS mirror poles at NA/NB delay
* half of G, and the follower loops (FVF: FA, GA, SA and their images), compensated by a series
* RC at FA (zero near 38 MHz) and bypassed above their bandwidth by the port-to-SA bootstrap
* capacitors, leave a small |Z12| peak below the edge (the hand model, with the kit resistor's and
* the MOS capacitors' stamps: tests/test_6_ac_noise.tcl). The bench writes
* z12.dat (frequency, |Z12| ohm, phase deg); tcl/bench_ac.tcl takes the -3 dB edge and the
* peaking from that file so the finder can be tested on synthetic curves.
* The code: the bias lines (the top's B0..B3, or an ideal I0 for the core alone; tcl/bench.tcl codelines).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vd D 0 0 AC 1
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=10
* ac solves the op point first; every echo comes after the last analysis, because ngspice
* writes its gmin-stepping notes to stderr unbuffered and they would land inside a buffered
* @@RES line
ac dec @PPD@ @FSTART@ @FSTOP@
* i(E) is the current into the source's + node, so the current into the cell at V1 is -i(E1)
let y12=(i(E2)-i(E1))/2
let z12=1/y12
let zre=real(z12)
let zim=imag(z12)
let zmag=mag(z12)
let zph=180/pi*cph(z12)
meas ac z12re_100k find zre at=1e5
meas ac z12im_100k find zim at=1e5
echo "@@RES z12re_100k $&z12re_100k"
echo "@@RES z12im_100k $&z12im_100k"
set wr_singlescale
set wr_vecnames
wrdata z12.dat zmag zph
* the op point of the ac run (schematic view only, empty otherwise) for the hand checks: every
* MOS device's small-signal quantities and every kit resistor's resistance (r3_cmc r_dc, r_ac, v)
@OPS@
let npoints=length(zmag)
echo "@@RES npoints $&npoints"
echo "@@END"
.endc
.end
