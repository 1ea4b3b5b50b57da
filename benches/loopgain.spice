* Loop-gain bench of the npn13G2 reference ref_dvbe alone (tcl/bench_loopgain.tcl). The cell drives
* its load, the DAC's reference diode (idac4's XMR: sg13_lv_nmos w=@LOADW@ l=@LOADL@, drain = gate =
* IREF, behind the 0 V probe VIR), from a @VDD@ V supply. The cell included is the bench copy
* @CELL@, written into the run folder from the committed netlist: each loop is broken at its OTA's
* output net N, the OTA's output devices moved onto N_lgd, with Tian's probe between the two names:
*   VLG<loop> N_lgd N dc 0 ac 0     series 0 V source (voltage injection, and the current it carries)
*   ILG<loop> VSS N dc 0 ac 0       shunt current source into the gate side (current injection)
* Ideal elements stand in the bench copy only, never in the cell. With both at ac 0 the loop is
* closed as drawn, so a loop not being measured runs closed. One op, then per loop two AC runs:
*   1. VLG ac 1:  Tv = -v(N_lgd)/v(N)                     (voltage return ratio)
*   2. ILG ac 1:  Ti = -i(VLG)/(1 + i(VLG))               (current return ratio)
*   T = (Tv Ti - 1)/(Tv + Ti + 2)                         (Middlebrook's combination)
* written as frequency, |T| (dB), phase of T (deg, continuous from the first point) to
* loop_<loop>.dat; the bench reads DC gain, unity-gain frequency, phase and gain margin from it.
@CORNERLIBS@
.include @CELL@
.temp @TEMP@
VDD VDD 0 dc @VDD@
@REF@
VIR IREF IRD 0
XMR IRD IRD 0 0 sg13_lv_nmos w=@LOADW@ l=@LOADL@ ng=1
.control
set num_threads=1
set numdgt=10
set wr_singlescale
op
let lgiref=i(vir)
echo "@@RES i_ref $&lgiref"
let lgvref=v(IREF)
echo "@@RES v_iref $&lgvref"
@LOOPS@
echo "@@END"
.endc
.end
