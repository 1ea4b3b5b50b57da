* Temperature bench on the top cell: R12 at the origin and I0 at one code over temperature, with
* the reference and the DAC making I0 (tcl/bench_temp.tcl, -dut top). One deck per corner: the
* temperature is changed inside the run (option temp), which re-evaluates every model as a
* separate .temp run does (checked on the core: R12 equal to all printed digits). Each point
* starts from the last one's solution; its plots are destroyed once read.
* R12 is taken as in benches/iv.spice: slope of (i1 - i2)/2 at vd = 0 from a narrow sweep.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vd D 0 0
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=8
foreach t @TEMPS@
  option temp=$t
  op
  let i0x=i(v.xdut.vpi0)
  echo "@@RES i0_t$t $&i0x"
  dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
  let id=(i(E2)-i(E1))/2
  let g=deriv(id)
  meas dc g12 find g at=0
  let r12=1/g12
  echo "@@RES r12_t$t $&r12"
  destroy all
end
echo "@@END"
.endc
.end
