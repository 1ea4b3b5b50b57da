* Temperature bench: R12 at the origin at one DAC code, over temperature and over I0 laws
* (tcl/law.tcl): the mix I0 = I0REF * (a PTAT(T) + (1 - a) CTAT(T)) for every alpha a of
* @ALPHAS@, and the power law I0 = I0REF * (T/300.15 K)^n for every n of @NEXPS@. The deck
* computes PTAT and CTAT itself from the law's constants; the bench holds the I0 it echoes
* against the Tcl law. One deck per corner: the temperature is changed inside the run (option
* temp), which re-evaluates the PSP models exactly as a separate .temp run does (checked: R12 at
* -40 and 125 C equal to all printed digits). I0 is altered on the ideal source directly, so no
* reset is needed between points; each point's plot is destroyed once read, since ngspice slows
* down with every plot kept (5.6 s against 2.5 s for 8 x 62 points).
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
  * the law's shapes at this temperature (x = T - 27 C): rppd R(T)/R(27), PTAT, CTAT
  let x=($t)-27
  let rn=1+@RTC1@*x+@RTC2@*x*x
  let ptat=(273.15+($t))/@T0K@*(1+@DTC1@*x)/rn
  let ctat=(1+@VS1@*x+@VS2@*x*x)/rn
  echo "@@RES ptat_t$t $&ptat"
  echo "@@RES ctat_t$t $&ctat"
  foreach a @ALPHAS@
    let i0=@I0REF@*(($a)*ptat+(1-($a))*ctat)
    alter IB dc=$&i0
    dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
    let id=(i(E2)-i(E1))/2
    let g=deriv(id)
    meas dc g12 find g at=0
    let r12=1/g12
    echo "@@RES r12_t$t:a$a $&r12"
    echo "@@RES i0_t$t:a$a $&i0"
    destroy all
  end
  foreach n @NEXPS@
    let i0=@I0REF@*((273.15+($t))/@T0K@)^($n)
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
