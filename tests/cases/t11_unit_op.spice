* test deck: the DAC's unit device as its reference diode runs it, diode-connected at I_LSB,
* for gm/ID in the Pelgrom estimate of tests/test_11_bias.tcl (dac_mismatch_against_pelgrom)
@LIBS@
.temp 27
XM1 D D 0 0 sg13_lv_nmos w=@W@ l=@L@ ng=1
ID 0 D @I@
.control
set num_threads=1
set numdgt=8
op
let gm=@n.xm1.nsg13_lv_nmos[gm]
let id=@n.xm1.nsg13_lv_nmos[ids]
echo "@@RES gm $&gm"
echo "@@RES id $&id"
echo "@@END"
.endc
.end
