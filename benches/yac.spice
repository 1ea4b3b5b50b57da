* Y12 bench: the differential admittance Y12 = id/vd against frequency, per DAC code.
* V1 = Vcm + vd/2 and V2 = Vcm - vd/2 from ideal sources (bench only), as in benches/ac.spice: the
* common mode is held at mid-rail, AC 1 on vd, and id = (i1 - i2)/2 is the differential current,
* so Re Y12 at low frequency is 1/R12 (negative) and any common-mode current stays out of it.
* Per code: the op at vd = 0 (V1 = V2 = Vcm) gives the current each port sources, then the ac
* sweep gives Y12, written to y12-c<code>.raw (frequency, Re Y12, Im Y12); tcl/bench_yac.tcl
* checks each file and writes it out as y12-c<code>.dat.
* The code: the bias lines (the top's B0..B3, or an ideal I0 for the core alone; tcl/bench.tcl codelines).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 @VCM@
Vd D 0 dc 0 ac 1
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* The code is altered on the parsed circuit (codelines altcode, no reset: the kit libraries are
* parsed once). noopiter: every op (the op analysis and the one the ac analysis solves first)
* goes straight to gmin stepping from zero node voltages, so no code starts from the state the
* code before left (benches/iv.spice says why). The two ops of a code start from the same place
* by the same path, so the op's port currents belong to the ac's operating point.
option noopiter
foreach c @CODES@
@ALTCODE@
  op
* i(E) is the current into the source's + node: the current the cell sources out of its pin
  let icm1=i(E1)
  let icm2=i(E2)
  echo "@@RES icm1_c$c $&icm1"
  echo "@@RES icm2_c$c $&icm2"
  ac dec @PPD@ @FSTART@ @FSTOP@
* the current into the cell at V1 is -i(E1), at V2 -i(E2)
  let y12=(i(E2)-i(E1))/2
  let re_y12=real(y12)
  let im_y12=imag(y12)
  wrdata y12-c{$c}.raw re_y12 im_y12
  let npoints=length(re_y12)
  echo "@@RES npoints_c$c $&npoints"
  destroy all
end
echo "@@END"
.endc
.end
