* test deck: the operating point of the committed reference ref_dvbe (not the loop-gain bench's
* broken copy) with the DAC's reference diode as its load, for the hand product of the PTAT loop's
* DC gain in tests/test_12_ref.tcl (lg_hand_dc_gain): OTA1's output side (composite XMN2 bottom +
* XMN2C top, load XML2), the PTAT branch PMOS XMPB and the voltage across R1 (node E2).
@LIBS@
.include @CELL@
.temp @TEMP@
VDD VDD 0 dc @VDD@
Xref IREF VDD 0 ref_dvbe
XMR IREF IREF 0 0 sg13_lv_nmos w=@LOADW@ l=@LOADL@ ng=1
.control
set num_threads=1
set numdgt=10
op
let x=@n.xref.xmn2.nsg13_lv_nmos[gm]
echo "@@RES gm1 $&x"
let x=@n.xref.xmn2.nsg13_lv_nmos[gds]
echo "@@RES gds1 $&x"
let x=@n.xref.xmn2c.nsg13_lv_nmos[gm]
echo "@@RES gm2 $&x"
let x=@n.xref.xmn2c.nsg13_lv_nmos[gmb]
echo "@@RES gmb2 $&x"
let x=@n.xref.xmn2c.nsg13_lv_nmos[gds]
echo "@@RES gds2 $&x"
let x=@n.xref.xml2.nsg13_lv_pmos[gds]
echo "@@RES gdsl $&x"
let x=@n.xref.xmpb.nsg13_lv_pmos[gm]
echo "@@RES gmp $&x"
let x=@n.xref.xmpb.nsg13_lv_pmos[ids]
echo "@@RES ip $&x"
let x=v(xref.e2)
echo "@@RES ve2 $&x"
echo "@@END"
.endc
.end
