# Examples: dineg_top in a user's circuit

Two circuits a designer builds with the cell, each as a plain ngspice deck, as an xschem
schematic on the cell's symbol, and as a Verilog-A twin:

| file | what |
|---|---|
| `active_load.spice`, `active_load.sch` | the cell with R = 20 kOhm across V1-V2, code 8, tt 27 C, V1/V2 at a 0.6 V common mode from a centre-tapped source; a ±4 mV differential DC sweep prints R12 of the cell (the slope at the origin of id = (i1 - i2)/2 against vd), the parallel combination R ‖ R12 and the hand formula R·R12/(R + R12) |
| `lc_osc.spice`, `lc_osc.sch` | an LC oscillator: a 20 MHz tank with Q 10 and a tank loss Rp = 14 kOhm across V1-V2 (L = Rp/(Q ω0) as two halves to a 0.6 V centre tap that holds the common mode, C = 1/(ω0² L)), code 12, a 20 µA × 10 ns kick; a 3.5 µs transient prints the start-up (growth rate of the envelope, frequency), the settled amplitude (peak of V1 - V2) in two windows and the settled frequency |
| `active_load_va.spice`, `active_load_va.sch` | the active load on the Verilog-A twin `dineg_top_va` |
| `lc_osc_va.spice`, `lc_osc_va.sch` | the oscillator on the twin: the start-up only (see "The Verilog-A twin and the amplitude") |
| `xschemrc` | the kit's xschemrc plus `cells/dineg_top` on the symbol library path |

Each deck prints its figures as lines `RESULT <name> <value> <unit>`.

## Running a plain deck

From this folder, with the kit installed:

    export PDK_ROOT=/opt/pdk            # the folder that holds ihp-sg13g2
    export PDK=ihp-sg13g2
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    ngspice -b active_load.spice        # about 1 s
    ngspice -b lc_osc.spice             # about 14 s

- The transistor decks load the kit's four corner libraries by absolute paths built from
  `$PDK_ROOT` (`.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt`, and
  `cornerRES.lib res_typ`, `cornerHBT.lib hbt_typ`, `cornerCAP.lib cap_typ`): ngspice 45 expands
  the environment variable in a `.lib` or `.include` path (run here; the kit's own test
  schematics use the bare file names instead, found through the source path the kit's
  `.spiceinit` sets, which works as well). Another corner: edit the sections (ss = `mos_ss`
  `res_wcs` `hbt_wcs`, ff = `mos_ff` `res_bcs` `hbt_bcs`, sf = `mos_sf` + typical, fs = `mos_fs` +
  typical, `cap_typ` throughout); the temperature is `.temp`, the code `.param code`.
- The kit's `.spiceinit` must sit beside the deck (or in `~`; ngspice reads one of the two): it
  loads the PSP MOS models (OSDI) through `$PDK`. `PDK` unset stops the run with
  `Error: PDK: no such variable`; `PDK` naming another kit, with `Error opening osdi lib`.
- The decks reach the drop-in netlist by a path relative to their own folder,
  `../cells/dineg_top/dropin/dineg_top.spice` (ngspice resolves a relative `.include` against the
  folder of the file that holds it, not the working directory): a deck moved elsewhere needs that
  line edited.
- A missing drop-in, kit library, `.spiceinit` or compiled model is ngspice's own error and exit
  status 1 (`Error: Could not find include file ...`, `Could not find library file ...`,
  `Unknown model type psp103va`, `Error opening osdi lib ...`), never a silent result.

The Verilog-A twins need no kit library, only the compiled model, once:

    (cd ../cells/dineg_top/dropin && openvaf dineg_top_va.va -o dineg_top_va.osdi)
    ngspice -b active_load_va.spice
    ngspice -b lc_osc_va.spice

They load it with `pre_osdi ../cells/dineg_top/dropin/dineg_top_va.osdi` in `.control` (also
relative to the deck's folder). The twin's corner is its parameter `corner` (0..44: 0..4 = tt ss ff sf
fs, then the other triples as the wrapper's header lists them) and `dtemp` an offset (°C) from `.temp`.

The common mode is the user's circuit's: the cell has no common-mode path and sources a small
current out of each port (about 0.1 µA per port at code 8, tt 27 C: `icm` of `active_load.spice`
is the sum into the cell, -0.20 µA). The examples hold it with a centre-tapped source and a
centre-tapped inductor; a bias through resistors Rb from a 0.6 V source moves it by about
0.1 µA × Rb (10 mV at 100 kOhm).

## The schematics and the symbols

`cells/dineg_top/dineg_top.sym` (transistor view) and `cells/dineg_top/dineg_top_va.sym`
(Verilog-A twin, parameters `corner=0 dtemp=0` in its template and instance line) are
`type=subcircuit` symbols with the pins V1 V2 (the resistor), VDD VSS (the supply) and B0..B3
(the code, inputs). Their format is `@name @pinlist dineg_top` (resp. `dineg_top_va
corner=@corner dtemp=@dtemp`): xschem orders `@pinlist` by the drop-in's `.subckt` line, V1 V2
VDD VSS B0 B1 B2 B3 (below), and the pin boxes in the symbol file stand in that order too.

How a netlist made from a symbol reaches the drop-in file: the kit's own test schematics load
their libraries in a code block (`devices/code_shown.sym`, `format="tcleval( @value )"`, `.lib
$::MODELS_NGSPICE/cornerMOSlv.lib mos_tt`); the example schematics do the same for the corner
libraries (block `MODEL`), so the corner stays the testbench's choice. The cell's own netlist
comes with the symbol: its `spice_sym_def` attribute (xschem's way for a subcircuit symbol with
no schematic below it: the netlister writes the attribute once in place of a `.subckt` and does
not look for `dineg_top.sch`, which it would otherwise netlist as an empty subcircuit) is

    spice_sym_def="tcleval(.include [file dirname [abs_sym_path dineg_top.sym]]/dropin/dineg_top.spice
    )"

so the netlist includes `dropin/dineg_top.spice` from beside the symbol, wherever the schematic
is (the Verilog-A symbol likewise `dropin/dineg_top_va.spice`). The attribute must hold that
`.include` line alone: xschem reads the file it names, takes the pin order of `.subckt dineg_top`
there and orders `@pinlist` by the pin names (`has_included_subcircuit` in xschem.tcl), so a
symbol whose pin boxes sit in another order still netlists right; more text after the file name
makes the name unreadable (xschem then alerts in the GUI and falls back to the boxes' order), and
so does a line of the included file that is not a Tcl list (a quoted word followed by another
character than a space, `"like this"):`), which xschem reports as `error executing
has_included_subcircuit`; the tests fail on either. The Verilog-A testbench loads the compiled
model in a code block of its own (`OSDI`,
`pre_osdi [file dirname [abs_sym_path dineg_top_va.sym]]/dropin/dineg_top_va.osdi` inside
`.control`; ngspice takes more than one `.control` block and runs `pre_` commands before it reads
the circuit, wherever the block sits).
`abs_sym_path` finds the symbol through xschem's library path, which `xschemrc` here extends
with `../cells/dineg_top` (after sourcing the kit's xschemrc). In a schematic of your own: put
`cells/dineg_top` on `XSCHEM_LIBRARY_PATH` (`append XSCHEM_LIBRARY_PATH :/path/to/dineg/cells/dineg_top`
in your xschemrc), place `dineg_top.sym`, and give the testbench the four corner libraries in a
code block as the examples do. A symbol copied away from its `dropin/` folder loses its netlist:
the `.include` then names a file that is not there and ngspice stops with its error.

Open or netlist a schematic from this folder (xschem reads `./xschemrc` when started here):

    xschem active_load.sch

In batch (no X), as the tests do; HOME inside a run folder keeps xschem's recent-files list
(~/.xschem) from growing with every run:

    mkdir -p simulations /tmp/xs
    HOME=/tmp/xs xschem -n -s -q -x -l $PWD/simulations/xschem.log --rcfile $PWD/xschemrc \
        -o $PWD/simulations -N active_load.spice active_load.sch
    cp .spiceinit simulations/ && cd simulations && ngspice -b active_load.spice

In batch xschem sends its standard output and error to /dev/null: its messages reach only the
`-l` log. It exits 0 with a symbol it cannot find (the log says `Symbol not found`, the netlist
`x1 - dineg_top IS MISSING !!!!`) and 10 on an undriven input (`Error: undriven node: B3`). The
examples' `xschemrc` stops xschem with status 1 when `PDK_ROOT` does not hold the kit or `PDK` names
another kit (an error raised in an rc file is passed over without a word, and every symbol of the
cell would then be missing).

## What they give (tt, 27 °C; ngspice 45, kit 0.3.0)

Run with `tests/test_24_examples.tcl` (below), which holds each against the project's benches:

| example | figure | value | against |
|---|---|---|---|
| active_load | R12, code 8 | -11893.2 Ω | iv bench `r12_c8` -11893.2 Ω |
| active_load | R ‖ R12, R = 20 kOhm | -29341.3 Ω | R·R12/(R + R12) -29341.3 Ω |
| active_load_va | R12, code 8 | -11893.1 Ω | the transistors', within the view-agreement row (5 %) |
| lc_osc | amplitude, settled (peak of V1 - V2) | 0.5469 V | osc bench (`tclsh tcl/flow.tcl osc -view sch -corner tt -temp 27 -code 12`) 0.5471 V |
| lc_osc | frequency, settled / at start-up | 19.528 / 19.590 MHz | 1/(2π √(L (C + Ccell))) = 19.599 MHz, Ccell = Im Y12/ω at 20 MHz from the Y12 bench (`tclsh tcl/flow.tcl yac -view sch -corner tt -temp 27 -codes 12`), 234.8 fF |
| lc_osc | envelope growth at start-up | 2.44 /µs | (the osc bench fits 2.39 /µs over whole periods) |
| lc_osc_va | frequency / growth at start-up | 19.563 MHz / 2.46 /µs | lc_osc's, within 0.5 % / 5 % |

The schematics' netlists give the plain decks' figures (to 0.1 %, the same digits in these runs).

## The Verilog-A twin and the amplitude

The twin is fitted to the transistor view's DC curve over ±250 mV (the view-agreement row);
beyond that its differential current keeps rising almost linearly (code 12, tt 27 °C: -52 µA at
vd = 0.5 V where the transistors give -38 µA and fold back). Its effective negative resistance
never rises to the tank's 14 kOhm, so an oscillator on the twin grows without bound (past 1e27 V
within 3 µs of the kick, run here). `lc_osc_va.spice` therefore runs the start-up only (0.5 µs)
and prints its growth and frequency; the settled amplitude comes from the transistor view.

## Tests

`tests/test_24_examples.tcl` (`tclsh tests/run.tcl test_24_examples`) copies examples/, the
symbols and the drop-in files into a fresh folder laid out as this tree, with only the kit's
`.spiceinit` beside the decks, and runs each deck with plain `ngspice -b` (PDK=ihp-sg13g2) and
each schematic through xschem in batch:
- `examples_active_load`: R12 within 0.5 % of the iv bench's `r12_c8` (run there when missing),
  R ‖ R12 within 0.1 % of the hand formula, the twin's R12 within the view-agreement row's limit;
- `examples_lc_osc`: the amplitude within 1 % of the osc bench and settled (0.1 % between its
  windows), the frequency within 0.5 % (start-up) and 1 % (settled) of the hand formula, the
  schematic's netlist equal to the deck, the twin's start-up frequency (0.5 %) and growth (5 %);
- `examples_xschem`: each other schematic netlisted, its instance connecting the nets named after
  the pins in the drop-in's `.subckt` order, its figures equal to the plain deck's (0.1 %);
- `examples_symbol_garbled`: copies of the symbols with V1/V2 swapped in the format, the VSS pin
  dropped, the names of the B0/B1 pin boxes swapped, the twin's parameters dropped, each failing
  the pin-order check or xschem's own guard (a V1/V2 swap leaves R12 as it was, so only the
  order can see it); the B0/B1 boxes merely reordered, in either symbol, netlist the same;
- `examples_missing_inputs`: no drop-in, no cornerHBT.lib in the kit, PDK unset, no
  `.spiceinit`, no compiled model, a failed `meas`, no symbol, a wrong PDK_ROOT or PDK for
  xschem, an undriven code input: each fails with the tool's own error;
- `examples_checks`: the comparisons and the pin-order check on made-up inputs, just inside and
  just past each limit.

About 45 s in all on 2 cores (run here): most of it `examples_lc_osc`, where the osc bench (about
33 s, run when the test run root lacks its record) runs beside the oscillator deck and its
schematic's netlist (about 14 s each).
