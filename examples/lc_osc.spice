* lc_osc.spice: an LC oscillator with dineg_top as its negative resistance. A parallel tank
* across V1-V2 (20 MHz, Q 10, tank loss Rp = 14 kOhm), the inductor split in two halves to a
* 0.6 V centre tap that holds the common mode, the cell at code 12, a kick to start it. A
* transient prints, with ngspice meas, the start-up (the envelope's growth rate and the frequency
* while the swing is small), the settled amplitude (peak of V1 - V2) in two later windows and the
* settled frequency, and the tank's own values.
*
* How to run it (from this folder, examples/, of the dineg tree):
*   export PDK_ROOT=/path/to/the/folder/that/holds/ihp-sg13g2    (e.g. /opt/pdk)
*   export PDK=ihp-sg13g2
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   ngspice -b lc_osc.spice
* It prints lines "RESULT <name> <value> <unit>" (about 15 s on one core). ngspice expands
* $PDK_ROOT in the .lib paths below; the .spiceinit loads the kit's PSP (OSDI) MOS models through
* $PDK, which must be ihp-sg13g2. The drop-in netlist is reached by a path relative to this
* deck's folder: move the deck and edit the .include line.
*
* It starts when the cell's negative conductance outweighs the tank loss, |R12| < Rp: code 12
* (R12 about -9.5 kOhm at tt 27 C) against 14 kOhm. Corner: the kit libraries at tt; other
* named corners: ss = mos_ss res_wcs hbt_wcs, ff = mos_ff res_bcs hbt_bcs, sf = mos_sf res_typ
* hbt_typ, fs = mos_fs res_typ hbt_typ (cap_typ throughout).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/dineg_top/dropin/dineg_top.spice
.temp 27

* The tank: f0, Q and its loss Rp set L = Rp/(Q w0) and C = 1/(w0^2 L). The cell adds its own
* capacitance across V1-V2, so the oscillation runs a little below f0. (ngspice's .param knows
* no pi: w0 = 2 pi f0 is written out.)
.param code=12 f0=20Meg q=10 rp=14k
.param w0={6.283185307179586*f0}
.param ltank={rp/(q*w0)}
.param ctank={1/(w0*w0*ltank)}

X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top
LA V1 CT {ltank/2}
LB CT V2 {ltank/2}
CTANK V1 V2 {ctank}
RP V1 V2 {rp}
* the centre tap holds the common mode at mid-rail (the cell has no common-mode path of its own)
VCT CT 0 0.6

* 1.2 V supply; the code bits from code (code = B0 + 2 B1 + 4 B2 + 8 B3)
VDD VDD 0 1.2
VSS VSS 0 0
VB0 B0 0 {1.2*(floor(code/1)-2*floor(code/2))}
VB1 B1 0 {1.2*(floor(code/2)-2*floor(code/4))}
VB2 B2 0 {1.2*(floor(code/4)-2*floor(code/8))}
VB3 B3 0 {1.2*(floor(code/8)-2*floor(code/16))}

* The kick: 20 uA for 10 ns from V2 into V1 puts about 35 mV across the tank; the oscillation
* grows from there (the operating point at t = 0 is a quiet, balanced one).
IKICK V2 V1 PULSE(0 20u 10n 1n 1n 10n 1)

.control
set num_threads=1
set numdgt=8
* 3.5 us, at most 0.5 ns a step (about 100 points a period): the amplitude settles to 0.1 %
* within about 2.5 us of the kick
tran 0.5n 3.5u 0 0.5n
let vdiff = v(V1) - v(V2)
* the start-up, while the swing is small (below 0.15 V peak, where the cell is within 1 % of its
* small-signal conductance): the growth rate of the envelope, ln(e2/e1) over the 0.2 us between
* two windows' peaks, and the frequency over 6 periods after 0.1 us
meas tran e1 max vdiff from=0.1u to=0.2u
meas tran e2 max vdiff from=0.3u to=0.4u
meas tran ts1 when vdiff=0 rise=1 td=0.1u
meas tran ts2 when vdiff=0 rise=7 td=0.1u
let growth = ln(e2/e1)/0.2e-6
let freq_start = 6/(ts2 - ts1)
* the settled amplitude: half the peak-to-peak of V1 - V2 in two windows (settled when they
* agree) and the frequency over 16 periods after 2.5 us
meas tran vmax1 max vdiff from=2.5u to=3u
meas tran vmin1 min vdiff from=2.5u to=3u
meas tran vmax2 max vdiff from=3u to=3.5u
meas tran vmin2 min vdiff from=3u to=3.5u
meas tran tz1 when vdiff=0 rise=1 td=2.5u
meas tran tz2 when vdiff=0 rise=17 td=2.5u
let amp1 = (vmax1 - vmin1)/2
let amp2 = (vmax2 - vmin2)/2
let freq = 16/(tz2 - tz1)
let lt = @LA[inductance] + @LB[inductance]
let ct = @CTANK[capacitance]
let rpt = @RP[resistance]
echo "RESULT growth $&growth 1/s (envelope growth at start-up)"
echo "RESULT freq_start $&freq_start Hz (at start-up)"
echo "RESULT amp_early $&amp1 V (peak of V1 - V2, 2.5..3 us)"
echo "RESULT amp $&amp2 V (peak of V1 - V2, 3..3.5 us)"
echo "RESULT freq $&freq Hz (settled)"
echo "RESULT ltank $&lt H"
echo "RESULT ctank $&ct F"
echo "RESULT rp $&rpt ohm"
.endc
.end
