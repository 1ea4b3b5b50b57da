* Start-up bench on the top cell: VDD ramps from 0 to @VDD@ V in @TRAMP@ s (PWL) with the code
* bits tied to the supply or to ground (bench sources that follow VDD, as the register's outputs
* will), and I0 (the current the DAC sinks out of the core's IBIAS, probe vpi0) is written against
* time. The transient starts from the operating point at VDD = 0 (the PWL's value at t = 0), so
* the reference must leave its zero-current state by its own start-up circuit. The op at the
* source's dc value (@VDD@ V) gives the settled I0 the waveform must arrive at.
* V1 and V2 are held at mid-supply (vcm_frac x VDD) by sources that follow the ramp.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 dc @VDD@ pwl(0 0 @TRAMP@ @VDD@)
@BITS@
EV1 V1 0 VDD 0 @VCMFRAC@
EV2 V2 0 VDD 0 @VCMFRAC@
* gear integration: under the default trapezoidal rule the probe current into the DAC's diode
* flips between two values about 1 % apart on alternate samples (a solver artefact, not
* settling), which would read as a never-settling I0; with gear the end value is the op's
.options method=gear
.control
set num_threads=1
set numdgt=10
op
let i0dc=i(v.xdut.vpi0)
echo "@@RES i0_dc $&i0dc"
* the transients (tcl/bench_startup.tcl): a fine one over the settling and a coarse one over the
* whole window, or one fine transient over the whole window; each from the op at VDD = 0
@TRANS@
echo "@@END"
.endc
.end
