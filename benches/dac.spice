* DAC bench on the top cell: I0, the current the DAC sinks out of the core's IBIAS (probe vpi0),
* at every code, with V1 = V2 = Vcm. The code is set by altering the bit sources (a fresh op per
* code, tcl/bench_dac.tcl dac_walk) with no reset between codes, so that under a
* _mismatch section every code of one seed sees the same draw: `setseed` and `reset` start a
* seed, and only they draw anew.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
V1 V1 0 @VCM@
V2 V2 0 @VCM@
.control
set num_threads=1
set numdgt=10
@BODY@
echo "@@END"
.endc
.end
