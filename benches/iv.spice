* I-V bench: R12 at the origin and supply current, per DAC code.
* V1 and V2 are driven from Vcm +/- vd/2 by two ideal sources (bench only). The sources hold the
* common mode at mid-rail; R12 is taken from the differential current (i1 - i2)/2, so whatever
* common-mode current the cell draws (its mismatch, ideally zero) lands in the sources and is
* reported as icm, and does not enter R12. The code is set by the bias lines (tcl/bench.tcl codelines): on
* the top cell, logic-level sources on B0..B3, so isupply counts the whole top (core, reference,
* DAC); on the core alone (-dut core), an ideal I0 at IBIAS drawn from VDD as the DAC draws it.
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
foreach c @CODES@
  @SETCODE@
  reset
  * noopiter (after the reset, which drops it): each op goes straight to gmin stepping. The plain
  * first Newton solve of the top (npn13G2 with self-heating) can get NaN from the device's
  * temperature limiter and then fail every fallback (seen: sf_bcs_wcs -40 C, code 12, in the
  * attempt-3 study); skipping it reaches that point and gives the same records elsewhere
  option noopiter
  op
  let isup=-i(VDD)
  let icm=-i(E1)-i(E2)
  echo "@@RES isupply_c$c $&isup"
  echo "@@RES icm_c$c $&icm"
@OPPROBES@
  dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
  let id=(i(E2)-i(E1))/2
  let g=deriv(id)
  meas dc g12 find g at=0
  let r12=1/g12
  echo "@@RES g12_c$c $&g12"
  echo "@@RES r12_c$c $&r12"
end
echo "@@END"
.endc
.end
