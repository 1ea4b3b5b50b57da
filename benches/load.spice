* Serial-load bench: the top cell with its code on B0..B3 driven by the tuning register tune_reg
* (d_cosim of cells/tune_reg/tune_reg.v between 1.2 V bridges, cells/tune_reg/tune_reg_cosim.spice)
* and the register driven by a serial master (SDI, SCLK, LOAD, RSTN; tcl/reg.tcl): after the
* power-up reset, each word is shifted in and loaded, the cell settles, and R12 is read at the
* origin as on the I-V bench: vd held at -2 mV, then +2 mV, with V1 = Vcm + vd/2 and
* V2 = Vcm - vd/2 from ideal sources (bench only); R12 = 4 mV / (change of each port's current,
* and of the differential current). The currents are averaged over the two halves of each
* hold (tcl/bench_load.tcl holds them to one another: settled) and B0..B3 are read at the end
* of each word's window.
* gear integration: the trapezoidal rule rings the held currents by a few 0.1 % at the step
* the window takes (a solver artefact, not settling); with gear each held level is the op's.
@CORNERLIBS@
@INCLUDE@
@REGINC@
.temp @TEMP@
@DUT@
Xreg SDI SCLK LOAD RSTN B0 B1 B2 B3 tune_reg
VDD VDD 0 @VDD@
@STIM@
VD D 0 PWL(@VDPWL@)
Vcm CM 0 @VCM@
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.options method=gear
.control
set num_threads=1
set numdgt=10
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let i1=-i(E1)
let mi2=i(E2)
let idf=(i1+mi2)/2
let i0t=i(v.xdut.vpi0)
@MEAS@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(SDI) v(SCLK) v(LOAD) v(RSTN) v(B0) v(B1) v(B2) v(B3) i0t
echo "@@END"
.endc
.end
