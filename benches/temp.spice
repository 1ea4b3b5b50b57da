* Temperature bench: R12 at the origin at one DAC code, over temperature and over I0 laws
* I0 = code * I_LSB * (T/300.15 K)^n. One deck per corner: the temperature is changed inside
* the run (option temp), which re-evaluates the PSP models exactly as a separate .temp run does
* (checked: R12 at -40 and 125 C equal to all printed digits). I0 is altered on the ideal source
* directly, so no reset is needed between points; each point's plot is destroyed once read, since
* ngspice slows down with every plot kept (5.6 s against 2.5 s for 8 x 62 points).
* R12 is taken as in benches/iv.spice: slope of the differential current (i1 - i2)/2 at vd = 0,
* from a sweep narrow enough to be linear but with the I-V bench's own step, so both agree.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
IB @IBP@ @IBN@ 0
Vcm CM 0 @VCM@
Vd D 0 0
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=8
foreach t @TEMPS@
  option temp=$t
  foreach n @NEXPS@
    let i0=@I0REF@*((273.15+$t)/300.15)^$n
    alter IB dc=$&i0
    dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
    let id=(i(E2)-i(E1))/2
    let g=deriv(id)
    meas dc g12 find g at=0
    let r12=1/g12
    echo "@@RES r12_t$t:n$n $&r12"
    echo "@@RES i0_t$t:n$n $&i0"
    destroy all
  end
end
echo "@@END"
.endc
.end
