# dineg: `make` characterises the top cell dineg_top (negres_core, its npn13G2 reference and
# 4-bit DAC; the code also loaded through the tuning register tune_reg) over the five named corner
# triples and -40/27/125 C, signs off the core's layout and writes the datasheet; `make test` runs
# the tests CI runs. One target per flow step; each step is tcl/flow.tcl. Bench points run in
# parallel over the cores `nproc` gives (JOBS=n to set).
KIT ?= ihp-sg13g2
export DINEG_KIT := $(KIT)
ifdef JOBS
export DINEG_JOBS := $(JOBS)
endif
FLOW := tclsh tcl/flow.tcl
SWEEP := $(FLOW) sweep
# mismatch Monte Carlo seeds: CI runs 60, `make mc N=1000` more
N ?= 60

.PHONY: all cdl layout drc lvs pex lef centroid devices guardring lefcheck netnames dropin hand vaparams biasparams iv iv-pex thd-pex agree ac thd temp noise mc \
        startup loopgain dac dac-mc corners refshape reg-test load codeswitch agree-serial cm cmy yac df dfva bound osc opcheck datasheet spec explore test benchmark clean

all: datasheet

cdl:
	$(FLOW) cdl
layout: cdl
	$(FLOW) layout
drc: layout
	$(FLOW) drc
lvs: layout
	$(FLOW) lvs
pex: layout
	$(FLOW) pex
lef: layout
	$(FLOW) lef
# common centroid of the matched groups, from the layout's gate shapes
centroid: layout
	$(FLOW) centroid
# every MOS device drawn with the schematic's fingers (ng*m, w/ng, l), which LVS does not compare
devices: layout
	$(FLOW) devices
# every matched row the design names (cells/negres_core/rings.tsv) inside a closed tie ring of
# its net and implant
guardring: layout
	$(FLOW) guardring
# the LEF against the GDS: size, pins with direction and use, obstructions
lefcheck: lef
	$(FLOW) lefcheck
# Magic's extracted nets by their schematic names (kit LVS cross-reference), for the datasheet's
# per-net capacitance table
netnames: lvs pex
	$(FLOW) netnames

# the hand-over files a user includes, one per view (cells/dineg_top/dropin/: the transistor view in
# one file; the Verilog-A source of both models and its wrapper with the corner and dtemp as
# parameters), written from the cells and the fitted tables
dropin:
	$(FLOW) dropin

# hand analysis from operating points: tables per corner, cells/negres_core/hand.md, and the
# Verilog-A parameters from the same op points (cells/negres_core/va_params.tsv)
hand:
	$(FLOW) hand -params cells/negres_core/va_params.tsv
# Verilog-A parameters from the operating points: cells/negres_core/va_params.tsv (the core)
vaparams:
	$(FLOW) vaparams
# the Verilog-A bias (reference + DAC) fitted to the transistor top at all 45 corner triples (135 iv
# runs): cells/dineg_top/bias_params.tsv
biasparams:
	$(FLOW) biasparams

# benches on the top cell, each over the named corners tt ss ff sf fs x -40 27 125 C
iv:
	$(SWEEP) -bench iv -views sch -args "-codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}"
# the extracted view: R12 at codes 1, 8, 15 and THD at tt/ss/ff 27 C and tt -40/125 C
iv-pex: pex
	$(SWEEP) -bench iv -views pex -corners "tt ss ff" -temps 27
	$(SWEEP) -bench iv -views pex -corners tt -temps "-40 125"
thd-pex: pex
	$(SWEEP) -bench thd -views pex -corners "tt ss ff" -temps 27
	$(SWEEP) -bench thd -views pex -corners tt -temps "-40 125"
agree:
	$(SWEEP) -bench agree -views va
ac: pex
	$(SWEEP) -bench ac -views "sch pex"
thd:
	$(SWEEP) -bench thd -views sch
temp:
	$(SWEEP) -bench temp -views sch -temps 27
noise:
	$(SWEEP) -bench noise -views sch
mc:
	$(FLOW) mc -n $(N)
# start-up of the reference: VDD ramps of 1 us (the spec row) and 100 us
startup:
	$(SWEEP) -bench startup -views sch
	$(SWEEP) -bench startup -views sch -args "-tramp 100e-6 -tsettle 40e-6"
# the reference's two loops (PTAT, CTAT): loop gain, unity-gain frequency, phase margin
loopgain:
	$(SWEEP) -bench loopgain -views sch
# one operating point per code: a fresh op, the walks from code 0 and from code 15 and the end of a
# power-up agree within 0.1 % on I0 and each block's supply, every code (not in the datasheet yet)
opcheck:
	$(SWEEP) -bench opcheck -views sch
# the DAC transfer at every corner and temperature, and its mismatch Monte Carlo (N seeds)
dac:
	$(SWEEP) -bench dac -views sch
dac-mc:
	$(FLOW) dac -corner tt -temp 27 -n $(N)
# the tuning register (cells/tune_reg): its stand-alone Icarus test; R12 after a serial load of
# codes 1, 8, 15 through the co-simulated register (Verilator, d_cosim) against the code on the
# pins; a code change under a 1 MHz signal; the agreement with the Verilog-A view given each word's
# code, every code
WORDS := 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
reg-test:
	$(FLOW) regtest
# the common-mode range the circuit around the cell must hold (R12 within 5 % of its value at
# 0.6 V), each port's common-mode current and R12 at code 0: the datasheet's conditions of use
cm:
	$(SWEEP) -bench cm -views sch
# the common-mode admittance Ycm = (i1+i2)/vc, 1 kHz..2 GHz, codes 1 8 15, offsets 0/0.3/0.6 V: the
# Verilog-A view held no less passive than the transistors (each point runs both views); the
# extracted view at tt 27 C
cmy: pex
	$(SWEEP) -bench cmy -views va
	$(SWEEP) -bench cmy -views pex -corners tt -temps 27
# Re Y12 and the cell's capacitance against frequency per code, the smallest tank resistance that
# starts at 10/20/50/100 MHz (yac); the describing function at 1, 20 and 60 MHz: R_eff against
# amplitude, its 1 % compression and the supply under a 0.4 V peak swing (df, codes 1 8 15)
yac:
	$(SWEEP) -bench yac -views sch
df:
	$(SWEEP) -bench df -views sch -args "-codes {1 8 15}"
# the describing function of the two views (issue 21): transistors against Verilog-A at every named
# triple x -40/27/125 C, codes 1 4 8 15 at 1 and 20 MHz, 10 mVpp..1.2 Vpp; every step's verdict, the
# misses with their values, into cells/negres_core/df_views.tsv (the table the CI gate holds)
dfva:
	$(SWEEP) -bench dfva -views va
	$(FLOW) dfvatable
# the Verilog-A view driven to the rails and 0.8 V past them against the largest current the
# transistors carry within them (issue 21: bounded by construction)
bound:
	$(SWEEP) -bench bound -views va
# the LC oscillator (tanks at 20, 60, 150 MHz, Q 10, Rp 14 kohm; every code at tt 27 C, codes 1 4 8
# 12 15 at ss 125, ff -40, sf 27, fs 27 C): start, start-up time, amplitude and frequency from the
# transistors against the prediction from Y12 and the describing function
osc:
	$(FLOW) oscsweep
load:
	$(SWEEP) -bench load -views sch
codeswitch:
	$(SWEEP) -bench codeswitch -views sch
agree-serial:
	$(SWEEP) -bench agree -views va -args "-words {$(WORDS)}"
# every corner triple of the kit's MOS x RES x HBT files (45) x -40/27/125 C: I-V (ratio, R12,
# I0, supply), THD, drift, start-up and the Verilog-A top's agreement at codes 1 8 15, into the
# datasheet's corner table
corners:
	$(FLOW) corners
# the PTAT and CTAT shapes of the reference from the kit's npn13G2 and rppd (cells/negres_core/ilaw.md)
refshape:
	$(FLOW) refshape -corner tt

# design study of issue 6: every candidate core through the benches, cells/negres_core/explore.md
explore:
	$(FLOW) explore -n $(N)

datasheet: iv iv-pex thd-pex agree ac thd temp noise mc startup loopgain dac dac-mc reg-test load codeswitch agree-serial cm cmy yac df dfva bound osc corners drc lvs lef centroid devices guardring lefcheck netnames dropin hand
	$(FLOW) datasheet
	$(FLOW) spec
spec:
	$(FLOW) spec

test:
	tclsh tests/run.tcl

# not a test: the time of one point of every bench (tt 27 C, one job) and of each test of the last
# `make test`, slowest first
benchmark:
	$(FLOW) benchmark

clean:
	rm -rf runs
