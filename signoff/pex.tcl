# pex.tcl: parasitic extraction in Magic (run inside magic, batch). Reads DINEG_MAG (the .mag of
# the cell, from layout.tcl) and DINEG_CELL (its name); writes into DINEG_OUT, from ONE extraction
# of the flattened cell (capacitance to substrate, coupling, resistance):
#   <cell>.c.spice, <cell>_flat_c.ext  a plain C extraction (no resistance extracted), which the
#                    extracted view is held to (tcl/extract.tcl check_caps);
#   <cell>.cc.spice  the C netlist of the extraction with resistance: each net one node, its
#                    capacitance to the substrate and every coupling (ext2spice, cthresh 0: nothing
#                    dropped), the capacitances the view takes;
#   <cell>.rc.spice  extresist's resistor network with the devices on its subnodes (ext2spice
#                    extresist on); its capacitors are not used (extresist moves every coupling of a
#                    net it cuts to the substrate: tcl/extract.tcl builds the extracted view);
#   <cell>_flat.ext, <cell>_flat.res.ext  Magic's own records, read by tcl/extract.tcl;
# and prints every extraction warning as a line "PEX-WARNING <text>" for the flow to explain.
set cell $env(DINEG_CELL)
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
    extract do local
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
    # the plain C extraction (no resistance): the reference the extracted view is held to
    extract no resistance
    extract all
    ext2spice -o ${cell}.c.spice
    file copy -force ${cell}_flat.ext ${cell}_flat_c.ext
    # the extraction the view is built from
    feedback clear
    extract warn all
    extract do resistance
    extract all
    set nw [feedback count]
    # Magic prints a warning's text itself ("Feedback #i: ..."), between these markers
    for {set i 1} {$i <= $nw} {incr i} {
        puts "PEX-WARNING-BEGIN $i"; flush stdout
        feedback find $i
        puts "PEX-WARNING-END $i [box values]"; flush stdout
    }
    puts "PEX-WARNINGS $nw"
    ext2spice -o ${cell}.cc.spice
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o ${cell}.rc.spice
} msg]} {
    puts stderr "pex.tcl: $msg"
    exit 1
}
quit -noprompt
