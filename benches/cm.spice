* Common-mode range bench: R12 against the common mode of V1/V2, per code.
* V1 = Vcm + vd/2 and V2 = Vcm - vd/2 from ideal sources (bench only), as in benches/iv.spice; the
* cell has no common-mode path of its own, so the user's circuit sets Vcm and this bench asks how
* far from mid-rail it may lie. Per code (tcl/bench_cm.tcl writes the lines): two nested dc sweeps,
* vd over -@VDSTEP@, 0, +@VDSTEP@ V inside Vcm walked outward in steps from @VCM@ V, one up to the top
* of the range and one down to its bottom. Each sweep's first point is a fresh op (option noopiter:
* gmin stepping from zero, as benches/iv.spice does) and every later point continues from its
* neighbour (the last Vcm: never another code's state). R12 = 2 VDSTEP
* over the change of (i1 - i2)/2, the iv bench's central difference; i1, i2: the current the cell
* sources out of V1 and V2 at vd = 0 (i(E) is the current into the source's + node), the
* common-mode current a user's bias must sink.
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
option noopiter
@SWEEPS@
echo "@@END"
.endc
.end
