* Operating-point uniqueness bench on the top cell (tcl/bench_opcheck.tcl): the same circuit solved
* four ways per code, whose answers must agree if the top has one operating point per code:
*   fresh   an op at the code from the zero state (option noopiter below: every op goes straight
*           to gmin stepping, which starts from all nodes and device states at zero, whatever ran
*           before; no reset needed)
*   up      continuation from code 0: one transient at full supply that walks the code 0, 1, ..
*           up, each code held after a 10 ns edge and sampled at the end of its hold
*   down    the same walk from code 15 down
*   power   a power-up per code: VDD ramps 0 -> @VDD@ V in @TRAMP@ s and holds, sampled at the end
* (the holds, the steps and the times of the samples, and the settling they leave room for:
* tcl/bench_opcheck.tcl)
* Why the walks are transients: a DC sweep of the code, or ops one after another, do not continue
* from the previous solution in ngspice on this circuit: the npn13G2's self-heating (VBIC)
* temperature limiter gets NaN at the first iteration from any non-zero start, and the op falls
* back to gmin stepping, which zeroes every node first (measured: every point of a `dc` over the
* code and every op without reset went through gmin stepping, at tt 27 C and ss -40 C). A
* transient continues from the previous time point by construction.
* The code: the code node CODEV is VCODE (the code, alter'ed per op and power-up) in series with
* VSTAIR (the walk: pwl of stair x k, stair = +1 up from code 0, -1 down from code 15, 0
* otherwise; its points lie 1 s later, beyond every run, but when the parameter woff is 0, in the
* walks, so its edges are no breakpoints of the power-ups). Each bit is a bench source that follows
* VDD (as the register's outputs do), set to the bit of the code at every integer value of CODEV
* and moving linearly between the bits of two neighbouring codes on an edge, so every bit that
* changes does so on the same edge.
* V1 and V2 are held at mid-supply (vcm/vdd x VDD) by sources that follow VDD.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
.param code=@CODE@ stair=0 vdd0=0 ticks=0 woff=1
.func ocbit(n,p) {floor(n/p)-2*floor(n/(2*p))}
* DC analyses use the dc value; the power-up's transient starts at vdd0 (0), the walks' at VDD
VDD VDD 0 dc @VDD@ pwl(0 {vdd0} @TRAMP@ @VDD@)
EV1 V1 0 VDD 0 @VCMFRAC@
EV2 V2 0 VDD 0 @VCMFRAC@
VCODE OCC0 0 dc {code}
VSTAIR CODEV OCC0 dc 0 pwl(@STAIR@)
@BITS@
* step control only (tcl/bench_opcheck.tcl opcheck_ticks): VTICK<k>'s pwl points are breakpoints
* no step may cross, dt apart over the first microseconds of a transient when ticks = k
@TICKS@
* gear, as the start-up bench: the end values of a transient are the op's, without the
* trapezoidal rule's alternate-sample ringing on the probe currents
.options method=gear noopiter
.control
set num_threads=1
set numdgt=10
@BODY@
echo "@@END"
.endc
.end
