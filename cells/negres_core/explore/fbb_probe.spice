* Attempt-3 PROBE (issue 13, explore.md): not a circuit to build. Today's quad with the six
* composites (M1-M8, M16-M19) in an isolated p-well held 0.5 V above VSS by an ideal source
* (probe_wellbias, below): the forward body bias lowers their threshold by 60..85 mV (ss 125 C),
* which is the
* headroom the hot slow-NMOS corners are short of. fbb_iso and fbb_lowk are the buildable versions.
* ibias: out
.subckt negres_core V1 V2 IBIAS VDD VSS
+ a=2 wb=1.2u lsc=1u wp=4u lpm=1u wbp=20u lbp=1u wf=32u lf=0.5u wls=1u lls=2u wnb=4u lnb=1u
+ wcc=4u lcc=4u lrz=6.66u wcb=3u lcb=2.5u vbw=0.5
* cross composites, gate V1, sources at SB
XM1 NA V1 X1 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM5 X1 V1 SB VBW sg13_lv_nmos w={wb} l={lsc} ng=1
XM2 V2 V1 X2 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM6 X2 V1 SB VBW sg13_lv_nmos w={wb} l={lsc} ng=1
* cross composites, gate V2, sources at SA
XM3 NB V2 X3 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM7 X3 V2 SA VBW sg13_lv_nmos w={wb} l={lsc} ng=1
XM4 V1 V2 X4 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM8 X4 V2 SA VBW sg13_lv_nmos w={wb} l={lsc} ng=1
* followers (composites of the same size): CF1 sets SA from V1, CF2 sets SB from V2
XM16 FA V1 X5 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM17 X5 V1 SA VBW sg13_lv_nmos w={wb} l={lsc} ng=1
XM18 FB V2 X6 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM19 X6 V2 SB VBW sg13_lv_nmos w={wb} l={lsc} ng=1
* FVF sinks and their level shifters
XM20 SA  GA  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM21 SB  GB  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM22 VDD FA  GA  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM23 VDD FB  GB  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM24 GA  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM25 GB  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM26 NBI NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
* PMOS current mirrors (loads): ID1 -> V1, ID3 -> V2
XM9  NA  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=1
XM10 V1  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=1
XM11 NB  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=1
XM12 V2  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=1
* bias: I0 out of IBIAS; I0 into each follower drain, I0/2 into the level-shifter bias diode
XM13 IBIAS IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM14 FA    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM15 FB    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM27 NBI   IBIAS VDD VDD sg13_lv_pmos w={wbp/2} l={lbp} ng=2
* FVF loop compensation (series RC from FA/FB to VSS) and the port-to-source bootstrap
XRZ1 FA  ZA  VSS rhigh w=0.5u l={lrz}
XRZ2 FB  ZB  VSS rhigh w=0.5u l={lrz}
XMC1 VSS ZA  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMC2 VSS ZB  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMB1 SA  V1  SA  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
XMB2 SB  V2  SB  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
XVBW VBW VSS probe_wellbias v={vbw}
.ends negres_core
* the probe's ideal well bias, kept in a subckt of its own (a cell holds kit devices only)
.subckt probe_wellbias P N v=0.5
VW P N {v}
.ends probe_wellbias
