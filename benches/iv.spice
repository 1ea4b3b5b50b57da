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
* vd: 0 at t = 0 (the op point), ramped to -@VDSTEP@ V at t = 1 s and on to +@VDSTEP@ V at 3 s
Vd D 0 PWL(0 0 1 -@VDSTEP@ 3 @VDSTEP@)
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=8
* One solve path per code. The code is altered on the parsed circuit (codelines altcode: the
* sources' dc values; no reset, so the deck and the kit libraries are parsed once), then one
* transient: its operating point at t = 0 (vd = 0) gives the op-point figures, and its quasi-static
* ramp of vd to -VDSTEP at t = 1 s and on to +VDSTEP at t = 3 s gives R12 as the central difference
* of (i1 - i2)/2 over those two points, the slope at the origin that a dc sweep's deriv gives at its
* middle point. The ramp is so slow (2 mV/s) that capacitive currents do not show (the same R12 to
* every printed digit with the ramp 100x slower), and the transient lands on both breakpoints
* exactly. Why not an op and a dc sweep: a dc sweep's first point starts with a plain Newton solve
* from the last analysis' node voltages, which walked from the last code into a wrong state (the
* reference at twice its current: extracted core, sf -40 C, codes 6..15) where no op came before it,
* and repeated a whole fresh solve after one; and at -40 C its 2nd and 3rd points fail their
* continuation whatever the step and are each solved from scratch again.
* noopiter: the transient's operating point goes straight to dynamic gmin stepping, which starts
* from zero node voltages and device states (ngspice cktop.c), so each code's state is the one a
* fresh op finds whatever the code before left (the flow notes: continuation across codes settled
* on a wrong state at cold corners). The plain first Newton solve it skips can get NaN from the
* npn13G2's temperature limiter and then fail every fallback (seen: sf_bcs_wcs -40 C, code 12, in
* the attempt-3 study). Set once: nothing here resets the circuit.
* reltol 1e-5: the ramp's points are continued from the op, and Newton closes in on this cell only
* linearly there; at the kit default (1e-3) R12 came out up to 3e-5 off the slope of a dc sweep at
* 1e-8 (tt 27 C, ss -40 C), at 1e-5 equal to every printed digit, for 3 % more iterations.
option noopiter reltol=1e-5
* vd0: the index of the op point (vd = 0, t = 0) in the transient's vectors
set vd0=0
foreach c @CODES@
@ALTCODE@
  tran 1 3 0 1
  let id=(i(E2)-i(E1))/2
  meas tran idm find id at=1
  meas tran idp find id at=3
  let g12=(idp-idm)/(2*@VDSTEP@)
  let r12=1/g12
  echo "@@RES g12_c$c $&g12"
  echo "@@RES r12_c$c $&r12"
  let isup=-i(VDD)[$vd0]
  let icm=-i(E1)[$vd0]-i(E2)[$vd0]
  echo "@@RES isupply_c$c $&isup"
  echo "@@RES icm_c$c $&icm"
@VECPROBES@
  destroy all
end
echo "@@END"
.endc
.end
