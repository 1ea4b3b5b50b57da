* Transient THD bench: the differential current of the cell driven by a 1 MHz sine.
* V1 and V2 come from Vcm +/- vd/2 (ideal sources, bench only), vd = @VPK@ V peak. The measured
* signal is id = (i1 - i2)/2: the cell is a negative resistor driven by a voltage, so its
* distortion shows in its current. The code is set as in the I-V bench.
* The run settles @NSETTLE@ periods, then keeps exactly @NPER@ periods on a fixed step of
* 1/(@NPP@ f): `linearize` puts the kept window on that uniform grid, @NSAMP@ points (a power
* of 2). The window ends one step before the last period closes, so the grid holds whole
* periods and no sample twice (t_end = t_start + NPER/f - step). ngspice `fourier` over the
* same linearized waveform (its last period) is the independent THD the Tcl FFT is held to.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vd D 0 sin(0 @VPK@ @FREQ@)
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=12
* a step no larger than the grid, so linearize interpolates between close points only
tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@
let idt=(i(E2)-i(E1))/2
linearize idt
let nsamp=length(time)
echo "@@RES nsamp $&nsamp"
wrdata @WAVE@ idt
* harmonics 1..9 (nfreqs counts DC), as the Tcl FFT uses 2..9
set nfreqs=10
set fourgridsize=@NPP@
fourier @FREQ@ idt
* fourier names its vectors by a call counter: this deck makes one call, so they are thd11
* and fourier11 (rows frequency, magnitude, phase); a changed name stops the run (no such vector)
let thdf=thd11
echo "@@RES thd_fourier $&thdf"
let fmag=fourier11[1]
foreach h 1 2 3 4 5 6 7 8 9
  let fm=fmag[$h]
  echo "@@RES fmag$h $&fm"
end
echo "@@END"
.endc
.end
