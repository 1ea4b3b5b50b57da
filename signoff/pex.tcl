# pex.tcl: RC extraction in Magic (run inside magic, batch). Reads DINEG_MAG (the .mag of
# the cell, from layout.tcl), writes DINEG_OUT/negres_core.pex.spice: the flattened cell with
# its wire resistance (extresist) and capacitance to substrate and between nets, calling the
# kit's device subcircuits so the same benches simulate it.
set cell negres_core
set mag $env(DINEG_MAG)
set out $env(DINEG_OUT)
if {[catch {
    cd $out
    addpath [file dirname $mag]
    load [file rootname $mag]
    # flatten into a working cell so device cells do not hide wire RC; labels stay
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do local
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice format ngspice
    ext2spice extresist on
    ext2spice cthresh 0.01
    ext2spice rthresh 1
    ext2spice subcircuit top on
    ext2spice -o ${cell}.pex.spice
} msg]} {
    puts stderr "pex.tcl: $msg"
    exit 1
}
quit -noprompt
