v {xschem version=3.4.7 file_version=1.2
* active_load.sch: the xschem schematic of active_load.spice (examples/README.md)
}
G {}
K {}
V {}
S {}
E {}
C {dineg_top.sym} 0 0 0 0 {name=x1}
N -120 -40 -160 -40 {lab=V1}
C {lab_pin.sym} -160 -40 0 0 {name=p1 sig_type=std_logic lab=V1}
N -120 40 -160 40 {lab=V2}
C {lab_pin.sym} -160 40 0 0 {name=p2 sig_type=std_logic lab=V2}
N 0 -120 0 -160 {lab=VDD}
C {lab_pin.sym} 0 -160 0 1 {name=p3 sig_type=std_logic lab=VDD}
N 0 120 0 160 {lab=VSS}
C {lab_pin.sym} 0 160 0 1 {name=p4 sig_type=std_logic lab=VSS}
N 120 -60 160 -60 {lab=B0}
C {lab_pin.sym} 160 -60 0 1 {name=p5 sig_type=std_logic lab=B0}
N 120 -20 160 -20 {lab=B1}
C {lab_pin.sym} 160 -20 0 1 {name=p6 sig_type=std_logic lab=B1}
N 120 20 160 20 {lab=B2}
C {lab_pin.sym} 160 20 0 1 {name=p7 sig_type=std_logic lab=B2}
N 120 60 160 60 {lab=B3}
C {lab_pin.sym} 160 60 0 1 {name=p8 sig_type=std_logic lab=B3}
C {ammeter.sym} -300 -100 0 0 {name=VA1 savecurrent=false}
N -300 -70 -300 -40 {lab=V1}
N -300 -40 -160 -40 {lab=V1}
C {ammeter.sym} -300 100 2 0 {name=VA2 savecurrent=false}
N -300 70 -300 40 {lab=V2}
N -300 40 -160 40 {lab=V2}
C {res.sym} -420 0 0 0 {name=RLOAD value=\{rload\} m=1}
N -420 -30 -420 -130 {lab=P1}
N -420 -130 -300 -130 {lab=P1}
N -420 30 -420 130 {lab=P2}
N -420 130 -300 130 {lab=P2}
C {lab_pin.sym} -300 -130 0 1 {name=p9 sig_type=std_logic lab=P1}
C {lab_pin.sym} -300 130 0 1 {name=p10 sig_type=std_logic lab=P2}
C {vcvs.sym} -580 -80 0 0 {name=E1 value=0.5}
N -580 -110 -580 -130 {lab=P1}
N -580 -130 -420 -130 {lab=P1}
N -580 -50 -580 0 {lab=CM}
C {lab_pin.sym} -620 -100 0 0 {name=p11 sig_type=std_logic lab=D}
C {lab_pin.sym} -620 -60 0 0 {name=p12 sig_type=std_logic lab=GND}
C {vcvs.sym} -580 80 2 0 {name=E2 value=-0.5}
N -580 110 -580 130 {lab=P2}
N -580 130 -420 130 {lab=P2}
N -580 50 -580 0 {lab=CM}
C {lab_pin.sym} -540 100 0 1 {name=p13 sig_type=std_logic lab=D}
C {lab_pin.sym} -540 60 0 1 {name=p14 sig_type=std_logic lab=GND}
C {vsource.sym} -720 30 0 0 {name=VCM value="0.6" savecurrent=false}
N -720 0 -580 0 {lab=CM}
C {gnd.sym} -720 60 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -720 0 0 0 {name=p15 sig_type=std_logic lab=CM}
C {vsource.sym} -720 -150 0 0 {name=VD value="0" savecurrent=false}
C {lab_pin.sym} -720 -180 0 0 {name=p16 sig_type=std_logic lab=D}
C {gnd.sym} -720 -120 0 0 {name=l2 lab=GND}
T {centre-tapped drive: VCM holds the common mode at 0.6 V,} -760 200 0 0 0.3 0.3 {}
T {E1/E2 put half of vd = V(D) on each side (swept by the dc analysis)} -760 225 0 0 0.3 0.3 {}
T {VA1/VA2: the current into the cell at V1 and V2} -360 -180 0 0 0.3 0.3 {}
C {vsource.sym} 300 300 0 0 {name=VDD value="1.2" savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {gnd.sym} 300 330 0 0 {name=l3 lab=GND}
C {vsource.sym} 400 300 0 0 {name=VSS value="0" savecurrent=false}
C {lab_pin.sym} 400 270 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {gnd.sym} 400 330 0 0 {name=l4 lab=GND}
C {vsource.sym} 500 300 0 0 {name=VB0 value="\{1.2*(floor(code/1)-2*floor(code/2))\}" savecurrent=false}
C {lab_pin.sym} 500 270 0 0 {name=p19 sig_type=std_logic lab=B0}
C {gnd.sym} 500 330 0 0 {name=l5 lab=GND}
C {vsource.sym} 600 300 0 0 {name=VB1 value="\{1.2*(floor(code/2)-2*floor(code/4))\}" savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=p20 sig_type=std_logic lab=B1}
C {gnd.sym} 600 330 0 0 {name=l6 lab=GND}
C {vsource.sym} 700 300 0 0 {name=VB2 value="\{1.2*(floor(code/4)-2*floor(code/8))\}" savecurrent=false}
C {lab_pin.sym} 700 270 0 0 {name=p21 sig_type=std_logic lab=B2}
C {gnd.sym} 700 330 0 0 {name=l7 lab=GND}
C {vsource.sym} 800 300 0 0 {name=VB3 value="\{1.2*(floor(code/8)-2*floor(code/16))\}" savecurrent=false}
C {lab_pin.sym} 800 270 0 0 {name=p22 sig_type=std_logic lab=B3}
C {gnd.sym} 800 330 0 0 {name=l8 lab=GND}
T {1.2 V supply; code = B0 + 2 B1 + 4 B2 + 8 B3 (1.2 V logic)} 260 360 0 0 0.3 0.3 {}
C {code_shown.sym} -760 420 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="** the kit's corner libraries (tt); other named corners: ss = mos_ss res_wcs hbt_wcs,
** ff = mos_ff res_bcs hbt_bcs, sf = mos_sf res_typ hbt_typ, fs = mos_fs res_typ hbt_typ
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {code_shown.sym} 300 420 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.param code=8 rload=20k
.control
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
echo \\"RESULT r12 $&r12 ohm (the cell alone)\\"
echo \\"RESULT rload $&rload ohm\\"
echo \\"RESULT rpar $&rpar ohm (R || cell, from the drive current)\\"
echo \\"RESULT rpar_hand $&rhand ohm (R R12 / (R + R12))\\"
echo \\"RESULT icm $&icm A (common-mode current into the cell at vd = 0)\\"
.endc
"}
T {active_load: dineg_top as an active load, R = 20 kOhm across V1-V2, code 8, tt 27 C} -760 -260 0 0 0.5 0.5 {}
T {Netlist from examples/ with its xschemrc; ngspice prints RESULT r12, rpar, rpar_hand (README.md)} -760 -230 0 0 0.3 0.3 {}
C {title.sym} -600 1100 0 0 {name=l99 author="dineg"}
