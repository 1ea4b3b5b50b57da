# guardring.tcl: the tie-ring check of the matched groups of negres_core (the specification's
# fault "a deleted guard ring, caught by a layout check": DRC, LVS and the common-centroid check
# all pass a layout whose ring around the quad row is gone).
#
# cells/negres_core/rings.tsv names each group: its devices, the ring's net, implant and the row
# bands it fills. signoff/guardring.py places each device (every finger) from the kit LVS
# cross-reference, whatever its class, and judges each group on four terms: its devices lie in
# the hole(s) of ONE closed tie-diffusion ring (closed, encloses: no other device in those holes,
# as many holes as bands), of the group's implant, whose contacts sit on the group's net. This
# file runs it, reads its table strictly and makes the flow step `guardring`.

namespace eval dineg::guardring {
    variable columns {group devices elements ring holes closed encloses implant implant_want net net_want verdict why}
}
namespace eval dineg::step {}

# rings.tsv -> list of dicts {group devices net implant bands}; the python reads the same file and
# refuses the same faults, this side needs the group names to hold the table to them.
proc dineg::guardring::read_rings {file} {
    if {![file readable $file]} { error "guardring: rings table '$file' not found" }
    set fh [open $file]; set x [read $fh]; close $fh
    set out {}
    set no 0
    foreach line [split $x \n] {
        incr no
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 6} {
            error "guardring: $file line $no: [llength $f] columns, want 6 (group devices net implant bands note): '$line'"
        }
        lassign [lmap v $f {string trim $v}] g devs net imp bands
        set devs [split $devs ,]
        if {$g eq "" || $net eq "" || "" in $devs} { error "guardring: $file line $no: empty group, device or net: '$line'" }
        if {$imp ni {p+ n+}} { error "guardring: $file line $no: implant '$imp', want p+ or n+" }
        if {![string is integer -strict $bands] || $bands < 1} { error "guardring: $file line $no: bands '$bands', want a positive integer" }
        if {$g in [lmap q $out {dict get $q group}]} { error "guardring: $file line $no: group '$g' named twice" }
        lappend out [dict create group $g devices $devs net $net implant $imp bands $bands]
    }
    if {![llength $out]} { error "guardring: $file holds no groups" }
    return $out
}

# Run guardring.py; returns its output. A crash, a non-zero exit or no table is an error.
proc dineg::guardring::run {gds lvsdb rings tsv} {
    foreach {f what} [list $gds layout $lvsdb "LVS database (.lvsdb)" $rings "rings table"] {
        if {![file readable $f]} { error "guardring: $what '$f' not found" }
    }
    file delete $tsv
    set py [dineg::kit::tool python]
    if {[catch {exec $py [dineg::path signoff guardring.py] [file normalize $gds] [file normalize $lvsdb] \
            negres_core [file normalize $rings] [file normalize $tsv] 2>@1} out]} {
        error "guardring: the ring check failed: [string trim $out]"
    }
    if {![file exists $tsv]} { error "guardring: guardring.py wrote no table ($tsv): $out" }
    return $out
}

# The table guardring.py wrote -> list of dicts (one per group, in rings.tsv order). Every line
# must parse, every group of rings.tsv must be there once, and no other.
proc dineg::guardring::read_table {file groups} {
    variable columns
    if {![file readable $file]} { error "guardring: table '$file' not found" }
    set fh [open $file]; set x [read $fh]; close $fh
    set lines [split [string trimright $x \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} { error "guardring: $file: header '[lindex $lines 0]', want '[join $columns \t]'" }
    set box {\(-?[0-9.]+,-?[0-9.]+ -?[0-9.]+,-?[0-9.]+\)}
    set rows {}
    foreach line [lrange $lines 1 end] {
        set f [split $line \t]
        if {[llength $f] != [llength $columns]} { error "guardring: $file: unparsed line '$line'" }
        set r [dict create]
        foreach k $columns v $f { dict set r $k $v }
        set ok [expr {[string is integer -strict [dict get $r elements]]
            && ([dict get $r ring] eq "-" || [regexp "^$box\$" [dict get $r ring]])
            && ([dict get $r holes] eq "-" || [regexp "^$box\(\\+$box\)*\$" [dict get $r holes]])
            && [dict get $r closed] in {yes no -} && [dict get $r encloses] in {yes no}
            && [dict get $r implant] in {p+ n+ -} && [dict get $r implant_want] in {p+ n+}
            && [dict get $r net] ne "" && [dict get $r verdict] in {PASS FAIL} && [dict get $r why] ne ""}]
        if {!$ok} { error "guardring: $file: unparsed line '$line'" }
        set g [dict get $r group]
        if {[lsearch -exact [lmap q $groups {dict get $q group}] $g] < 0} {
            error "guardring: $file: group '$g' is not in the rings table"
        }
        if {[lsearch -exact [lmap q $rows {dict get $q group}] $g] >= 0} { error "guardring: $file: group '$g' twice" }
        # the verdict must follow from the terms, so a table that says PASS over a failed term is refused
        set pass [expr {[dict get $r closed] eq "yes" && [dict get $r encloses] eq "yes"
            && [dict get $r implant] eq [dict get $r implant_want] && [dict get $r net] eq [dict get $r net_want]}]
        if {$pass != ([dict get $r verdict] eq "PASS")} { error "guardring: $file: group '$g': verdict [dict get $r verdict] does not follow from its terms" }
        lappend rows $r
    }
    foreach q $groups {
        if {[lsearch -exact [lmap r $rows {dict get $r group}] [dict get $q group]] < 0} {
            error "guardring: $file: no line for group '[dict get $q group]' of the rings table"
        }
    }
    return $rows
}

proc dineg::guardring::report {rows} {
    set lines {}
    foreach r $rows {
        lappend lines [format "%-8s %3s elements  ring %s hole %s  closed %s  encloses %s  implant %s (%s)  net %s (%s)  %s" \
            [dict get $r group] [dict get $r elements] [dict get $r ring] [dict get $r holes] [dict get $r closed] \
            [dict get $r encloses] [dict get $r implant] [dict get $r implant_want] [dict get $r net] [dict get $r net_want] \
            [dict get $r verdict]]
        if {[dict get $r verdict] ne "PASS"} { lappend lines "         FAIL: [dict get $r why]" }
    }
    return $lines
}

# tclsh tcl/flow.tcl guardring ?-gds .. -cdl .. -rings .. -dir .. -lvsdb ..?
# The kit LVS runs into <dir>/lvs for the cross-reference (-lvsdb: use that LVS database of this
# same layout instead). A mismatch does not stop the check: it places the devices the comparison
# matched, and a group with a device it cannot place fails.
proc dineg::step::guardring {argv} {
    set o [dineg::flow::opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] rings [dineg::path cells negres_core rings.tsv] \
        dir [dineg::runs guardring] lvsdb ""]]
    set t0 [clock milliseconds]
    set groups [dineg::guardring::read_rings [dict get $o rings]]
    set gds [file normalize [dict get $o gds]]
    if {![file readable $gds]} { error "guardring: layout '$gds' not found (run 'make layout' first)" }
    set dir [file normalize [dict get $o dir]]
    file delete -force $dir; file mkdir $dir
    if {[dict get $o lvsdb] eq ""} {
        set r [dineg::lvs::run $gds [dict get $o cdl] negres_core [file join $dir lvs]]
        set lvsdb [dict get $r lvsdb]
        if {[dict get $r match]} {
            puts [format "guardring: LVS matches (%.1f s)" [dict get $r seconds]]
        } else {
            puts "guardring: LVS does not match ([dict get $r why]); the devices it did not match cannot be placed"
        }
    } else {
        set lvsdb [file normalize [dict get $o lvsdb]]
        if {![file readable $lvsdb]} { error "guardring: LVS database '$lvsdb' not found" }
        puts "guardring: LVS database $lvsdb"
    }
    set tsv [file join $dir guardring.tsv]
    set out [dineg::guardring::run $gds $lvsdb [dict get $o rings] $tsv]
    set fh [open [file join $dir guardring.log] w]; puts $fh $out; close $fh
    set rows [dineg::guardring::read_table $tsv $groups]
    puts [join [dineg::guardring::report $rows] \n]
    set bad [lmap r $rows {expr {[dict get $r verdict] eq "PASS" ? [continue] : [dict get $r group]}}]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    dineg::flow::summary $dir [list groups [llength $rows] failed [llength $bad] seconds $secs]
    if {[llength $bad]} {
        error "guardring: [llength $bad] group(s) not enclosed by a closed tie ring: [join $bad {, }]"
    }
    puts [format "GUARDRING: %d groups each inside a closed tie ring of its implant on its net (%.1f s)" [llength $rows] $secs]
}
