# dineg

A tunable floating negative resistor for IHP SG13G2 that a designer can drop into a deck and
trust, in two views that must agree: transistors and Verilog-A. The core is Ercan's self-cascode
floating negative resistor (`cells/negres_core`): four self-cascode composites in
`sg13_lv_nmos` cross-coupled as two differential pairs with `sg13_lv_pmos` mirror loads, on one
1.2 V supply with the common mode at mid-rail, tuned by a bias current I0 = code × 1.5 µA:
R12 ≈ −[2·kn·a/(a+1)·W/L·I0]^−1/2. Tcl drives everything: deck generation, ngspice batch runs,
measure parsing, Magic layout, sign-off and the datasheet.

This issue's state: the core alone, from netlist to extracted simulation. The bias (npn13G2 ΔVbe
reference, 4-bit DAC, serial register) and the Verilog-A view come in later issues; the figures
they own stand in the OPEN FIGURES list that `make test` prints.

## Two commands

    make          # characterise (I-V at tt/ss/ff, and on the extracted layout), sign off
                  # (layout, DRC, LVS, RC extraction, LEF) and write datasheet/negres_core.md
    make test     # every test CI runs; ends with OPEN FIGURES and "N passed, N failed"

`make KIT=<kit>` selects the process kit (default ihp-sg13g2); any other stops with an error
naming it. One step at a time: `make cdl layout drc lvs pex lef iv iv-pex datasheet spec`, or
`tclsh tcl/flow.tcl iv -view sch|pex -corner tt|ss|ff|sf|fs -temp 27 -codes "1 8 15"`.

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.tsv` | the specification table: every row of the brief, brief figure beside the limit in force; the open-figures list is computed from it |
| `cells/negres_core/` | `negres_core.spice` (schematic, LVS source), `design.md` (hand analysis), `layout.tcl` (Magic generator), `negres_core.lef` |
| `benches/` | ngspice bench templates (`iv.spice`) |
| `tcl/` | the library: `kit.tcl` (kit, corners, inputs), `netlist.tcl` (parameter expansion, CDL), `sim.tcl` (decks, runs, parsing), `spec.tcl`, `char.tcl`, `datasheet.tcl`, `flow.tcl` (the steps) |
| `signoff/` | DRC and LVS drivers over the kit's KLayout decks, Magic scripts for RC extraction and LEF |
| `faults/` | planted faults: each mutates a copy in its own run folder |
| `tests/` | `run.tcl` and its tests; `tests/cases/` inputs the project writes |
| `datasheet/` | the generated datasheet |
| `runs/` | one folder per run (git-ignored) |

## Tools and versions it was run with

IHP SG13G2 open PDK 0.3.0 under `$PDK_ROOT` (`ihp-sg13g2`), ngspice 45 (PSP 103 through OSDI),
Magic 8.3.629, KLayout 0.30.8 (kit decks `run_drc.py`, `run_lvs.py`, through `$PYTHON_EXE`),
tclsh 8.6.16. Every ngspice run is one thread in its own folder under `runs/` with the kit's
`.spiceinit`; `PDK` is set to `ihp-sg13g2` by the flow. No package beyond these is used.
