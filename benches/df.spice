* Describing-function bench: the cell driven by a differential sine of stepped amplitude, the
* fundamental of its differential current taken per amplitude step (tcl/bench_df.tcl).
* V1 = Vcm + vd/2 and V2 = Vcm - vd/2 from ideal sources (bench only), as in benches/thd.spice, and
* vd = env(n) sin(2 pi f t), n = f t the time counted in periods of the drive: env is a stair of the
* amplitudes (V peak of V1 - V2), each step reached by a linear ramp over @RAMP@ period(s) from the
* step before (from 0 for the first) and held @HOLD@ periods. Each ramp starts and ends on a whole
* period, where the sine is 0, so vd and its slope stay continuous at every corner of the stair
* and no capacitive current steps. FR is a node at the drive frequency (Hz), altered per
* frequency, so one stair in periods serves every frequency and the circuit is parsed once.
* The code: the bias lines (the top's B0..B3, or an ideal I0 for the core alone; tcl/bench.tcl codelines).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vfr FR 0 @FREQ0@
Bd D 0 V = pwl(v(FR)*time, @ENVELOPE@) * sin(2*pi*v(FR)*time)
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* One transient per code and frequency. The code is altered on the parsed circuit (codelines
* altcode, no reset: the kit libraries are parsed once); noopiter: each transient's operating
* point (vd = 0 at t = 0) goes straight to gmin stepping from zero node voltages, so every code
* and frequency starts from the state a fresh op finds (benches/iv.spice says why).
* Each run keeps the whole stair on the uniform grid of @NPP@ points per period (`linearize`, the
* transient's step no larger than the grid's) and writes time, id = (i1 - i2)/2 and the supply
* current into VDD to df-c<code>-f<freq>.raw; the Tcl takes the fundamental over the last @MEAS@
* whole period(s) of each step.
option noopiter
foreach c @CODES@
@ALTCODE@
@RUNS@
end
echo "@@END"
.endc
.end
