# dineg

A tunable floating negative resistor for IHP SG13G2 that a designer can drop into a deck and
trust, in two views that must agree: transistors and Verilog-A. The core is Ercan's self-cascode
floating negative resistor (`cells/negres_core`), drawn since issue 6 as a threshold-cancelling
quad: four self-cascode composites in `sg13_lv_nmos` (top M1–M4 over bottom M5–M8) whose sources
are held one VGS below the opposite port by two composite followers in compensated
flipped-voltage-follower loops, with `sg13_lv_pmos` mirror loads, on one 1.2 V supply with the
common mode at mid-rail. It is linear in the square law for |vd| < Vov0 and floating (i1 = −i2)
by construction: R12 ≈ −[8·kn·a/(a+1)·W/L·I0]^−1/2, tuned by I0 = code × 0.6 µA × law(T) drawn
out of IBIAS, where law(T) = α·PTAT + (1 − α)·CTAT is the mix the npn13G2 ΔVbe reference of
Release 2 will make (`tcl/law.tcl`, `cells/negres_core/ilaw.md`). Why a quad:
`cells/negres_core/explore.md` (the design study). Tcl drives everything: deck generation,
ngspice batch runs, measure parsing, Magic layout, sign-off and the datasheet.

State (Release 1 content, release not cut): the core with its hand analysis from operating points,
its Verilog-A view (OpenVAF) and every core bench (I–V, AC impedance, transient THD, temperature,
noise, mismatch Monte Carlo) over the five MOS corners and −40/27/125 °C, its common-centroid
layout (DRC, LVS, RC extraction, LEF, a centroid check) and the design study. The bias
(npn13G2 ΔVbe reference, 4-bit DAC, serial register) comes in Release 2; until then I0 is an
ideal bench current following the reference's PTAT/CTAT law. Figures not yet met stand in the
OPEN FIGURES list that `make test` prints, with their worst value and where.

## Two commands

    make          # characterise (every bench, every corner x temperature, schematic, extracted
                  # layout and Verilog-A), hand analysis, sign off (layout, DRC, LVS, RC
                  # extraction, LEF) and write datasheet/negres_core.md with its plots
    make test     # every test CI runs; ends with OPEN FIGURES and "N passed, N failed"

`make KIT=<kit>` selects the process kit (default ihp-sg13g2); any other stops with an error
naming it. `JOBS=n` sets how many bench points run at once (default: `nproc`). One step at a
time: `make cdl layout drc lvs pex lef centroid hand vaparams iv iv-pex thd-pex agree ac thd temp
noise mc refshape datasheet spec` (`make mc N=1000` for a longer Monte Carlo), the design study
`make explore` (every candidate core through the benches, into `cells/negres_core/explore.md`), or
one point: `tclsh tcl/flow.tcl <bench> -view sch|pex|va -corner tt|ss|ff|sf|fs -temp 27
[-law ref|mix:<alpha>|pow:<n>] [-cell <netlist>]`, or all points of a bench:
`tclsh tcl/flow.tcl sweep -bench <bench> -views .. -corners .. -temps ..`.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tsv` | the specification table: every row of the brief, brief figure beside the limit in force; the open-figures list is computed from it |
| `cells/negres_core/` | `negres_core.spice` (schematic, LVS source), `negres_core.va` (Verilog-A view) with `va_params.tsv` (its parameters per corner, generated from op points), `design.md` (design note), `hand.md` (hand analysis from op points, generated below its marker), `ilaw.md` (the I0 temperature law by hand), `explore.md` with `explore/` (the design study and its candidate netlists), `layout.tcl` (Magic generator), `negres_core.lef` |
| `benches/` | one ngspice bench template per measurement (`iv`, `ivsweep`, `op`, `ac`, `thd`, `temp`, `noise`, `mc`) |
| `tcl/` | the library: `kit.tcl` (kit, corners, inputs), `netlist.tcl` (parameter expansion, CDL), `sim.tcl` (decks, runs, parsing), `law.tcl` (the PTAT/CTAT I0 law), `bench.tcl` (what every bench shares) and one `bench_<name>.tcl` per bench, `pool.tcl` (parallel points), `hand.tcl` (hand analysis from op points), `va.tcl` (the Verilog-A view), `explore.tcl` (the design study), `fft.tcl`, `spec.tcl`, `brief.tcl` (the brief's rows, for the spec test), `datasheet.tcl`, `plot.tcl`, `flow.tcl` (the steps) |
| `signoff/` | DRC and LVS drivers over the kit's KLayout decks, Magic scripts for RC extraction and LEF |
| `faults/` | planted faults: each mutates a copy in its own run folder |
| `tests/` | `run.tcl` and its tests; `tests/cases/` inputs the project writes |
| `datasheet/` | the generated datasheet and its PNG plots |
| `runs/` | one folder per run (git-ignored) |

## Tools and versions it was run with

IHP SG13G2 open PDK 0.3.0 under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45 (PSP 103 through OSDI),
Magic 8.3.629, KLayout 0.30.8 (kit decks `run_drc.py`, `run_lvs.py`, through `$PYTHON_EXE`),
OpenVAF, tclsh 8.6.16, gnuplot 6 (Debian `gnuplot-nox`, which `.ci/run` installs) for the
plots. Every ngspice run is one thread in its own folder under `runs/` with the kit's
`.spiceinit`; `PDK` is set to `ihp-sg13g2` by the flow; bench points run in parallel, one process
each. No package beyond these is used.
