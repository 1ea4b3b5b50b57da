* LC oscillator bench: the top cell across a parallel tank, as a user would build the oscillator.
* Tank across V1-V2: the loss Rp and the capacitor C in parallel, and the inductance L in two
* halves L/2, V1 to CM and CM to V2. CM, the centre tap, is held at Vcm by an ideal source: the
* cell has no common-mode path of its own, and the tank's centre tap is where a user holds it.
* L and C come from the tank's f0, Q and Rp (tcl/bench_osc.tcl): L = Rp/(Q w0), C = 1/(w0^2 L);
* the cell's own capacitance across V1-V2 pulls the oscillation below f0.
* The kick: the transient starts from the operating point (no uic: the reference and the DAC must
* be at their op, and with the inductors shorting V1-V2 at DC the op has vd = 0, so an unkicked
* tank would stay at rest), then one rectangular current pulse from V2 into V1, @IKICK@ A for
* @TKWIDTH@ s from @TKICK@ s, puts the charge of a differential step of about @AKICK@ V on the tank's
* capacitance. The pulse is a tenth of a period, so it rings the tank like an impulse; after it the
* current source is an open circuit and loads nothing.
* The code: the bias lines (the top's B0..B3, or an ideal I0 for the core alone; tcl/bench.tcl codelines).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
LT1 V1 CM @LHALF@
LT2 CM V2 @LHALF@
CT V1 V2 @CTANK@
RP V1 V2 @RP@
IKICK V2 V1 pulse(0 @IKICK@ @TKICK@ @TKEDGE@ @TKEDGE@ @TKFLAT@ @TSTOP@)
.control
set num_threads=1
set numdgt=10
* the largest step is a fixed fraction of the period (@NPP@ per period): the trapezoidal rule
* keeps the amplitude of a lossless LC exactly and errs in phase only, by (w h)^2/12, 0.13 % of
* the frequency at 50 points a period (tcl/bench_osc.tcl)
tran @TMAX@ @TSTOP@ 0 @TMAX@
let vd=v(V1)-v(V2)
wrdata @WAVE@ vd
let npoints=length(time)
echo "@@RES npoints $&npoints"
echo "@@END"
.endc
.end
