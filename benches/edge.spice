* Edge sweep for the Verilog-A fit (tcl/va.tcl, lsedge): the port currents along V1 with V2 held.
* V1 and V2 from two independent ideal sources (bench only): per code and per V2 of the list, two
* DC sweeps of V1 from @V1MID@ V, one up to @V1HI@ V and one down to @V1LO@ V in @V1STEP@ V steps,
* the current into the cell at each port (i1 = -i(V1s), i2 = -i(V2s)) written to
* edge_c<code>_k<index of V2>_up.dat and _dn.dat (v1 i1 v1 i2). Run on the core alone (an ideal I0).
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
V1s V1 0 0
V2s V2 0 0
.control
set num_threads=1
set numdgt=10
set wr_vecnames
* each sweep's first point a fresh op (gmin stepping from zero, benches/iv.spice says why), at
* V1 = @V1MID@ V, away from the rails
option noopiter
foreach c @CODES@
@ALTCODE@
  let k=0
  foreach v2 @V2LIST@
    alter V2s dc=$v2
    dc V1s @V1MID@ @V1HI@ @V1STEP@
    let i1=-i(V1s)
    let i2=-i(V2s)
    wrdata edge_c{$c}_k{$&k}_up.dat i1 i2
    dc V1s @V1MID@ @V1LO@ -@V1STEP@
    let i1=-i(V1s)
    let i2=-i(V2s)
    wrdata edge_c{$c}_k{$&k}_dn.dat i1 i2
    let k=k+1
  end
end
echo "@@END"
.endc
.end
