# dineg

A tunable floating negative resistor for IHP SG13G2 that a designer can drop into a deck and
trust, in two views that must agree: transistors and Verilog-A. The product is the top cell
`cells/dineg_top` (pins V1 V2 VDD VSS B0..B3): Ercan's self-cascode floating negative resistor
with its own bias, on one 1.2 V supply with the common mode at mid-rail.

- `cells/negres_core`: the core, drawn since issue 6 as a threshold-cancelling quad: four
  self-cascode composites in `sg13_lv_nmos` (top M1–M4 over bottom M5–M8) whose sources are held
  one VGS below the opposite port by two composite followers in compensated flipped-voltage-follower
  loops, with `sg13_lv_pmos` mirror loads. It is linear in the square law for |vd| < Vov0 and
  floating (i1 = −i2) by construction: R12 ≈ −[8·kn·a/(a+1)·W/L·I0]^−1/2. Since issue 13 the six
  composites sit in an isolated p-well whose forward bias, set from I0, lowers their threshold where
  the mid-rail common mode leaves too little headroom (hot, slow NMOS, high codes). Why a quad and
  why the well: `cells/negres_core/explore.md` (the design studies); every attempt on the rows the
  core still misses: `cells/negres_core/attempts.md`.
- `cells/ref_dvbe`: the npn13G2 ΔVbe reference with rppd resistors (Release 2). It makes
  I_LSB(T) = 0.6 µA·(1.2·PTAT − 0.2·CTAT), the law that cancels the mobility drift of R12
  (`tcl/law.tcl`, `cells/negres_core/ilaw.md`), with two OTA loops and a start-up circuit
  (`cells/ref_dvbe/design.md`).
- `cells/idac4`: the 4-bit binary current-steering DAC: I0 = code × I_LSB sunk out of the core's
  IBIAS, code = B0 + 2·B1 + 4·B2 + 8·B3 at 1.2 V logic levels (`cells/idac4/design.md`).
- `cap_cmim` decoupling on VDD.
- `cells/tune_reg`: the tuning register that drives B0..B3, a 4-bit serial-in, parallel-out
  register with a load strobe (SDI, SCLK, LOAD, RSTN; MSB first, outputs change on the rising
  LOAD only, reset to code 8; `cells/tune_reg/design.md`). Its RTL is tested stand-alone in Icarus
  Verilog (`make reg-test`) and co-simulated in ngspice in front of the top: d_cosim with
  Verilator (`ngspice vlnggen`, built by the flow at run time into runs/, never committed) between
  XSPICE bridges at 1.2 V, with the silent failures of d_cosim (a library that does not load, a
  port order Verilator changed, outputs that never move) each stopping the run.

Tcl drives everything: deck generation, ngspice batch runs, measure parsing, Magic layout,
sign-off, the comparison of the two views and the datasheet.

State (Release 2 content, release not cut): every bench runs the top cell with the code on
B0..B3, so the whole chain from the code pins through the reference and the DAC to R12 is
exercised: I–V, AC impedance, transient THD, temperature, noise, mismatch Monte Carlo, the
reference's start-up and the DAC's transfer and mismatch, over the five named corner triples
(MOS × RES × HBT; `make corners` runs all 45) and −40/27/125 °C; for a user sizing an oscillator, the common-mode
range to hold (`cm`), Re Y12 and the cell's capacitance against frequency per code (`yac`), the
describing function at 1, 20 and 60 MHz (`df`), and an LC oscillator bench against the prediction
from those (`osc`). Three benches load the code
through the co-simulated register instead: R12 after a serial load of codes 1, 8, 15 against the
code on the pins (`load`), a code change under a 1 MHz signal (`codeswitch`), and the agreement
with the Verilog-A view given each word's code (`agree -words`, every code). The Verilog-A view of the top
(`negres_core.va` + `cells/dineg_top/dineg_bias.va`) takes the code from B0..B3 and the
reference's temperature law, with its parameters fitted per corner (the bias at all 45 triples).
It is held to the transistors in large signal as well: the I–V over vd ±1.2 V and the supply
(`agree`), its currents bounded with the ports driven 0.8 V past the rails (`bound`), the
describing function at 1 and 20 MHz (`dfva`, every step's verdict in
`cells/negres_core/df_views.tsv`, misses listed with their values) and the common-mode admittance
(`cmy`, no more active than the transistors'). The core is laid out and
signed off (the reference and the DAC are laid out in Release 3):
- DRC on the kit's full KLayout deck (main, extra and antenna rules; density only on a finished
  tile), each deck's run held to its section of the result;
- LVS on the kit's KLayout deck, and after it the device structure LVS does not compare (every
  MOS drawn with ng·m fingers of w/ng and l: `signoff/devices.tcl`);
- common centroid of the matched groups with dummies (`signoff/centroid.tcl`), and every matched
  row the design names (`cells/negres_core/rings.tsv`) inside a closed tie ring of its net and
  implant (`signoff/guardring.py`);
- RC extraction in Magic (`signoff/pex.tcl`, `tcl/extract.tcl`): Magic's resistor network with
  every capacitance of a plain C extraction on it (extresist alone moves each coupling of a net it
  cuts to the substrate), every net's total held within 5 % of the C extraction and the couplings
  within 10 % of the .ext, every extraction warning explained, the view stamped with its layout
  so no bench simulates a view of a layout that changed since; the extracted view runs inside the
  top with the reference and DAC still schematic, its |Z12| held against the schematic's
  (bandwidth 0.70..1.00 of it, peaking at most 2 dB over it and 3 dB in all);
- the LEF, held against the GDS (size, pins with direction and use, obstructions).

## Using the cell in a deck

One include per view, written by `make dropin` from the cells and the fitted tables into
`cells/dineg_top/dropin/` (committed; the tests run each as a user's deck, plain ngspice with the
kit's `.spiceinit` and nothing of `tcl/`, and hold it to the benches):

    * transistor view: the kit's .spiceinit beside the deck, PDK=ihp-sg13g2 in the environment
    .include <dineg>/cells/dineg_top/dropin/dineg_top.spice
    .lib cornerMOSlv.lib mos_tt
    .lib cornerRES.lib res_typ
    .lib cornerHBT.lib hbt_typ
    .lib cornerCAP.lib cap_typ
    X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top

    * Verilog-A view: openvaf dineg_top_va.va -o dineg_top_va.osdi (in that folder), then
    .include <dineg>/cells/dineg_top/dropin/dineg_top_va.spice
    X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0
    .control
    pre_osdi <dineg>/cells/dineg_top/dropin/dineg_top_va.osdi

`corner` is the index of a corner triple (0..44: 0..4 the named tt ss ff sf fs, then the other
40 triples in the order of tcl/kit.tcl, each listed in the wrapper's header; any other index stops
the run with a message) and `dtemp` the model's temperature against the circuit's (°C). The common mode of
V1/V2 is the circuit's to hold at 0.6 V (the datasheet's conditions of use give the range and each
port's common-mode current; `make cm`), and code 0 does not switch the negative resistance off.
The xschem symbols are `cells/dineg_top/dineg_top.sym` and `dineg_top_va.sym`; `examples/` holds
an active load and an LC oscillator in both views, as decks and as schematics.

OPEN FIGURES, which `make test` (and `make spec`) prints, is the one list of what is not done:
every spec row not met, with its worst value and where (over all 45 triples: `make` keeps each
row's worst in `spec/triples.tsv` and CI re-runs the benches there), a missed row's recorded
design attempts and best figure (`spec/attempts.tsv`), and every item of the brief not built yet
(`spec/deliverables.tsv`: each bullet and sentence of Releases 1-3, the faults and the next phase,
in the specification's words, built once the files its line names exist and the tests it names passed in
the last test run). Every limit in `spec/spec.tsv` is the specification's figure; the loader refuses any
other. A release (`release` in spec.tsv) is refused while the list holds an item not built, a row
not measured, or a missed row with fewer than three recorded attempts and their analysis.

## Two commands

    make          # characterise the top cell (every bench at every named corner x temperature,
                  # schematic, extracted core and Verilog-A; I-V, THD, drift and start-up at all
                  # 45 corner triples; the register's Icarus test and the benches through the
                  # co-simulated register; the benches a user sizes with: the common-mode range,
                  # Y12 per code, the describing function, 105 LC oscillator cases against their
                  # prediction), hand analysis, sign off the core's layout (DRC, LVS, fingers,
                  # guard rings, centroid, RC extraction, LEF), write the drop-in files and
                  # datasheet/negres_core.md with its plots
                  # (about 36 min with JOBS=6 on 8 cores; df and osc take about 8 min each)
    make test     # every test CI runs; ends with OPEN FIGURES and "N passed, N failed"

`make KIT=<kit>` selects the process kit (default ihp-sg13g2); any other stops with an error
naming it. `JOBS=n` sets how many bench points run at once (default: `nproc`). One step at a
time: `make cdl layout drc lvs pex lef centroid devices guardring lefcheck netnames dropin hand vaparams biasparams iv iv-pex thd-pex agree
ac thd temp noise mc startup loopgain dac dac-mc reg-test load codeswitch agree-serial cm cmy yac df dfva bound osc corners
refshape opcheck datasheet spec`, `make benchmark` (not a test: the time of one point of every
bench and of each test of the last `make test`, slowest first) (`make mc N=1000` or
`make dac-mc N=1000` for a longer Monte Carlo; `make opcheck`: one operating point per code at
every named corner, a fresh op, the walks from code 0 and from code 15 and a power-up agreeing
within 0.1 %), the design studies `make explore` (every candidate core through the benches, into
`cells/negres_core/explore.md`: issue 6's on the core alone, attempt 3's on the top cell at all
45 triples; `tclsh tcl/flow.tcl explore -study 3 -reuse 1` rebuilds the tables from runs already
made), or one point:
`tclsh tcl/flow.tcl <bench> -view sch|pex|va -corner <corner> -temp 27 [-code 8]`, or all points
of a bench: `tclsh tcl/flow.tcl sweep -bench <bench> -views .. -corners .. -temps ..`.

A corner is one of the five named triples `tt ss ff sf fs` (MOS/RES/HBT sections tt/typ/typ,
ss/wcs/wcs, ff/bcs/bcs, sf/typ/typ, fs/typ/typ: every corner of each kit file, at its extremes;
the set the spec rows are held at and CI runs) or any triple `<mos>_<res>_<hbt>`, such as
`ss_bcs_wcs` (MOS tt ss ff sf fs from cornerMOSlv, RES typ wcs bcs from cornerRES, HBT typ wcs
bcs from cornerHBT). A spec row must be measured at its named triples; any other triple that was
measured counts as well, so after `make` the OPEN FIGURES name the worst of all 45, and `make`
keeps that worst per row, where it lies and the count of points missed in `spec/triples.tsv`;
a run of the named triples (CI) re-runs each row's bench at its kept worst place
(`tclsh tcl/flow.tcl triples`), holds the value it gets to the kept one (0.1 %) and takes the
counts in for the triples it did not measure. Benches run
the top cell by default; `-dut core` runs the core alone with
an ideal I0 under `-law ref|mix:<alpha>|pow:<n>` (the comparisons the I0 law was drawn from, the
hand analysis and the Verilog-A fit), `-cell <netlist>` a mutant core and `-top <netlist>` a mutant
top (planted faults; their records never reach the spec check).

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tsv` | the specification table: every row of the brief with the specification's limit (the loader refuses any other); the open-figures list is computed from it |
| `spec/deliverables.tsv`, `spec/attempts.tsv`, `spec/triples.tsv` | the specification's items besides its figures, in its words, each with the files and tests that show it built (OPEN FIGURES lists the rest); the design attempts on each missed row (design, where it lives, best figure and where, analysis); the worst of every row over all 45 triples and where, written by `make spec` after a full `make`, re-run by CI |
| `cells/dineg_top/` | `dineg_top.spice` (the top cell: core, reference, DAC, decoupling), `dineg_bias.va` (the Verilog-A reference + DAC) with `bias_params.tsv` (its parameters per corner, fitted from the transistor top by `make biasparams`), `dropin/` (the files a user includes, `make dropin`), the xschem symbols `dineg_top.sym`, `dineg_top_va.sym` |
| `examples/` | decks and xschem schematics a user starts from: an active load and an LC oscillator, each in both views |
| `cells/ref_dvbe/` | `ref_dvbe.spice` (the npn13G2 ΔVbe reference), `design.md` (hand analysis, loop stability, start-up, the mismatch budget), `explore/ref_dvbe_mm.spice` (a candidate resized for mismatch, not adopted yet: design.md section 8) |
| `cells/tune_reg/` | `tune_reg.v` (the RTL of the tuning register), `tune_reg_tb.v` (its stand-alone Icarus test), `tune_reg_cosim.spice` (the co-simulation view: d_cosim between 1.2 V bridges, ports in Verilator's order), `design.md` (behaviour, reset code, timing, verification) |
| `cells/idac4/` | `idac4.spice` (the 4-bit current-steering DAC), `design.md` (Pelgrom sizing, compliance, switching) |
| `cells/negres_core/` | `negres_core.spice` (schematic, LVS source), `negres_core.va` (Verilog-A view) with `va_params.tsv` (its parameters per corner, generated from op points), `design.md` (design note), `hand.md` (hand analysis from op points, generated below its marker), `ilaw.md` (the I0 temperature law by hand), `explore.md` with `explore/` (the design studies and their candidate netlists), `attempts.md` (the attempts on every row still missed), `layout.tcl` (Magic generator), `negres_core.lef` |
| `benches/` | one ngspice bench template per measurement (`iv`, `ivsweep`, `op`, `ac`, `thd`, `temp`, `temp_top`, `noise`, `mc`, `startup`, `loopgain`, `dac`, `refshape`, `load`, `codeswitch`) |
| `tcl/` | the library: `kit.tcl` (kit, corner triples, inputs), `top.tcl` (the top cell as the benches simulate it: its check, the probed copy), `netlist.tcl` (parameter expansion, CDL), `extract.tcl` (the extracted view from Magic's two netlists, its capacitance check, its stamp), `sim.tcl` (decks, runs, parsing), `law.tcl` (the PTAT/CTAT I0 law), `bench.tcl` (what every bench shares) and one `bench_<name>.tcl` per bench (`startup`, `loopgain`, `dac` new in Release 2; `load`, `codeswitch` through the register; `cm`, `yac`, `df`, `osc` for a user sizing an oscillator; `agree`, `bound`, `dfva`, `cmy` holding the Verilog-A view), `reg.tcl` (the register: words, the Icarus test, the Verilator build, the co-simulation's guards, the serial stimulus), `pool.tcl` (parallel points), `hand.tcl` (hand analysis from op points), `va.tcl` (the Verilog-A view of the core), `va_top.tcl` (of the top: the bias model and its fit), `explore.tcl` (the design study), `fft.tcl`, `spec.tcl`, `brief.tcl` (the specification's rows, for the spec test), `dropin.tcl` (the files a user includes), `datasheet.tcl` with `datasheet_reg.tcl` (the register's section) and `datasheet_user.tcl` (using the cell, conditions of use, the oscillator-sizing sections), `plot.tcl`, `flow.tcl` (the steps) |
| `signoff/` | DRC and LVS drivers over the kit's KLayout decks (`drc.tcl`, `lvs.tcl`), the layout checks after LVS (`devices.tcl` fingers, `guardring.py`/`.tcl` tie rings, `centroid.py`/`.tcl` common centroid, `netnames.py`/`.tcl` Magic's nets by schematic name, `lefcheck.tcl` the LEF against the GDS), Magic scripts for RC extraction (`pex.tcl`) and LEF (`lef.tcl`) |
| `faults/` | planted faults: each mutates a copy in its own run folder |
| `tests/` | `run.tcl` and its tests; `tests/cases/` inputs the project writes |
| `datasheet/` | the generated datasheet and its PNG plots |
| `runs/` | one folder per run (git-ignored) |

## Tools and versions it was run with

IHP SG13G2 open PDK 0.3.0 under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45 (PSP 103 through OSDI),
Magic 8.3.629, KLayout 0.30.8 (kit decks `run_drc.py`, `run_lvs.py`, through `$PYTHON_EXE`),
OpenVAF, Icarus Verilog 13 (iverilog, vvp), Verilator 5.046 with ngspice's `vlnggen` and g++ (the
register's co-simulation library), tclsh 8.6.16 with tcllib (sha256), gnuplot 6 (Debian `gnuplot-nox`, which `.ci/run` installs) for the
plots, and `setarch` (util-linux) to run Magic with address-space randomisation off, without
which extresist numbers its resistor network differently on every run (tcl/flow.tcl). Every ngspice
run is one thread in its own folder under `runs/` with the kit's `.spiceinit`; `PDK` is set to
`ihp-sg13g2` by the flow; bench points run in parallel, one process each. No package beyond these
is used.
