# pex.tcl: RC extraction in Magic (run inside magic, batch). Reads DINEG_MAG (the .mag of
# the cell, from layout.tcl), writes DINEG_OUT/negres_core.pex.spice: the flattened cell with
# its wire resistance (extresist) and capacitance to substrate and between nets, calling the
# kit's device subcircuits so the same benches simulate it.
set cell negres_core

# Magic extracts the body of a poly resistor (rhigh) as a node of its own that only capacitors
# touch: no DC path, so the simulator's DC matrix is singular there and gmin stepping lands on a
# different operating point. The kit's resistor model carries that body capacitance itself
# (r3_cmc ca/cp), so capacitors to nodes that no device, resistor or pin touches are dropped.
proc drop_floating {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set used {}
    set caps {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {![llength $t]} continue
        set k [string tolower [string index [lindex $t 0] 0]]
        if {$k eq "c"} { continue }
        if {[string tolower [lindex $t 0]] eq ".subckt"} {
            foreach n [lrange $t 2 end] { if {![string match *=* $n]} { dict set used $n 1 } }
        } elseif {$k in {x r m v i}} {
            foreach n [lrange $t 1 end] { if {[string match *=* $n]} break; dict set used $n 1 }
        }
    }
    set out {}; set dropped 0; set nodes {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        if {[llength $t] >= 4 && [string tolower [string index [lindex $t 0] 0]] eq "c"} {
            set a [lindex $t 1]; set b [lindex $t 2]
            if {![dict exists $used $a] || ![dict exists $used $b]} {
                incr dropped
                foreach n [list $a $b] { if {![dict exists $used $n]} { dict set nodes $n 1 } }
                continue
            }
        }
        lappend out $l
    }
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
    puts "pex.tcl: dropped $dropped capacitor(s) on [dict size $nodes] node(s) with no DC path: [dict keys $nodes]"
}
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
    drop_floating ${cell}.pex.spice
} msg]} {
    puts stderr "pex.tcl: $msg"
    exit 1
}
quit -noprompt
