* Code change under signal: the top cell with its code driven by @DRIVER_WHAT@, a
* differential sine of @VPP@ V peak to peak at @FREQ@ Hz across V1-V2 about Vcm from ideal sources
* (bench only), and the code changed while it runs, each change at a positive peak of the sine
* (the largest current a switch has to carry over). vd and the differential current
* idf = (i1 - i2)/2 (the floating resistor's own; the ports' common-mode current is not R12's) are
* written against time (@WAVE@); tcl/bench_codeswitch.tcl holds the run through the register
* against the same run with the code on the pins, and each code's stretch against that code's DC
* I-V line, and reads B0..B3 at the end of each stretch.
* gear integration: see benches/load.spice.
@CORNERLIBS@
@INCLUDE@
@REGINC@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@DRIVER@
VD D 0 SIN(0 @VPK@ @FREQ@)
Vcm CM 0 @VCM@
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.options method=gear
.control
set num_threads=1
set numdgt=10
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let idf=(i(E2)-i(E1))/2
@MEAS@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(D) idf v(B0) v(B1) v(B2) v(B3)
echo "@@END"
.endc
.end
