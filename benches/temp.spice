* Temperature bench: R12 at the origin at one DAC code, over temperature and over I0 laws
* (tcl/law.tcl): the mix I0 = I0REF * (a PTAT(T) + (1 - a) CTAT(T)) for every alpha a of the
* grid @AMIN@..@AMAX@ by @ASTEP@ and every alpha off it (@AEXTRA@), and the power law
* I0 = I0REF * (T/300.15 K)^n for every n of @NEXPS@. The deck computes PTAT and CTAT itself from
* the law's constants; the bench holds the I0 it echoes against the Tcl law. One deck per corner:
* the temperature is changed inside the run (option temp), which re-evaluates the PSP models
* exactly as a separate .temp run does (checked: R12 at -40 and 125 C equal to all printed digits).
* The alpha grid runs by continuation, the core alone with an ideal I0 having one operating point:
* I0 is linear in alpha, I0REF CTAT + alpha I0REF (PTAT - CTAT), so IB carries the first term and
* GA the second from the source VAL (its voltage is alpha), and one two-source dc sweep (vd inner,
* alpha outer) steps alpha from one sweep of vd to the next, each starting from the last solution;
* the I0 echoed is the one applied, read back from VAL's node. (A separate dc per alpha, each from
* a fresh op through gmin stepping, took 10x the time; its R12 were the same to the 6 printed
* digits but one unit of the last in 239 of 3280, the five corners' records unchanged.) The
* laws off the grid and the power laws each get a dc of their own, I0 altered on the ideal source.
* Each temperature's plots are destroyed once read, since ngspice slows down with every plot kept.
* R12 is taken as in benches/iv.spice: slope of the differential current (i1 - i2)/2 at vd = 0,
* from a sweep narrow enough to be linear but with the I-V bench's own step, so both agree: on the
* grid, the derivative at the middle point of each alpha's sweep of vd, vd = 0 (index @MID@ of each
* group of @NIN@, its quadratic through that point and its two neighbours in the group; the bench
* checks vd there and the group count).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
IB @IBP@ @IBN@ 0
GA @IBP@ @IBN@ AL 0 0
VAL AL 0 0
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
  * the alpha grid by continuation
  let ic=@I0REF@*ctat
  let ga=@I0REF@*(ptat-ctat)
  alter IB dc=ic
  alter GA gain=ga
  dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@ VAL @AMIN@ @AMAX@ @ASTEP@
  let id=(i(E2)-i(E1))/2
  let g=deriv(id)
  let al=v(AL)
  let vdx=v(D)
  let npts=length(g)
  echo "@@RES npts_t$t $&npts"
  let k=0
  foreach a @AGRID@
    let j=k*@NIN@+@MID@
    let gk=g[j]
    let r12=1/gk
    let vdk=vdx[j]
    let i0=ic+ga*al[j]
    echo "@@RES r12_t$t:a$a $&r12"
    echo "@@RES i0_t$t:a$a $&i0"
    echo "@@RES vd0_t$t:a$a $&vdk"
    let k=k+1
  end
  destroy all
  alter GA gain=0
  * the laws off the grid, each by a dc of its own
  foreach a @AEXTRA@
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
