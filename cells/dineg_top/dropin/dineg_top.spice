* dineg_top: tunable floating negative resistor with its bias, IHP SG13G2, 1.2 V. Transistor view,
* drop-in: every subcircuit of the cell in one file. Written by `make dropin` (tcl/dropin.tcl) from
* cells/negres_core/negres_core.spice, cells/ref_dvbe/ref_dvbe.spice, cells/idac4/idac4.spice, cells/dineg_top/dineg_top.spice; do not edit.
*
* In a deck (ngspice 45 with the IHP SG13G2 kit 0.3.0):
*   .include <this folder>/dineg_top.spice
*   .lib cornerMOSlv.lib <mos>
*   .lib cornerRES.lib <res>
*   .lib cornerHBT.lib <hbt>
*   .lib cornerCAP.lib cap_typ
*   X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top
* with the kit's .spiceinit ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) in the deck's folder
* (it loads the PSP, r3_cmc and varactor models and puts the kit's model folder on the source path,
* so the .lib lines need no path) and PDK=ihp-sg13g2 in the environment. The corners: every MOS x RES
* x HBT triple of those files, 0..4 the named ones (the datasheet's), each with its index as the
* Verilog-A twin's parameter corner:
* index corner     mos     res      hbt
*    0  tt         mos_tt  res_typ  hbt_typ
*    1  ss         mos_ss  res_wcs  hbt_wcs
*    2  ff         mos_ff  res_bcs  hbt_bcs
*    3  sf         mos_sf  res_typ  hbt_typ
*    4  fs         mos_fs  res_typ  hbt_typ
*    5  tt_typ_wcs mos_tt  res_typ  hbt_wcs
*    6  tt_typ_bcs mos_tt  res_typ  hbt_bcs
*    7  tt_wcs_typ mos_tt  res_wcs  hbt_typ
*    8  tt_wcs_wcs mos_tt  res_wcs  hbt_wcs
*    9  tt_wcs_bcs mos_tt  res_wcs  hbt_bcs
*   10  tt_bcs_typ mos_tt  res_bcs  hbt_typ
*   11  tt_bcs_wcs mos_tt  res_bcs  hbt_wcs
*   12  tt_bcs_bcs mos_tt  res_bcs  hbt_bcs
*   13  ss_typ_typ mos_ss  res_typ  hbt_typ
*   14  ss_typ_wcs mos_ss  res_typ  hbt_wcs
*   15  ss_typ_bcs mos_ss  res_typ  hbt_bcs
*   16  ss_wcs_typ mos_ss  res_wcs  hbt_typ
*   17  ss_wcs_bcs mos_ss  res_wcs  hbt_bcs
*   18  ss_bcs_typ mos_ss  res_bcs  hbt_typ
*   19  ss_bcs_wcs mos_ss  res_bcs  hbt_wcs
*   20  ss_bcs_bcs mos_ss  res_bcs  hbt_bcs
*   21  ff_typ_typ mos_ff  res_typ  hbt_typ
*   22  ff_typ_wcs mos_ff  res_typ  hbt_wcs
*   23  ff_typ_bcs mos_ff  res_typ  hbt_bcs
*   24  ff_wcs_typ mos_ff  res_wcs  hbt_typ
*   25  ff_wcs_wcs mos_ff  res_wcs  hbt_wcs
*   26  ff_wcs_bcs mos_ff  res_wcs  hbt_bcs
*   27  ff_bcs_typ mos_ff  res_bcs  hbt_typ
*   28  ff_bcs_wcs mos_ff  res_bcs  hbt_wcs
*   29  sf_typ_wcs mos_sf  res_typ  hbt_wcs
*   30  sf_typ_bcs mos_sf  res_typ  hbt_bcs
*   31  sf_wcs_typ mos_sf  res_wcs  hbt_typ
*   32  sf_wcs_wcs mos_sf  res_wcs  hbt_wcs
*   33  sf_wcs_bcs mos_sf  res_wcs  hbt_bcs
*   34  sf_bcs_typ mos_sf  res_bcs  hbt_typ
*   35  sf_bcs_wcs mos_sf  res_bcs  hbt_wcs
*   36  sf_bcs_bcs mos_sf  res_bcs  hbt_bcs
*   37  fs_typ_wcs mos_fs  res_typ  hbt_wcs
*   38  fs_typ_bcs mos_fs  res_typ  hbt_bcs
*   39  fs_wcs_typ mos_fs  res_wcs  hbt_typ
*   40  fs_wcs_wcs mos_fs  res_wcs  hbt_wcs
*   41  fs_wcs_bcs mos_fs  res_wcs  hbt_bcs
*   42  fs_bcs_typ mos_fs  res_bcs  hbt_typ
*   43  fs_bcs_wcs mos_fs  res_bcs  hbt_wcs
*   44  fs_bcs_bcs mos_fs  res_bcs  hbt_bcs
*
* Conditions of use (datasheet/negres_core.md, section Conditions of use): VDD 1.2 V; the common mode of
* V1/V2 held at 0.6 V by the circuit around the cell (it has no common-mode path: a centre-tapped tank
* or a bias network that can sink each port's common-mode current); B0..B3 at 1.2 V logic, code = B0 + 2 B1
* + 4 B2 + 8 B3, code 0 turns the negative resistance off; R12 is the slope at the origin of the
* differential current (i1 - i2)/2 into V1 against V1 - V2.

*-------------------------------------------------------------------------------------------
* negres_core: cells/negres_core/negres_core.spice
*-------------------------------------------------------------------------------------------
* negres_core: Ercan's self-cascode floating negative resistor as a threshold-cancelling quad,
* IHP SG13G2, 1.2 V. This file is the schematic netlist and, expanded by tcl/netlist.tcl, the LVS
* source. Why this topology: cells/negres_core/explore.md (the design study) and design.md.
*
* Four self-cascode composites (top M1-M4 over bottom M5-M8) whose sources are not a shared tail
* but two low-impedance nodes that follow the inputs:
*   SA = V1 - VGS0   set by follower CF1 (M16/M17, gate V1) at a fixed current I0
*   SB = V2 - VGS0   set by follower CF2 (M18/M19, gate V2) at a fixed current I0
*   C1 = M1/M5  gate V1, source SB, drain NA (PMOS diode M9, mirrored by M10 into V1)
*   C2 = M2/M6  gate V1, source SB, drain V2
*   C3 = M3/M7  gate V2, source SA, drain NB (PMOS diode M11, mirrored by M12 into V2)
*   C4 = M4/M8  gate V2, source SA, drain V1
* With vd = V1 - V2 the gate-V1 composites see VGS0 + vd and the gate-V2 composites VGS0 - vd, so in
* the square law I1 = I2 = K/2 (Vov0 + vd)^2 and I3 = I4 = K/2 (Vov0 - vd)^2, and
*   i1 = I4 - I1 = -2 K Vov0 vd ,   i2 = I2 - I3 = +2 K Vov0 vd :
* exactly linear for |vd| < Vov0 (the squares cancel), i1 = -i2 by construction (floating).
* R12 = -1/(2 K Vov0) = -[8 K I0]^-1/2, K = kn a/(a+1) W/L of the composite (design.md).
*
* The followers are flipped voltage followers: a PMOS source (M14/M15) forces I0 into the
* follower's drain FA/FB, and the sink M20/M21 (gate driven from FA/FB through the level shifter
* M22/M23) takes whatever the composites at SA/SB return, so the follower current, and with it
* VGS0, stays I0 at every vd. The level shifter (biased at I0/2: M27 is half of M13, M24/M25 copy
* M26) lets FA sit one VGS above the sink's gate, which keeps the follower saturated while the
* sink works in triode at SA/SB of 30..150 mV.
* The FVF loop (FA -> GA -> SA -> FA) has three poles: MC1/MC2 (a MOS capacitor, 0.2 pF) in
* series with RZ1/RZ2 (rhigh, about 22 kohm with its contacts) make FA the dominant pole with a
* zero near 38 MHz that restores the phase margin (without them the loop oscillates near 135 MHz);
* MB1/MB2 (MOS capacitors, 0.1 pF, gate on the port, channel on SA/SB) carry V1/V2 onto SA/SB
* above the loop's bandwidth, so the quad keeps its conductance where the loop has run out of
* gain (without them |Z12| peaks by 3 dB near 180 MHz).
* Bias: I0 is drawn OUT of IBIAS by the DAC (PMOS diode M13); M14, M15 copy it, M27 half of it.
*
* Forward body bias (issue 13, attempt 3; cells/negres_core/explore.md, attempts.md): the six
* composites sit in an isolated p-well VBW (nBuLay under an nwell ring on VDD) held above VSS by
* the well-bias diode MDW (long NMOS, gate = drain = VBW) fed with I0/2 by M28. The well's
* forward bias (VBW - SA about 0.25 V at code 8 at -40 C, up to 0.57 V at code 15 hot) lowers the
* composites' threshold by 30..95 mV, most where the headroom is shortest (high codes, hot, slow
* NMOS: MDW's VGS grows with I0 and with the NMOS corner); the quad's cancellation is kept, every
* composite seeing the same well. That headroom pays for a lower K (wb 1.0 um, Vov0 +9.5 %),
* which brings the THD at -40 C inside 1 % at every corner.
*
* Named parameters: a = (W/L)top / (W/L)bottom of each composite; wb, lsc = W and L of the bottom
* device, so (W/L) in the R12 law is wb/lsc; wp, lpm = PMOS mirror loads; wbp, lbp = PMOS bias;
* wf, lf = FVF sinks; wls, lls = level shifters; wnb, lnb = their NMOS bias; wcc, lcc = loop
* compensation capacitor; lrz = length of the 0.5 um wide rhigh zero resistor; wcb, lcb = the
* port-to-source bootstrap capacitor; wdw, ldw = the well-bias diode (two fingers).
.subckt negres_core V1 V2 IBIAS VDD VSS
+ a=2 wb=1.0u lsc=1u wp=4u lpm=1u wbp=20u lbp=1u wf=32u lf=0.5u wls=1u lls=2u wnb=4u lnb=1u
+ wcc=4u lcc=4u lrz=6.66u wcb=3u lcb=2.5u wdw=1u ldw=2.5u
* cross composites (bulk: the isolated well VBW), gate V1, sources at SB
XM1  NA  V1 X1 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM5  X1  V1 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM2  V2  V1 X2 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM6  X2  V1 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* cross composites, gate V2, sources at SA
XM3  NB  V2 X3 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM7  X3  V2 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM4  V1  V2 X4 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM8  X4  V2 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* followers (composites of the same size): CF1 sets SA from V1, CF2 sets SB from V2
XM16 FA  V1 X5 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM17 X5  V1 SA VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
XM18 FB  V2 X6 VBW sg13_lv_nmos w={a*wb} l={lsc} ng=2
XM19 X6  V2 SB VBW sg13_lv_nmos w={wb}   l={lsc} ng=1
* FVF sinks and their level shifters
XM20 SA  GA  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM21 SB  GB  VSS VSS sg13_lv_nmos w={wf}  l={lf}  ng=8
XM22 VDD FA  GA  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM23 VDD FB  GB  VSS sg13_lv_nmos w={wls} l={lls} ng=1
XM24 GA  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM25 GB  NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
XM26 NBI NBI VSS VSS sg13_lv_nmos w={wnb} l={lnb} ng=1
* PMOS current mirrors (loads): ID1 -> V1, ID3 -> V2
XM9  NA  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM10 V1  NA VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM11 NB  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
XM12 V2  NB VDD VDD sg13_lv_pmos w={wp} l={lpm} ng=2
* bias: I0 out of IBIAS; I0 into each follower drain, I0/2 into the level-shifter bias diode
XM13 IBIAS IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM14 FA    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM15 FB    IBIAS VDD VDD sg13_lv_pmos w={wbp} l={lbp} ng=4
XM27 NBI   IBIAS VDD VDD sg13_lv_pmos w={wbp/2} l={lbp} ng=2
* well bias: I0/2 into the diode MDW, VBW = VGS(MDW)
XM28 VBW   IBIAS VDD VDD sg13_lv_pmos w={wbp/2} l={lbp} ng=4
XMDW VBW   VBW   VSS VSS sg13_lv_nmos w={wdw} l={ldw} ng=2
* FVF loop compensation (series RC from FA/FB to VSS) and the port-to-source bootstrap
XRZ1 FA  ZA  VSS rhigh w=0.5u l={lrz}
XRZ2 FB  ZB  VSS rhigh w=0.5u l={lrz}
XMC1 VSS ZA  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMC2 VSS ZB  VSS VSS sg13_lv_nmos w={wcc} l={lcc} ng=1
XMB1 SA  V1  SA  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
XMB2 SB  V2  SB  VSS sg13_lv_nmos w={wcb} l={lcb} ng=1
.ends negres_core

*-------------------------------------------------------------------------------------------
* ref_dvbe: cells/ref_dvbe/ref_dvbe.spice
*-------------------------------------------------------------------------------------------
* ref_dvbe: delta-Vbe bias reference for the floating negative resistor (dineg), IHP SG13G2.
* IREF SOURCES I_REF(T) = 0.6 uA * (1.2*PTAT(T) - 0.2*CTAT(T)) into the DAC's NMOS unit diode
* (tcl/law.tcl with alpha = 1.2; shapes of cells/negres_core/ilaw.md section 1). VDD = 1.2 V, VSS = 0.
* Hand analysis and measured tables: cells/ref_dvbe/design.md.  No ideal elements; every device is
* an X-call to a kit subcircuit (sg13_lv_nmos/pmos, npn13G2, rppd).
*
* PTAT core (same arrangement as benches/refshape.spice, so the shapes match the law):
*   XQ1 unit npn13G2 Nx=1 and XQ2 m=nq2 (=8) units, both diode-connected; XR1 rppd 0.5 x l1 (70 um)
*   under XQ2. XMPA/XMPB (mbr unit PMOS each) feed A and B; OTA1 forces V(A)=V(B), so each branch
*   carries IP = dVbe/R1 = 55.1 mV/35.7 kohm = 1.55 uA at 27 C.
* OTA1 / OTA2: NMOS-input 5-transistor OTAs (Vbe spans 0.55..0.77 V, no room for a PMOS pair). Each
*   input is a self-cascoded (composite) pair XMNk (long, w=win l=lin) + XMNkC (wide, w=wic l=lic):
*   the kit's lv NMOS has large DIBL even at L=10 um (gain ~30 as a single device); the composite
*   raises the OTA gain to ~45 dB with no extra bias and no extra headroom.
*   OTA1 load (mload units) runs at the branch PMOS current density, so its output sits at the same
*   Vsg as its diode side: no systematic offset, at every temperature (its tail is PTAT too).
*   OTA1 in+ = B, in- = A, out = VP (PTAT PMOS gate line).  OTA2 in+ = C, in- = A, out = VC.
* CTAT: XMPC (mctb units of w=wpc) drives XR2 rppd 0.5 x l2 (840 um) from VDD; OTA2 forces
*   V(C) = V(A) = Vbe1, so IC = Vbe1/R2 = 1.59 uA at 27 C.  XCC (mcomp PMOS caps, VC to VDD) is the
*   CTAT loop's compensation (its loop gain has gm_p*R2 ~ 7 in it; PM 57..69 deg).
* Bias: XMPN (mbias units of VP) -> XMNB diode NB; OTA tails XMT1 (mtail) / XMT2 (mtail2) mirror NB.
* Output mix at IREF:
*   XMPO: mptat/mbr = 7/15 of IP  -> +0.721 uA PTAT (1.2 x 0.6 uA)
*   XMPCC: mcc/mctb = 1/13 of IC into a self-cascoded NMOS diode (XMND + XMNDC), copied 1:1 by
*   XMNO + XMNOC, which SINKS 0.122 uA CTAT (0.2 x 0.6 uA) from IREF. The self-cascode keeps the
*   bottom devices at equal Vds (a plain NMOS mirror was 10..40 % off with its diode at 0.1..0.2 V).
*   Net I_REF = 0.600 uA at 27 C (tt), alpha = IP*7/15 / I_REF = 1.20.
* Start-up: XMSP (0.15/100 um, always on, ~60 nA) pulls S up; XMPS copies one VP unit into the
*   sense diode XMNS (NS); XMSN (msn = 2 units of NS) pulls S to ~15 mV once the reference runs
*   (it sinks 2x the PMOS unit current against XMSP's ~60 nA). While S is high, XMST / XMST2 pull VP and VC
*   down into NB, so the branch PMOS, the bias diode and both OTA tails all get current at once.
*   Running, XMST/XMST2 have Vgs = V(S) - V(NB) ~ -0.24 V: I_REF moves by <= 5.1e-4 with them present (ff, 125 C).
*   The sense diode is separate from NB so that the start-up current (into NB) cannot switch
*   itself off before the reference runs.
* Parameters: l1/l2 resistor lengths; nq2 area ratio; wpu/lpu PMOS unit, wpc CTAT PMOS unit width;
*   wnu/lnu NMOS unit; win/lin/wic/lic OTA composite input pair; wsb/lsb/wsc/lsc CTAT sink
*   self-cascode; mirror ratios (unit multiples) mbr, mptat, mctb, mcc, mcd, mco, mbias, mnb,
*   mtail, mload, mtail2, mload2; mcomp compensation caps; wst/wst2/lst/msn start-up.
.subckt ref_dvbe IREF VDD VSS l1=70u l2=840u nq2=8 wpu=0.5u lpu=10u wpc=1u wnu=1u lnu=10u win=2u lin=10u wic=10u lic=2u
+ mbr=15 mptat=7 mctb=13 mcc=1 mcd=1 mco=1 wsb=0.5u lsb=20u wsc=10u lsc=5u mbias=4 mnb=4 mtail=8 mload=4 mtail2=2 mload2=2 mcomp=4 wst=1u wst2=1u lst=1u msn=2
* PTAT core
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2 B B E2 VSS npn13G2 Nx=1 m={nq2}
XR1 E2 VSS VSS rppd w=0.5u l={l1}
XMPA A VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbr}
XMPB B VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbr}
* OTA1: in+ = B, in- = A, out = VP
XMN1 M1 B T1 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN1C D1 B M1 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XMN2 M2 A T1 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN2C VP A M2 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XML1 D1 D1 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload}
XML2 VP D1 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload}
XMT1 T1 NB VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m={mtail}
* CTAT: V(C) = V(A) across R2
XMPC C VC VDD VDD sg13_lv_pmos w={wpc} l={lpu} ng=1 m={mctb}
XR2 C VSS VSS rppd w=0.5u l={l2}
XMN3 M3 C T2 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN3C D2 C M3 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XMN4 M4 A T2 VSS sg13_lv_nmos w={win} l={lin} ng=1
XMN4C VC A M4 VSS sg13_lv_nmos w={wic} l={lic} ng=1
XML3 D2 D2 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload2}
XML4 VC D2 VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mload2}
XMT2 T2 NB VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m={mtail2}
XCC VDD VC VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m={mcomp}
* bias
XMPN NB VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mbias}
XMNB NB NB VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m={mnb}
* output mix
XMPO IREF VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m={mptat}
XMPCC ND VC VDD VDD sg13_lv_pmos w={wpc} l={lpu} ng=1 m={mcc}
XMND NDM ND VSS VSS sg13_lv_nmos w={wsb} l={lsb} ng=1 m={mcd}
XMNDC ND ND NDM VSS sg13_lv_nmos w={wsc} l={lsc} ng=1 m={mcd}
XMNO NOM ND VSS VSS sg13_lv_nmos w={wsb} l={lsb} ng=1 m={mco}
XMNOC IREF ND NOM VSS sg13_lv_nmos w={wsc} l={lsc} ng=1 m={mco}
* start-up
XMSP S VSS VDD VDD sg13_lv_pmos w=0.15u l=100u ng=1
XMPS NS VP VDD VDD sg13_lv_pmos w={wpu} l={lpu} ng=1 m=1
XMNS NS NS VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m=1
XMSN S NS VSS VSS sg13_lv_nmos w={wnu} l={lnu} ng=1 m={msn}
XMST VP S NB VSS sg13_lv_nmos w={wst} l={lst} ng=1
XMST2 VC S NB VSS sg13_lv_nmos w={wst2} l={lst} ng=1
.ends ref_dvbe

*-------------------------------------------------------------------------------------------
* idac4: cells/idac4/idac4.spice
*-------------------------------------------------------------------------------------------
* idac4: binary-weighted 4-bit current-steering DAC (current sink) with cascoded unit sinks,
* IHP SG13G2, 1.2 V single supply. Bias of the floating negative resistor (cells/negres_core):
*   I(IOUT) = code x I_LSB drawn OUT of IOUT (the core's IBIAS pin, a PMOS diode at VDD),
*   code = B0 + 2 B1 + 4 B2 + 8 B3,  I_LSB = the current sourced INTO IREF (cells/ref_dvbe).
* Schematic netlist and LVS source. Design note with hand analysis and measurements:
* cells/idac4/design.md.
*
* Parts and why:
*   MR        reference diode, drain = gate = IREF: one unit cell, the same device as every sink.
*   MU0..MU14 15 unit sinks (gate IREF) in binary groups, each group on its own drain node Si:
*             bit 0 MU0; bit 1 MU1-2; bit 2 MU3-6; bit 3 MU7-14. Every unit is always on
*             (current steering), so no unit leaves saturation, no gate node is recharged at a
*             code change, and a code change only moves the switches: glitch-small, fast.
*   MC0..MC3  cascode of each group (gate VC, w = 2^i wc, fingers of wc): holds every sink drain
*             Si at the reference diode's Vds (VGS of a unit at I_LSB), so the sinks copy MR
*             with no channel-length-modulation error (gain error) and I(IOUT) does not depend on
*             V(IOUT) (output resistance gm*ro^2). Without them the long unit still has
*             VA ~ 6 V: +5.7 % gain error and a 4 % change of I(IOUT) over 0.45..0.85 V.
*   MNB,MPB1,MPB2,MCB,MBB  cascode bias: MNB (a unit) copies I_LSB into the PMOS diode MPB1;
*             MPB2 returns it into the stack MCB (cascode replica, diode) over MBB (unit
*             diode), so VC = VGS(unit) + VGS(cascode replica): the cascode sources, and so the
*             sink drains, sit at VGS(unit) = V(IREF) at every corner and temperature.
*             Cost: 2 x I_LSB of supply current.
*   MSi/MDi   NMOS differential switch pair of bit i on the cascode drain Ti: MSi (gate Bi)
*             steers the group current to IOUT, MDi (gate BBi) dumps it to VDD. Full 0/1.2 V gate
*             swing: the on switch is in triode (mV drop), the off switch has Vgs < -0.3 V.
*             w = 2^i wsw (fingers of wsw): the same current density and drop in every bit,
*             and the gate feedthrough of the rising and falling bits nearly cancels at 7 <-> 8.
*   MPi/MNi   local inverter per bit (own transistors) making BBi = not Bi.
*
* Unit sizing rule (Pelgrom): sigma(I)/I = (gm/I) A_VT / sqrt(W L), A_VT = 3.9 mV um per device
* (kit mismatch model; 100-run MC of one device gave 3.6..4.0 mV um). Worst DNL is at 7 -> 8 with
* sigma = sqrt(15) sigma_u, so 3 sigma <= 0.5 LSB needs sigma_u <= 4.3 %. W/L = 1/8 (gm/I =
* 10.6 /V at 0.6 uA, moderate inversion) and W L = 8 um^2 give sigma_u = 1.4 %: keep
* W L >= 8 um^2 and W/L <= 1/8 (a lower W/L lowers gm/I, at the price of VGS and headroom).
*
* Named parameters: wu, lu = unit sink, reference diode and bias units; wc, lc = unit cascode
* (group i: 2^i fingers); kcb = width of the cascode replica MCB in unit cascodes (kcb > 1 lowers
* the sink Vds below V(IREF) for more compliance); wsw, lsw = unit switch (bit i: 2^i fingers);
* wpb, lpb = PMOS of the bias mirror; wpi, lpi / wni, lni = the bit inverters' PMOS / NMOS.
.subckt idac4 IREF IOUT B0 B1 B2 B3 VDD VSS
+ wu=1u lu=8u wc=1u lc=0.5u kcb=1 wsw=0.5u lsw=0.13u wpb=1u lpb=4u
+ wpl=0.3u wnl=1u wpi=0.6u wni=0.3u wph=2u wnh=0.15u lg=0.13u
* reference diode
XMR   IREF IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* unit sinks: bit 0 (1 unit)
XMU0  S0 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 1 (2 units)
XMU1  S1 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU2  S1 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 2 (4 units)
XMU3  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU4  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU5  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU6  S2 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* bit 3 (8 units)
XMU7  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU8  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU9  S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU10 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU11 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU12 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU13 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMU14 S3 IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* cascodes (gate VC) hold every sink drain at the reference diode's Vds
XMC0  T0 VC S0 VSS sg13_lv_nmos w={wc}   l={lc} ng=1
XMC1  T1 VC S1 VSS sg13_lv_nmos w={2*wc} l={lc} ng=2
XMC2  T2 VC S2 VSS sg13_lv_nmos w={4*wc} l={lc} ng=4
XMC3  T3 VC S3 VSS sg13_lv_nmos w={8*wc} l={lc} ng=8
* cascode bias: MNB copies I_LSB into the PMOS diode MPB1, MPB2 returns it into the stack
* MCB (cascode replica, gate = drain = VC) over MBB (unit diode): VC = VGS(unit) + VGS(cascode)
XMNB  PB IREF VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
XMPB1 PB PB VDD VDD sg13_lv_pmos w={wpb} l={lpb} ng=1
XMPB2 VC PB VDD VDD sg13_lv_pmos w={wpb} l={lpb} ng=1
XMCB  VC VC YB VSS sg13_lv_nmos w={kcb*wc} l={lc} ng=1
XMBB  YB YB VSS VSS sg13_lv_nmos w={wu} l={lu} ng=1
* switch pairs: MSi to IOUT when Bi = 1, MDi to VDD when Bi = 0
XMS0  IOUT BS0  T0 VSS sg13_lv_nmos w={wsw}   l={lsw} ng=1
XMD0  VDD  BB0 T0 VSS sg13_lv_nmos w={wsw}   l={lsw} ng=1
XMS1  IOUT BS1  T1 VSS sg13_lv_nmos w={2*wsw} l={lsw} ng=2
XMD1  VDD  BB1 T1 VSS sg13_lv_nmos w={2*wsw} l={lsw} ng=2
XMS2  IOUT BS2  T2 VSS sg13_lv_nmos w={4*wsw} l={lsw} ng=4
XMD2  VDD  BB2 T2 VSS sg13_lv_nmos w={4*wsw} l={lsw} ng=4
XMS3  IOUT BS3  T3 VSS sg13_lv_nmos w={8*wsw} l={lsw} ng=8
XMD3  VDD  BB3 T3 VSS sg13_lv_nmos w={8*wsw} l={lsw} ng=8
* bit drivers, make-before-break: the low-threshold inverter MPLi/MNLi (B -> BNi) and the buffer
* MPSi/MNSi (BNi -> BSi) drive the output switch; the high-threshold inverter MPHi/MNHi (B -> BBi)
* drives the dump switch. For vth_low < B < vth_high both gates are high, so the tail never floats.
XMPL0 BN0 B0  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL0 BN0 B0  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS0 BS0 BN0 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS0 BS0 BN0 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH0 BB0 B0  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH0 BB0 B0  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL1 BN1 B1  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL1 BN1 B1  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS1 BS1 BN1 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS1 BS1 BN1 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH1 BB1 B1  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH1 BB1 B1  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL2 BN2 B2  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL2 BN2 B2  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS2 BS2 BN2 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS2 BS2 BN2 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH2 BB2 B2  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH2 BB2 B2  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
XMPL3 BN3 B3  VDD VDD sg13_lv_pmos w={wpl} l={lg} ng=1
XMNL3 BN3 B3  VSS VSS sg13_lv_nmos w={wnl} l={lg} ng=1
XMPS3 BS3 BN3 VDD VDD sg13_lv_pmos w={wpi} l={lg} ng=1
XMNS3 BS3 BN3 VSS VSS sg13_lv_nmos w={wni} l={lg} ng=1
XMPH3 BB3 B3  VDD VDD sg13_lv_pmos w={wph} l={lg} ng=1
XMNH3 BB3 B3  VSS VSS sg13_lv_nmos w={wnh} l={lg} ng=1
.ends idac4

*-------------------------------------------------------------------------------------------
* dineg_top: cells/dineg_top/dineg_top.spice
*-------------------------------------------------------------------------------------------
* dineg_top: the tunable floating negative resistor with its bias, IHP SG13G2, 1.2 V.
* This file is the schematic netlist of the top cell (and, once laid out, its LVS source).
*
*   negres_core  the threshold-cancelling quad (cells/negres_core): R12 = -(8 K I0)^-1/2 between
*                V1 and V2; it draws I0 out of its IBIAS pin through its own PMOS bias diode
*   ref_dvbe     the npn13G2 delta-Vbe reference (cells/ref_dvbe): sources
*                I_LSB(T) = 0.6 uA (1.2 PTAT - 0.2 CTAT) into IREF, the law that holds R12 over
*                temperature (cells/negres_core/ilaw.md)
*   idac4        the binary current DAC (cells/idac4): its reference unit takes I_LSB at IREF and
*                its 1/2/4/8 units sink I0 = code x I_LSB out of the core's IBIAS, code =
*                B0 + 2 B1 + 4 B2 + 8 B3 (1.2 V logic)
*   cap_cmim     VDD decoupling, 2 x 25 x 25 um MIM (about 1.9 pF): it sits between Metal5 and
*                TopMetal1, over the blocks, and holds VDD against the DAC's switching and the
*                reference's start-up current
*
* Pins: V1 V2 (the negative resistor), VDD VSS (1.2 V supply), B0..B3 (the code, 1.2 V logic,
* from the serial tuning register cells/tune_reg, which the benches co-simulate in front of these
* pins). The common mode of V1/V2 is the user's circuit's to hold at mid-rail: the cell has no
* common-mode path of its own.
.subckt dineg_top V1 V2 VDD VSS B0 B1 B2 B3
XCORE V1 V2 IBIAS VDD VSS negres_core
XREF  IREF VDD VSS ref_dvbe
XDAC  IREF IBIAS B0 B1 B2 B3 VDD VSS idac4
XCDEC VDD VSS cap_cmim w=25u l=25u m=2
.ends dineg_top
