# pex.tcl: parasitic extraction in Magic (run inside magic, batch). Reads DINEG_MAG (the .mag of
# the cell, from layout.tcl) and DINEG_CELL (its name); writes into DINEG_OUT, from ONE extraction
# of the flattened cell (capacitance to substrate, coupling, resistance):
#   <cell>.cc.spice  the plain C extraction: each net one node, its capacitance to the substrate
#                    and every coupling capacitance (ext2spice, cthresh 0: nothing dropped);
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
    extract warn all
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do local
    extract all
    set nw [feedback count]
    # Magic prints a warning's text itself ("Feedback #i: ..."), between these markers
    for {set i 1} {$i <= $nw} {incr i} {
        puts "PEX-WARNING-BEGIN $i"; flush stdout
        feedback find $i
        puts "PEX-WARNING-END $i [box values]"; flush stdout
    }
    puts "PEX-WARNINGS $nw"
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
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
