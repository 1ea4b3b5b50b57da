* DAC bench (tcl/bench_dac.tcl): I0, the current the DAC sinks out of the core's IBIAS, at every
* code. The code is set by altering the bit sources (a fresh op per code, dac_walk) with no reset
* between codes, so that under a _mismatch section every code of one seed sees the same draw:
* `setseed` and `reset` start a seed, and only they draw anew. Two kinds of deck fill it:
*   the top cell (DUT: the probed copy of dineg_top, I0 through its probe vpi0; PORTS: V1 = V2 =
*     Vcm): the plain section's transfer, the nominal run of the split Monte Carlo and the
*     Monte Carlo on the whole top (-split 0). Their control lines start with option noopiter.
*   the split Monte Carlo's runs (DUT: every instance of the top in the top's order, the blocks
*     not simulated on ground only so they take their mismatch draws and nothing else; the
*     reference's output behind the 0 V probe VBREF, or in the DAC's runs the bench current
*     source IBREF at the seed's I_ref; the DAC's output held by the bench source VBOUT).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
@PORTS@
.control
set num_threads=1
set numdgt=10
@BODY@
echo "@@END"
.endc
.end
