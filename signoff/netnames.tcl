# netnames.tcl: the schematic names of the nets of Magic's extraction of negres_core.
#
# Magic names a net it has no label for by a point on it (a_n1998_6216#, w_n3160_10220#), so the
# extracted view and its capacitance table (runs/pex) say nothing about which schematic net a
# number belongs to. signoff/netnames.py looks up the layout net at each node's point in the kit
# LVS's extracted layout netlist (the .lvsdb) and names it through the LVS cross-reference; the
# table it writes holds "magic<TAB>schematic" lines, one per node line (and the substrate line) of
# the .ext, "-" for a poly resistor's body. What it refuses (a node it cannot name, two nodes on
# one schematic net, an unknown Magic type, a garbled .ext, an LVS that did not match) is listed
# in netnames.py's header.

namespace eval dineg::netnames {
    # netnames.py's summary of its last run (counts, schematic nets no Magic node landed on)
    variable note ""
}

# The table of a netnames.py run: dict magic -> schematic, in the file's order. Any line that is
# not a comment or exactly two tab-separated names is an error, so is a Magic name twice.
proc dineg::netnames::read_table {file} {
    if {![file readable $file]} { error "netnames: table '$file' not found" }
    set fh [open $file]; set text [read $fh]; close $fh
    set map [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 2 || [regexp {\s} [join $f ""]] || [lindex $f 0] eq "" || [lindex $f 1] eq ""} {
            error "netnames: $file:$n: not 'magic<TAB>schematic': '$line'"
        }
        lassign $f m s
        if {[dict exists $map $m]} { error "netnames: $file:$n: Magic net '$m' twice" }
        dict set map $m $s
    }
    if {![dict size $map]} { error "netnames: $file holds no names" }
    return $map
}

# Name the nets of a Magic .ext (ext) of the layout gds (cell top) through the kit LVS database
# lvsdb; writes the table to out and returns it as a dict magic -> schematic. Nothing is left at
# out when it fails.
proc dineg::netnames::map {gds lvsdb top ext out} {
    foreach {f what} [list $gds "layout GDS" $lvsdb "LVS database (.lvsdb)" $ext "Magic .ext"] {
        if {![file readable $f]} { error "netnames: $what '$f' not found" }
    }
    set py [dineg::kit::tool python]
    file delete -force $out
    file mkdir [file dirname [file normalize $out]]
    if {[catch {exec $py [file join $dineg::root signoff netnames.py] [file normalize $gds] \
            [file normalize $lvsdb] $top [file normalize $ext] [file normalize $out] 2>@1} msg]} {
        file delete -force $out
        # exec adds its own line about the exit status: the script's message says why
        regsub {\s*child process exited abnormally$} [string trim $msg] {} msg
        error "netnames: [regsub {^netnames\.py: } $msg {}]"
    }
    variable note [string trim $msg]
    return [read_table $out]
}

namespace eval dineg::step {}

# The schematic names of the nets of runs/pex (-ext) through the kit LVS of runs/lvs (-lvsdb, the
# .lvsdb there when not given) on the layout -gds; the table into -out, printed.
proc dineg::step::netnames {argv} {
    set o [dineg::flow::opts $argv [dict create gds [dineg::runs layout negres_core.gds] lvsdb "" \
        ext [dineg::runs pex negres_core_flat.ext] out [dineg::runs pex netnames.tsv]]]
    set lvsdb [dict get $o lvsdb]
    if {$lvsdb eq ""} {
        set dbs [glob -nocomplain -directory [dineg::runs lvs] *.lvsdb]
        if {[llength $dbs] != 1} {
            error "netnames: [llength $dbs] .lvsdb files in [dineg::runs lvs], one expected (run 'make lvs' first)"
        }
        set lvsdb [lindex $dbs 0]
    }
    set t0 [clock milliseconds]
    set map [dineg::netnames::map [dict get $o gds] $lvsdb negres_core [dict get $o ext] [dict get $o out]]
    dict for {m s} $map { puts [format "  %-20s %s" $m $s] }
    set bodies [llength [lsearch -all -exact [dict values $map] -]]
    puts $dineg::netnames::note
    puts [format "NETNAMES: %d Magic nets named, %d resistor bodies (-), in %s (%.1f s)" \
        [expr {[dict size $map] - $bodies}] $bodies [dict get $o out] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
