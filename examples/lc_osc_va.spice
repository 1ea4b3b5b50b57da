* lc_osc_va.spice: the Verilog-A twin of lc_osc.spice: the same oscillator with the cell's
* Verilog-A view (dineg_top_va), which needs no kit library. A parallel tank across V1-V2 (20 MHz,
* Q 10, tank loss Rp = 14 kOhm), the inductor split in two halves to a 0.6 V centre tap that holds
* the common mode, the cell at code 12, the same kick. It prints the start-up only: the growth
* rate of the envelope and the frequency while the swing is small, the figures lc_osc.spice
* prints under the same names.
*
* Why no amplitude: the twin is fitted to the transistor view's DC curve over +-250 mV (the
* agreement row) and beyond that its differential current keeps rising almost linearly (at code 12,
* tt 27 C: -52 uA at 0.5 V where the transistors give -38 uA and fold back). It never compresses to
* the tank's 14 kOhm, so an oscillator on it grows without bound (past 1e27 V in 3 us). The
* settled amplitude comes from the transistor view only (lc_osc.spice).
*
* How to run it (from this folder, examples/, of the dineg tree):
*   (cd ../cells/dineg_top/dropin && openvaf dineg_top_va.va -o dineg_top_va.osdi)   (once)
*   ngspice -b lc_osc_va.spice
* It prints lines "RESULT <name> <value> <unit>". The drop-in wrapper and the compiled model are
* reached by paths relative to this deck's folder (the .include line and pre_osdi below): move the
* deck and edit both. With the kit's .spiceinit beside it (as for the transistor deck), PDK must be
* ihp-sg13g2 or its model loads print errors; the twin itself uses none of them.
*
* Corner: the wrapper's parameter corner (0..44: 0..4 = tt ss ff sf fs, then the other triples as
* the wrapper's header lists them); dtemp: an offset (C) from the
* circuit temperature .temp. The twin has the core's port and internal capacitances, not the
* decoupling capacitor or the bias's dynamics (the drop-in's header).
.include ../cells/dineg_top/dropin/dineg_top_va.spice
.temp 27

* The tank: f0, Q and its loss Rp set L = Rp/(Q w0) and C = 1/(w0^2 L). The cell adds its own
* capacitance across V1-V2, so the oscillation runs a little below f0. (ngspice's .param knows
* no pi: w0 = 2 pi f0 is written out.)
.param code=12 f0=20Meg q=10 rp=14k
.param w0={6.283185307179586*f0}
.param ltank={rp/(q*w0)}
.param ctank={1/(w0*w0*ltank)}

X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0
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
pre_osdi ../cells/dineg_top/dropin/dineg_top_va.osdi
set num_threads=1
set numdgt=8
* 0.5 us, at most 0.5 ns a step (about 100 points a period): the start-up only (see above)
tran 0.5n 0.5u 0 0.5n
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
let lt = @LA[inductance] + @LB[inductance]
let ct = @CTANK[capacitance]
let rpt = @RP[resistance]
echo "RESULT growth $&growth 1/s (envelope growth at start-up)"
echo "RESULT freq_start $&freq_start Hz (at start-up)"
echo "RESULT ltank $&lt H"
echo "RESULT ctank $&ct F"
echo "RESULT rp $&rpt ohm"
.endc
.end
