* Operating points per DAC code, for the hand analysis (tcl/hand.tcl) and the Verilog-A
* parameters. Same conventions as benches/iv.spice: I0 an ideal source at IBIAS in the direction
* the cell asks (bench::ibias_nodes), V1/V2 from Vcm +/- vd/2. Per code: the op point of every
* device (the probe lines echo them), the supply current, the internal nodes of the quad (SA SB:
* the composites' sources; FA FB: the followers' drains; GA GB: the sinks' gates), R12 at the origin from a small DC sweep (differential and at each port).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
.param i0=1u
@DUT@
VDD VDD 0 @VDD@
IB @IBP@ @IBN@ {i0}
Vcm CM 0 @VCM@
Vd D 0 0
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=10
foreach c @CODES@
  alterparam i0={$c*@ILSB@}
  reset
  op
  let isup=-i(VDD)
  let vsa=v(xdut.SA)
  let vsb=v(xdut.SB)
  let vib=v(IB)
  let vfa=v(xdut.FA)
  let vfb=v(xdut.FB)
  let vga=v(xdut.GA)
  let vgb=v(xdut.GB)
  echo "@@RES isupply_c$c $&isup"
  echo "@@RES vsa_c$c $&vsa"
  echo "@@RES vsb_c$c $&vsb"
  echo "@@RES vib_c$c $&vib"
  echo "@@RES vfa_c$c $&vfa"
  echo "@@RES vfb_c$c $&vfb"
  echo "@@RES vga_c$c $&vga"
  echo "@@RES vgb_c$c $&vgb"
@PROBES@
* +-4 mV in 2 mV steps: the central difference at 0 is the slope at the origin
  dc Vd -0.004 0.004 0.002
  let idf=(i(E2)-i(E1))/2
  let i1=-i(E1)
  let mi2=i(E2)
  let gdf=deriv(idf)
  let g1=deriv(i1)
  let g2=deriv(mi2)
  meas dc g12 find gdf at=0
  meas dc g12p1 find g1 at=0
  meas dc g12p2 find g2 at=0
  echo "@@RES g12_c$c $&g12"
  echo "@@RES g12p1_c$c $&g12p1"
  echo "@@RES g12p2_c$c $&g12p2"
* the code's plots are read: destroyed, since ngspice slows down with every plot kept (results
* unchanged, 10 % of the run)
  destroy all
end
echo "@@END"
.endc
.end
