# spec.tcl: the specification table and the one list of open figures.
# A measured figure is held against its row by dineg::spec::hold; a row leaves the
# open-figures list only when it is measured and met at every corner the row names.

namespace eval dineg::spec {
    variable rows {}
    variable release 0
    # the worst of every row over the corner triples CI does not run (make corners measures them),
    # kept from the last full make, and the brief's items besides its figures
    variable triples_file [file join [file dirname [file dirname [file normalize [info script]]]] spec triples.tsv]
    variable deliverables_file [file join [file dirname [file dirname [file normalize [info script]]]] spec deliverables.tsv]
}

proc dineg::spec::load {file} {
    variable rows; variable release
    set rows {}
    if {![file readable $file]} { error "spec table '$file' not readable" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set cols {id class figure brief limit unit sense bench view conditions temps corners reason}
    set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {[lindex $f 0] eq "release"} {
            set release [lindex $f 1]
            if {![string is integer -strict $release]} { error "$file:$n: release '$release' is not an integer" }
            continue
        }
        if {[llength $f] != [llength $cols]} {
            error "$file:$n: [llength $f] fields, expected [llength $cols] ($cols)"
        }
        set r {}
        foreach c $cols v $f { dict set r $c [string trim $v] }
        set id [dict get $r id]
        if {[dict get $r class] ni {binding stretch}} { error "$file:$n: row $id: class must be binding or stretch" }
        if {[dict get $r sense] ni {min max absmax}} { error "$file:$n: row $id: sense must be min, max or absmax" }
        foreach k {brief limit} {
            if {![string is double -strict [dict get $r $k]]} { error "$file:$n: row $id: $k '[dict get $r $k]' is not a number" }
        }
        set b [dict get $r brief]; set lim [dict get $r limit]
        if {$lim != $b} {
            # one revision, from hand analysis, by a factor of 2 at most, with its reason
            if {[dict get $r reason] eq ""} { error "$file:$n: row $id: limit $lim differs from the brief's $b without a reason" }
            if {$b == 0 || $lim / $b > 2.0 + 1e-9 || $lim / $b < 0.5 - 1e-9} {
                error "$file:$n: row $id: limit $lim is more than a factor 2 from the brief's $b"
            }
        }
        foreach c [dict get $r corners] {
            if {[catch {dineg::kit::corner $c} canon]} { error "$file:$n: row $id: $canon" }
            if {$canon ne $c} { error "$file:$n: row $id: corner '$c' is written '$canon' (one name per corner)" }
        }
        lappend rows $r
    }
    return $rows
}

proc dineg::spec::row {id} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    error "no spec row '$id'"
}

# Hold one measured value against its row: 1 met, 0 missed.
proc dineg::spec::hold {id value} {
    set r [row $id]
    if {![string is double -strict $value]} { error "spec row $id: measured value '$value' is not a number" }
    set lim [dict get $r limit]
    switch [dict get $r sense] {
        min    { return [expr {$value >= $lim}] }
        max    { return [expr {$value <= $lim}] }
        absmax { return [expr {abs($value) <= $lim}] }
    }
}

# Measurement records: one file per bench run under runs/meas, lines
# "id value view corner temp" (temp: degrees C, or a span such as -40..125 for a figure taken
# over temperature). Written whole to a temporary name, then renamed.
proc dineg::spec::record {file recs} {
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]
    foreach r $recs { puts $fh [join $r \t] }
    close $fh
    file rename -force $file.tmp $file
}

proc dineg::spec::measurements {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
        set fh [open $f]; set lines [split [read $fh] \n]; close $fh
        foreach l $lines {
            if {$l eq ""} continue
            set t [split $l \t]
            if {[llength $t] != 5} { error "measurement file $f: malformed line '$l'" }
            lappend out $t
        }
    }
    return $out
}

# The worst of a list of values under a row's sense: min for a min row, max for a max row,
# largest magnitude for an absmax row.
proc dineg::spec::worst {sense vals} {
    set w ""
    foreach v $vals {
        if {$w eq ""} { set w $v; continue }
        switch $sense {
            min    { if {$v < $w} { set w $v } }
            max    { if {$v > $w} { set w $v } }
            absmax { if {abs($v) > abs($w)} { set w $v } }
        }
    }
    return $w
}

# The points a row must be measured at: every corner x every temperature token it names.
proc dineg::spec::points {r} {
    set out {}
    foreach c [dict get $r corners] { foreach t [dict get $r temps] { lappend out "$c/$t" } }
    return $out
}

# Whether a measured point counts for a row: a point the row names, or any other corner triple
# of the kit at one of the row's temperatures (make corners measures all 45): the row holds at
# every corner, its own list is the set that must be measured.
proc dineg::spec::counts {r corner temp} {
    if {"$corner/$temp" in [points $r]} { return 1 }
    if {$temp ni [dict get $r temps]} { return 0 }
    if {[catch {dineg::kit::corner $corner} canon] || $canon ne $corner} { return 0 }
    return 1
}

# The points of a row's records that count (counts), each {point value}.
proc dineg::spec::row_points {r meas} {
    set out {}
    foreach m $meas {
        lassign $m mid v view corner temp
        if {$mid ne [dict get $r id] || $view ne [dict get $r view] || ![counts $r $corner $temp]} continue
        lappend out [list "$corner/$temp" $v]
    }
    return $out
}

# Status of every row: list of {row state text worst place}; state is met, open or miss.
# A row is met only when measured at every point it names and met at each; it is a miss
# when any point that counts (counts) misses. worst/place: the worst value under the row's
# sense over every point that counts, and where. triples: a file of the worst over the other
# corner triples (write_triples), taken for a row whose records hold none of them (CI runs the
# named triples only), so a miss there stays on the list.
proc dineg::spec::status {measdir {triples ""}} {
    variable rows
    set meas [measurements $measdir]
    set kept [read_triples $triples]
    set out {}
    foreach r $rows {
        set id [dict get $r id]
        set seen {}; set nmiss 0; set vals {}; set at {}
        foreach pv [row_points $r $meas] {
            lassign $pv p v
            lappend seen $p
            lappend vals $v; dict lappend at $v $p
            if {![hold $id $v]} { incr nmiss }
        }
        set missing {}
        foreach p [points $r] { if {$p ni $seen} { lappend missing $p } }
        set extra [llength [lmap p $seen {expr {$p in [points $r] ? [continue] : $p}}]]
        set key [list $id [dict get $r view]]
        if {!$extra && [dict exists $kept $key]} {
            lassign [dict get $kept $key] kw kp kmiss kn
            lappend vals $kw; dict lappend at $kw $kp
            incr nmiss $kmiss
            lappend seen {*}[lrepeat $kn -]
            set extra $kn
        }
        set w [worst [dict get $r sense] $vals]
        set place [expr {$w eq "" ? "" : [lindex [dict get $at $w] 0]}]
        set u [unitsfx $r]
        set lim "[dict get $r sense] [dict get $r limit]$u"
        if {$nmiss} {
            lappend out [list $r miss "worst [format %.4g $w]$u at $place, missed at $nmiss of [llength $seen] points[xtra $extra] (limit $lim)" $w $place]
        } elseif {![llength $seen]} {
            lappend out [list $r open "not measured yet" "" ""]
        } elseif {[llength $missing]} {
            lappend out [list $r open "worst [format %.4g $w]$u at $place over [llength $seen] points; not measured at [join $missing {, }]" $w $place]
        } else {
            lappend out [list $r met "worst [format %.4g $w]$u at $place over [llength $seen] points[xtra $extra]" $w $place]
        }
    }
    return $out
}

# The worst over the corner triples other than a row's own, per row: a dict {id view} ->
# {worst place nmiss npoints}, from a file write_triples wrote ("" or no file: none).
proc dineg::spec::read_triples {file} {
    set out {}
    if {$file eq "" || ![file exists $file]} { return $out }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        lassign $t id view w place nmiss n
        if {[llength $t] != 6 || ![string is double -strict $w] || ![string is integer -strict $nmiss] || ![string is integer -strict $n]} {
            error "triples file $file: malformed line '$l'"
        }
        dict set out [list $id $view] [list $w $place $nmiss $n]
    }
    return $out
}

# After a full make (every row's records at all the other corner triples it can count: make
# corners), the worst of each row over them into file, so that a run of the named triples alone
# (CI) still lists a row missed elsewhere. A run without them leaves the file as it is. Returns
# 1 when it wrote.
proc dineg::spec::write_triples {measdir file} {
    variable rows
    set meas [measurements $measdir]
    set lines {}
    foreach r $rows {
        set pts [lmap pv [row_points $r $meas] {expr {[lindex $pv 0] in [points $r] ? [continue] : $pv}}]
        if {![llength $pts]} continue
        set vals [lmap pv $pts {lindex $pv 1}]
        set w [worst [dict get $r sense] $vals]
        set place [lindex $pts [lsearch -exact $vals $w] 0]
        set nmiss [llength [lmap v $vals {expr {[hold [dict get $r id] $v] ? [continue] : $v}}]]
        lappend lines [join [list [dict get $r id] [dict get $r view] $w $place $nmiss [llength $pts]] \t]
    }
    # only a full sweep: the iv records at every one of the 40 other triples
    set others [lmap c [dineg::kit::all_corners] {expr {$c in [dineg::kit::corner_names] ? [continue] : $c}}]
    set have [lsort -unique [lmap m $meas {expr {[lindex $m 0] eq "tuning_ratio" ? [lindex $m 3] : [continue]}}]]
    foreach c $others { if {$c ni $have} { return 0 } }
    set fh [open $file.tmp w]
    puts $fh "# Written by `make spec` after a full make (tcl/spec.tcl write_triples); never edited by hand."
    puts $fh "# Per spec row, its worst over the corner triples other than its own (make corners), so that a run of"
    puts $fh "# the named triples alone (CI) still lists a row missed there. id, view, worst, where, points missed, points."
    foreach l $lines { puts $fh $l }
    close $fh
    file rename -force $file.tmp $file
    return 1
}

# The brief's items besides its figures (spec/deliverables.tsv): a list of {id kind built item}.
proc dineg::spec::deliverables {file} {
    if {![file readable $file]} { error "deliverables table '$file' not readable" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        if {[llength $t] != 4} { error "$file:$n: [llength $t] fields, expected 4 (id kind built item)" }
        lappend out $t
    }
    return $out
}

# The items not built yet: those whose path does not exist under root.
proc dineg::spec::unbuilt {file root} {
    return [lmap d [deliverables $file] {expr {[file exists [file join $root [lindex $d 2]]] ? [continue] : $d}}]
}

# The project's only skip list: every row not met and every item of the brief not built yet.
# Returns the number of binding misses.
proc dineg::spec::print_open {measdir {ch stdout} {triples ""} {dfile ""} {root ""}} {
    variable release
    set st [status $measdir $triples]
    puts $ch "OPEN FIGURES"
    set nopen 0; set nmiss 0
    foreach s $st {
        lassign $s r state text
        if {$state eq "met"} continue
        incr nopen
        if {$state eq "miss" && [dict get $r class] eq "binding"} { incr nmiss }
        puts $ch [format "  %-15s %-8s brief %s%s, limit %s%s: %s" [dict get $r id] [dict get $r class] \
            [dict get $r brief] [unitsfx $r] [dict get $r limit] [unitsfx $r] $text]
    }
    set nd 0; set ub {}
    if {$dfile ne ""} {
        set nd [llength [deliverables $dfile]]
        set ub [unbuilt $dfile $root]
        foreach d $ub {
            lassign $d id kind built item
            puts $ch [format "  %-15s %-8s not built: %s (%s)" $id $kind $item $built]
        }
    }
    puts $ch "  ($nopen open of [llength $st]; release $release; binding misses $nmiss[expr {$dfile eq "" ? "" : "; [llength $ub] of $nd items not built"}])"
    return $nmiss
}

proc dineg::spec::xtra {n} { return [expr {$n ? " ($n at other corner triples)" : ""}] }

proc dineg::spec::unitsfx {r} {
    set u [dict get $r unit]
    if {$u eq "-"} { return "" }
    return " $u"
}
