* active_load_va.spice: the Verilog-A twin of active_load.spice: the same circuit and sweep with the
* cell's Verilog-A view (dineg_top_va), which needs no kit library. A resistor R across V1-V2 with
* the cell in parallel; a small differential DC sweep about a 0.6 V common mode prints R12 of the
* cell (the slope at the origin of its differential current), the resistance of the parallel
* combination R || R12 and the combination the hand formula R R12 / (R + R12) gives.
*
* How to run it (from this folder, examples/, of the dineg tree):
*   (cd ../cells/dineg_top/dropin && openvaf dineg_top_va.va -o dineg_top_va.osdi)   (once)
*   ngspice -b active_load_va.spice
* It prints lines "RESULT <name> <value> <unit>". The drop-in wrapper and the compiled model are
* reached by paths relative to this deck's folder (the .include line and pre_osdi below): move the
* deck and edit both. With the kit's .spiceinit beside it (as for the transistor deck), PDK must be
* ihp-sg13g2 or its model loads print errors; the twin itself uses none of them.
*
* Corner: the wrapper's parameter corner (0..44: 0..4 = tt ss ff sf fs, then the other triples as
* the wrapper's header lists them), the model's fit at those kit sections; dtemp: an offset (C) from the circuit temperature .temp.
.include ../cells/dineg_top/dropin/dineg_top_va.spice
.temp 27

* code: 0..15 on B0..B3 at 1.2 V logic (code = B0 + 2 B1 + 4 B2 + 8 B3); rload: R across V1-V2
.param code=8 rload=20k

* the cell; the resistor R and the drive meet it at P1/P2, through the ammeters VA1/VA2 that read
* the current into the cell at V1 and at V2
X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0
VA1 P1 V1 0
VA2 P2 V2 0
RLOAD P1 P2 {rload}

* 1.2 V supply; the code bits from code
VDD VDD 0 1.2
VSS VSS 0 0
VB0 B0 0 {1.2*(floor(code/1)-2*floor(code/2))}
VB1 B1 0 {1.2*(floor(code/2)-2*floor(code/4))}
VB2 B2 0 {1.2*(floor(code/4)-2*floor(code/8))}
VB3 B3 0 {1.2*(floor(code/8)-2*floor(code/16))}

* The common mode: the cell has no common-mode path of its own, so the circuit around it must
* hold V1 and V2 at mid-rail. Here a centre-tapped source does: VCM at 0.6 V is the centre tap,
* E1 and E2 put half of the differential voltage vd (the voltage of VD) on each side of it.
VCM CM 0 0.6
VD D 0 0
E1 P1 CM D 0 0.5
E2 P2 CM D 0 -0.5

.control
pre_osdi ../cells/dineg_top/dropin/dineg_top_va.osdi
set num_threads=1
set numdgt=8
* +-2 mV about the origin in 1 mV steps: the slope at vd = 0 is the central difference over
* +-2 mV (the cell's cubic term moves it by far less than 0.1 % this close in)
dc VD -0.004 0.004 0.001
* id: (i1 - i2)/2, the differential current into the cell (VA1/VA2 carry it from V1/V2 into it)
let id = (i(VA1) - i(VA2))/2
* itot: the same for the whole load (cell and R), the current the drive E1/E2 puts into P1, P2
let itot = (i(E2) - i(E1))/2
meas dc idm find id at=-0.002
meas dc idp find id at=0.002
meas dc itm find itot at=-0.002
meas dc itp find itot at=0.002
let r12 = 0.004/(idp - idm)
let rpar = 0.004/(itp - itm)
let rload = @RLOAD[resistance]
let rhand = rload*r12/(rload + r12)
let icm = i(VA1)[4] + i(VA2)[4]
echo "RESULT r12 $&r12 ohm (the cell alone)"
echo "RESULT rload $&rload ohm"
echo "RESULT rpar $&rpar ohm (R || cell, from the drive current)"
echo "RESULT rpar_hand $&rhand ohm (R R12 / (R + R12))"
echo "RESULT icm $&icm A (common-mode current into the cell at vd = 0)"
.endc
.end
