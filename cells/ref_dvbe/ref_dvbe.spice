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
