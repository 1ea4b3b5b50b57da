* Mismatch Monte Carlo bench: zero-crossing offset of the differential current at one code, and
* R12 of each seed (the part-to-part spread of the resistance).
* The corner's _mismatch section gives every device its own Pelgrom draw (delvto, factuo, w, l),
* drawn anew at each reset. Per seed `setseed N` then `reset` reproduces the draw (rndseed and
* .options seed do not, see the flow notes). The offset is the vd where id = (i1 - i2)/2
* crosses zero, linearly interpolated by meas between sweep points; id is near-linear there,
* so the interpolation error is far below the printed digits. A seed without a crossing inside
* the sweep makes its meas fail, and the bench names the seed (@@SEED marks each block).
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
foreach s @SEEDS@
  setseed $s
  reset
  echo "@@SEED $s"
  dc Vd -@VDMAX@ @VDMAX@ @VDSTEP@
  let id=(i(E2)-i(E1))/2
  meas dc zc when id=0
  echo "@@RES zc_$s $&zc"
* R12 of the part: the slope at the origin, central difference over the sweep's points at +-1 step
  meas dc idlo find id at=-@VDSTEP@
  meas dc idhi find id at=@VDSTEP@
  let r12=2*@VDSTEP@/(idhi-idlo)
  echo "@@RES r12_$s $&r12"
  destroy all
end
echo "@@END"
.endc
.end
