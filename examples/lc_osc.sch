v {xschem version=3.4.7 file_version=1.2
* lc_osc.sch: the xschem schematic of lc_osc.spice (examples/README.md)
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
N -160 -40 -160 -160 {lab=V1}
N -160 40 -160 160 {lab=V2}
N -300 -160 -160 -160 {lab=V1}
N -300 160 -160 160 {lab=V2}
N -460 -160 -300 -160 {lab=V1}
N -460 160 -300 160 {lab=V2}
N -560 -160 -460 -160 {lab=V1}
N -560 160 -460 160 {lab=V2}
N -660 -160 -560 -160 {lab=V1}
N -660 160 -560 160 {lab=V2}
C {ind.sym} -300 -60 0 0 {name=LA value=\{ltank/2\} m=1}
C {ind.sym} -300 60 0 0 {name=LB value=\{ltank/2\} m=1}
N -300 -160 -300 -90 {lab=V1}
N -300 -30 -300 0 {lab=CT}
N -300 0 -300 30 {lab=CT}
N -300 90 -300 160 {lab=V2}
C {vsource.sym} -380 30 0 0 {name=VCT value="0.6" savecurrent=false}
N -380 0 -300 0 {lab=CT}
C {gnd.sym} -380 60 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -380 0 0 0 {name=p9 sig_type=std_logic lab=CT}
C {capa.sym} -460 0 0 0 {name=CTANK value=\{ctank\} m=1}
N -460 -160 -460 -30 {lab=V1}
N -460 30 -460 160 {lab=V2}
C {res.sym} -560 0 0 0 {name=RP value=\{rp\} m=1}
N -560 -160 -560 -30 {lab=V1}
N -560 30 -560 160 {lab=V2}
C {isource.sym} -660 0 2 0 {name=IKICK value="PULSE(0 20u 10n 1n 1n 10n 1)"}
N -660 -160 -660 -30 {lab=V1}
N -660 30 -660 160 {lab=V2}
T {tank: L = Rp/(Q w0) in two halves to the 0.6 V centre tap (it holds the common mode),} -760 220 0 0 0.3 0.3 {}
T {C = 1/(w0^2 L), Rp across V1-V2; IKICK starts it} -760 245 0 0 0.3 0.3 {}
C {vsource.sym} 300 300 0 0 {name=VDD value="1.2" savecurrent=false}
C {lab_pin.sym} 300 270 0 0 {name=p10 sig_type=std_logic lab=VDD}
C {gnd.sym} 300 330 0 0 {name=l2 lab=GND}
C {vsource.sym} 400 300 0 0 {name=VSS value="0" savecurrent=false}
C {lab_pin.sym} 400 270 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {gnd.sym} 400 330 0 0 {name=l3 lab=GND}
C {vsource.sym} 500 300 0 0 {name=VB0 value="\{1.2*(floor(code/1)-2*floor(code/2))\}" savecurrent=false}
C {lab_pin.sym} 500 270 0 0 {name=p12 sig_type=std_logic lab=B0}
C {gnd.sym} 500 330 0 0 {name=l4 lab=GND}
C {vsource.sym} 600 300 0 0 {name=VB1 value="\{1.2*(floor(code/2)-2*floor(code/4))\}" savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=p13 sig_type=std_logic lab=B1}
C {gnd.sym} 600 330 0 0 {name=l5 lab=GND}
C {vsource.sym} 700 300 0 0 {name=VB2 value="\{1.2*(floor(code/4)-2*floor(code/8))\}" savecurrent=false}
C {lab_pin.sym} 700 270 0 0 {name=p14 sig_type=std_logic lab=B2}
C {gnd.sym} 700 330 0 0 {name=l6 lab=GND}
C {vsource.sym} 800 300 0 0 {name=VB3 value="\{1.2*(floor(code/8)-2*floor(code/16))\}" savecurrent=false}
C {lab_pin.sym} 800 270 0 0 {name=p15 sig_type=std_logic lab=B3}
C {gnd.sym} 800 330 0 0 {name=l7 lab=GND}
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
.param code=12 f0=20Meg q=10 rp=14k
.param w0=\{6.283185307179586*f0\}
.param ltank=\{rp/(q*w0)\}
.param ctank=\{1/(w0*w0*ltank)\}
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
echo \\"RESULT growth $&growth 1/s (envelope growth at start-up)\\"
echo \\"RESULT freq_start $&freq_start Hz (at start-up)\\"
echo \\"RESULT amp_early $&amp1 V (peak of V1 - V2, 2.5..3 us)\\"
echo \\"RESULT amp $&amp2 V (peak of V1 - V2, 3..3.5 us)\\"
echo \\"RESULT freq $&freq Hz (settled)\\"
echo \\"RESULT ltank $&lt H\\"
echo \\"RESULT ctank $&ct F\\"
echo \\"RESULT rp $&rpt ohm\\"
.endc
"}
T {lc_osc: an LC oscillator on dineg_top, 20 MHz tank, Q 10, Rp 14 kOhm, code 12, tt 27 C} -760 -260 0 0 0.5 0.5 {}
T {Netlist from examples/ with its xschemrc; ngspice prints RESULT lines (README.md)} -760 -230 0 0 0.3 0.3 {}
C {title.sym} -600 1300 0 0 {name=l99 author="dineg"}
