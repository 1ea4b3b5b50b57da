* I-V sweep for the agreement of the views (tcl/bench_agree.tcl): the same deck drives the
* transistors and the Verilog-A view. Conventions of benches/iv.spice: V1 = Vcm + vd/2,
* V2 = Vcm - vd/2 from ideal sources, the code set by the bias lines (the top's B0..B3; tcl/bench.tcl
* codelines), the same for both views.
* Per code: the DC sweep of vd,
* i1 and the differential current idf = (i1 - i2)/2 written to iv_c<code>.dat (vd i1 vd idf), and the slope at the origin at each port (i1 and -i2 against vd)
* and differentially ((i1 - i2)/2), and the supply current (into VDD) at the origin.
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
set numdgt=10
set wr_vecnames
* The code is altered on the parsed circuit (codelines altcode), not by alterparam and a reset,
* which re-parsed the deck and the kit libraries once per code. noopiter: each sweep's first point
* (and any point whose continuation fails, at -40 C the 2nd and 3rd) goes straight to gmin
* stepping from zero node voltages and device states, so no code starts from the state the code
* before left (a plain Newton solve from there walked into a wrong state: extracted core, sf -40 C,
* tcl/bench.tcl codelines). Against alterparam and a reset per code at all 15 named points:
* view_agreement the same to every digit, the curves within 8e-6 % of full scale.
option noopiter
foreach c @CODES@
@ALTCODE@
  dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
  let i1=-i(E1)
  let mi2=i(E2)
  let idf=(i1+mi2)/2
  let g1=deriv(i1)
  let g2=deriv(mi2)
  let gdf=deriv(idf)
  meas dc g12p1 find g1 at=0
  meas dc g12p2 find g2 at=0
  meas dc g12 find gdf at=0
  let isup=-i(VDD)
  meas dc isupply find isup at=0
  echo "@@RES g12p1_c$c $&g12p1"
  echo "@@RES g12p2_c$c $&g12p2"
  echo "@@RES g12_c$c $&g12"
  echo "@@RES isupply_c$c $&isupply"
  wrdata iv_c{$c}.dat i1 idf
end
echo "@@END"
.endc
.end
