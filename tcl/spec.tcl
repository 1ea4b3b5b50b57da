# spec.tcl: the specification table and the one list of open figures.
# A measured figure is held against its row by dineg::spec::hold; a row leaves the
# open-figures list only when it is measured and met at every corner the row names.

namespace eval dineg::spec {
    variable rows {}
    variable release 0
    # beside spec.tsv: the worst of every row over all 45 corner triples, kept from the last full
    # make; the specification's items besides its figures; the design attempts on the rows missed
    variable dir [file join [file dirname [file dirname [file normalize [info script]]]] spec]
    variable triples_file [file join $dir triples.tsv]
    variable deliverables_file [file join $dir deliverables.tsv]
    variable attempts_file [file join $dir attempts.tsv]
}

# Read the specification table. Every row is a row of the brief (../shared/brief.md, read here)
# with the specification's limit, sense, unit and class, and every row of the brief is in the table: a
# table that eases, tightens or drops a row is refused, naming the row and the specification's figure.
proc dineg::spec::load {file} {
    variable rows; variable release
    # a table refused leaves no rows behind
    set rows {}; set release 0; set out {}; set rel 0
    if {![file readable $file]} { error "spec table '$file' not readable" }
    set brief [dineg::brief::rows]
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set cols {id class figure limit unit sense bench view conditions temps corners}
    set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {[lindex $f 0] eq "release"} {
            set rel [lindex $f 1]
            if {![string is integer -strict $rel] || $rel < 0} { error "$file:$n: release '$rel' is not a whole number" }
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
        if {![string is double -strict [dict get $r limit]]} { error "$file:$n: row $id: limit '[dict get $r limit]' is not a number" }
        if {[lsearch -exact [lmap x $out {dict get $x id}] $id] >= 0} { error "$file:$n: row $id given twice" }
        if {[catch {dineg::brief::row_of $id $brief} b]} { error "$file:$n: $b" }
        set u [expr {[dict get $b unit] eq "-" ? "" : " [dict get $b unit]"}]
        if {[dict get $r limit] != [dict get $b value]} {
            error "$file:$n: row $id: limit [dict get $r limit] is not the specification's [dict get $b value]$u (a limit of the brief is never changed)"
        }
        foreach k {sense unit class} bk {sense unit class} {
            if {[dict get $r $k] ne [dict get $b $bk]} { error "$file:$n: row $id: $k '[dict get $r $k]' is not the specification's '[dict get $b $bk]'" }
        }
        foreach c [dict get $r corners] {
            if {[catch {dineg::kit::corner $c} canon]} { error "$file:$n: row $id: $canon" }
            if {$canon ne $c} { error "$file:$n: row $id: corner '$c' is written '$canon' (one name per corner)" }
        }
        lappend out $r
    }
    set have [lmap x $out {dict get $x id}]
    set lost [lmap id [dict keys $dineg::brief::keys] {expr {$id in $have ? [continue] : $id}}]
    if {[llength $lost]} { error "$file: the specification's row(s) [join $lost {, }] missing" }
    set rows $out; set release $rel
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
# sense over every point that counts, and where. triples: the file write_triples keeps from the
# last full make (per row its worst over all 45 triples x temperatures, where, and its misses and
# points). A run that measured fewer points of a row than that file counts (CI: the named triples
# and the kept worst places, which it re-runs) takes the file in: the kept worst where the run did
# not measure that place, and the kept counts, so a miss the full run found stays on the list.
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
        set missing [lmap p [points $r] {expr {$p in $seen ? [continue] : $p}}]
        set npts [llength $seen]
        set note [xtra [llength [lmap p $seen {expr {$p in [points $r] ? [continue] : $p}}]]]
        set key [list $id [dict get $r view]]
        set before ""
        if {[dict exists $kept $key]} {
            lassign [dict get $kept $key] kw kp kmiss kn
            set before "; the last full make: worst [format %.4g $kw][unitsfx $r] at $kp, missed at $kmiss of $kn points"
        }
        if {$npts && [dict exists $kept $key] && $npts < [lindex [dict get $kept $key] 3]} {
            lassign [dict get $kept $key] kw kp kmiss kn
            if {$kp ni $seen} { lappend vals $kw; dict lappend at $kw $kp }
            set note " ($npts measured in this run, the rest as the last full make found them: spec/[file tail $triples])"
            set nmiss [expr {max($nmiss, $kmiss)}]
            set npts $kn
        }
        set w [worst [dict get $r sense] $vals]
        set place [expr {$w eq "" ? "" : [lindex [dict get $at $w] 0]}]
        set u [unitsfx $r]
        set lim "[dict get $r sense] [dict get $r limit]$u"
        if {$nmiss} {
            lappend out [list $r miss "worst [format %.4g $w]$u at $place, missed at $nmiss of $npts points$note (limit $lim)" $w $place]
        } elseif {![llength $seen]} {
            lappend out [list $r open "not measured in this run (limit $lim$before)" "" ""]
        } elseif {[llength $missing]} {
            lappend out [list $r open "worst [format %.4g $w]$u at $place over [llength $seen] points; not measured at [join $missing {, }] (limit $lim)" $w $place]
        } else {
            lappend out [list $r met "worst [format %.4g $w]$u at $place over $npts points$note" $w $place]
        }
    }
    return $out
}

# The file write_triples wrote, per row: a dict {id view} -> {worst place nmiss npoints} ("" or
# no file: none).
proc dineg::spec::read_triples {file} {
    set out {}
    if {$file eq "" || ![file exists $file]} { return $out }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        lassign $t id view w place nmiss n
        if {[llength $t] != 6 || ![string is double -strict $w] || ![string is integer -strict $nmiss] || ![string is integer -strict $n]
            || ![regexp {^[a-z_]+/-?[0-9.]+(\.\.-?[0-9.]+)?$} $place]} {
            error "triples file $file: malformed line '$l'"
        }
        dict set out [list $id $view] [list $w $place $nmiss $n]
    }
    return $out
}

# After a full make (the iv records at all 40 corner triples beside the named five: make corners),
# each row's worst over every point that counts (all 45 triples x its temperatures), where, how
# many points miss and how many there are, into file: CI re-runs each row's bench at that place
# (flow triples) and takes the counts in (status). A run without the full sweep leaves the file as
# it is. Returns 1 when it wrote.
proc dineg::spec::write_triples {measdir file} {
    variable rows
    set meas [measurements $measdir]
    set others [lmap c [dineg::kit::all_corners] {expr {$c in [dineg::kit::corner_names] ? [continue] : $c}}]
    set have [lsort -unique [lmap m $meas {expr {[lindex $m 0] eq "tuning_ratio" ? [lindex $m 3] : [continue]}}]]
    foreach c $others { if {$c ni $have} { return 0 } }
    set lines {}
    foreach r $rows {
        set pts [row_points $r $meas]
        if {![llength $pts]} continue
        set vals [lmap pv $pts {lindex $pv 1}]
        set w [worst [dict get $r sense] $vals]
        set place [lindex $pts [lsearch -exact $vals $w] 0]
        set nmiss [llength [lmap v $vals {expr {[hold [dict get $r id] $v] ? [continue] : $v}}]]
        # six digits: the extracted view's figures move in the ninth from one Magic run folder to
        # another (tcl/flow.tcl magic), and the file is a committed view make must write again alike
        lappend lines [join [list [dict get $r id] [dict get $r view] [format %.6g $w] $place $nmiss [llength $pts]] \t]
    }
    set fh [open $file.tmp w]
    puts $fh "# Written by `make spec` after a full make (tcl/spec.tcl write_triples); never edited by hand."
    puts $fh "# Per spec row, its worst over all 45 corner triples x its temperatures and where: CI re-runs the row's"
    puts $fh "# bench there (tcl/flow.tcl triples) and tests/test_15_triples.tcl holds the value it gets to this one."
    puts $fh "# id, view, worst, where (triple/temperature), points missed, points."
    foreach l $lines { puts $fh $l }
    close $fh
    file rename -force $file.tmp $file
    return 1
}

# Whether a run's records agree with the kept worst of every row (read_triples): the run must hold
# a record at each kept place, within tol (relative) of the kept value, and no point it measured
# may be worse than the kept worst by more than tol (the full run would then have kept that one).
# Returns the disagreements, one line each ({} when the file is what a full make would write at the
# points this run measured).
proc dineg::spec::check_triples {kept meas {tol 1e-3}} {
    set out {}
    dict for {key v} $kept {
        lassign $key id view
        lassign $v kw kp
        if {[catch {row $id} r]} { lappend out "$id: not a row of the spec table"; continue }
        if {[dict get $r view] ne $view} { lappend out "$id: kept for view $view, the row is held on [dict get $r view]"; continue }
        set pts [row_points $r $meas]
        set here [lsearch -exact -index 0 $pts $kp]
        set u [unitsfx $r]
        if {$here < 0} {
            lappend out "$id: no record at its kept worst place $kp in this run"
        } else {
            set v [lindex $pts $here 1]
            if {abs($v - $kw) > $tol * abs($kw)} {
                lappend out "$id: [format %.6g $v]$u at $kp, kept [format %.6g $kw]$u ([format %+.3f [expr {100.0 * ($v - $kw) / abs($kw)}]] %)"
            }
        }
        set sense [dict get $r sense]
        foreach pv $pts {
            lassign $pv p v
            set worse [expr {$sense eq "min" ? $kw - $v : $sense eq "max" ? $v - $kw : abs($v) - abs($kw)}]
            if {$worse > $tol * abs($kw)} { lappend out "$id: [format %.6g $v]$u at $p is worse than the kept worst [format %.6g $kw]$u at $kp" }
        }
    }
    return $out
}

# The specification's items besides its figures (spec/deliverables.tsv): a list of dicts {id kind check
# words note}; check is a list of terms file:<path> and test:<name>, all of which must hold.
proc dineg::spec::deliverables {file} {
    if {![file readable $file]} { error "deliverables table '$file' not readable" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0; set ids {}
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        if {[llength $t] != 5} { error "$file:$n: [llength $t] fields, expected 5 (id kind check words note)" }
        lassign $t id kind check words note
        if {$kind ni {cell view bench practice fault {next phase}}} { error "$file:$n: item $id: kind '$kind' is not cell, view, bench, practice, fault or next phase" }
        if {$id in $ids} { error "$file:$n: item $id given twice" }
        if {![llength $check]} { error "$file:$n: item $id has no check" }
        foreach c $check {
            if {![regexp {^(file|test):\S+$} $c]} { error "$file:$n: item $id: check '$c' is neither file:<path> nor test:<name>" }
        }
        if {[string trim $words] eq ""} { error "$file:$n: item $id: no words of the brief" }
        lappend ids $id
        lappend out [dict create id $id kind $kind check $check words $words note $note]
    }
    return $out
}

# The results of a test run (tests/run.tcl writes them: name, ok or FAIL, seconds): a dict name ->
# ok|FAIL, or "" when there is no such file.
proc dineg::spec::test_results {file} {
    if {$file eq "" || ![file exists $file]} { return "" }
    set out {}
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {$l eq ""} continue
        lassign [split $l \t] name st
        if {$st ni {ok FAIL}} { error "test results $file: malformed line '$l'" }
        dict set out $name $st
    }
    return $out
}

# Why an item is not built yet: the checks of it that fail, each with its reason ({} when built).
# root: the repository the paths are under; results: test_results ("": no test run).
proc dineg::spec::gaps {d root results} {
    set out {}
    foreach c [dict get $d check] {
        regexp {^(file|test):(.*)$} $c -> k v
        if {$k eq "file"} {
            if {![file exists [file join $root $v]]} { lappend out "$v missing" }
        } elseif {$results eq ""} {
            lappend out "test $v not run"
        } elseif {![dict exists $results $v]} {
            lappend out "test $v not in the last test run"
        } elseif {[dict get $results $v] ne "ok"} {
            lappend out "test $v failed"
        }
    }
    return $out
}

# The items not built yet: a list of {item gaps}.
proc dineg::spec::unbuilt {file root results} {
    set out {}
    foreach d [deliverables $file] {
        set g [gaps $d $root $results]
        if {[llength $g]} { lappend out [list $d $g] }
    }
    return $out
}

# The design attempts per row (spec/attempts.tsv): a dict row -> list of dicts {attempt design
# where best place analysis}. Every row must be a spec row (load the table first).
proc dineg::spec::attempts {file} {
    variable rows
    if {![file readable $file]} { error "attempts table '$file' not readable" }
    set ids [lmap r $rows {dict get $r id}]
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set t [split $l \t]
        if {[llength $t] != 7} { error "$file:$n: [llength $t] fields, expected 7 (row attempt design where best place analysis)" }
        lassign $t id k design where best place analysis
        if {$id ni $ids} { error "$file:$n: '$id' is not a row of the spec table" }
        if {![string is integer -strict $k] || $k < 1} { error "$file:$n: row $id: attempt '$k' is not a positive whole number" }
        if {[dict exists $out $id] && $k in [lmap a [dict get $out $id] {dict get $a attempt}]} { error "$file:$n: row $id: attempt $k given twice" }
        if {![string is double -strict $best]} { error "$file:$n: row $id: best figure '$best' is not a number" }
        foreach {what v} [list design $design where $where place $place analysis $analysis] {
            if {[string trim $v] eq ""} { error "$file:$n: row $id attempt $k: no $what" }
        }
        dict lappend out $id [dict create attempt $k design $design where $where best $best place $place analysis $analysis]
    }
    return $out
}

# A row's recorded attempts: {n best place attempt missing}: n the attempts whose design and
# analysis files exist under root, best the best of their figures under the row's sense (and
# where, which attempt), missing the files named but absent.
proc dineg::spec::attempt_summary {r atts root} {
    set id [dict get $r id]
    set n 0; set best ""; set bp ""; set bk ""; set missing {}
    if {![dict exists $atts $id]} { return [list 0 "" "" "" {}] }
    foreach a [dict get $atts $id] {
        set gone [lmap k {where analysis} {expr {[file exists [file join $root [dict get $a $k]]] ? [continue] : [dict get $a $k]}}]
        if {[llength $gone]} { lappend missing {*}$gone; continue }
        incr n
        set v [dict get $a best]
        # the best attempt is the one whose worst is least bad: the opposite of worst under the sense
        set better [expr {$best eq "" ? 1 : [dict get $r sense] eq "min" ? $v > $best : [dict get $r sense] eq "max" ? $v < $best : abs($v) < abs($best)}]
        if {$better} { set best $v; set bp [dict get $a place]; set bk [dict get $a attempt] }
    }
    return [list $n $best $bp $bk [lsort -unique $missing]]
}

# What refuses a release: every item not built, every row not measured at all its points, and
# every missed row without three recorded attempts whose design and analysis exist (the only rows
# that may stand at a release, printed unmet with their best figure). Returns a list of reasons.
proc dineg::spec::release_blockers {st ub atts root} {
    set out {}
    foreach u $ub { lappend out "item [dict get [lindex $u 0] id] not built" }
    foreach s $st {
        lassign $s r state
        set id [dict get $r id]
        if {$state eq "open"} { lappend out "row $id not measured at every point" }
        if {$state ne "miss"} continue
        lassign [attempt_summary $r $atts $root] n - - - missing
        if {$n < 3} {
            lappend out "row $id missed with $n recorded attempt(s)[expr {[llength $missing] ? " ([join $missing {, }] missing)" : ""}]; three and their analysis let it stand"
        }
    }
    return $out
}

# The project's only skip list: every row not met (a missed row with its attempts and best
# figure) and every item of the brief not built yet. o: a dict of triples (file), deliverables
# (file), attempts (file), root (the repository), results (test_results); any may be absent.
# Returns {binding-misses blockers}: blockers what refuses a release (release_blockers).
proc dineg::spec::print_open {measdir {ch stdout} {o {}}} {
    variable release
    foreach k {triples deliverables attempts root results} { if {![dict exists $o $k]} { dict set o $k "" } }
    set st [status $measdir [dict get $o triples]]
    set atts [expr {[dict get $o attempts] eq "" ? {} : [attempts [dict get $o attempts]]}]
    set root [dict get $o root]
    puts $ch "OPEN FIGURES"
    set nopen 0; set nmiss 0
    foreach s $st {
        lassign $s r state text
        if {$state eq "met"} continue
        incr nopen
        if {$state eq "miss" && [dict get $r class] eq "binding"} { incr nmiss }
        puts $ch [format "  %-17s %-10s %s" [dict get $r id] [dict get $r class] $text]
        if {$state eq "miss"} {
            lassign [attempt_summary $r $atts $root] n best bp bk missing
            set a "attempts recorded: $n"
            if {$n} { append a ", best [format %.4g $best][unitsfx $r] at $bp (attempt $bk)" }
            if {[llength $missing]} { append a "; named but missing: [join $missing {, }]" }
            puts $ch "  [string repeat { } 28]$a"
        }
    }
    set ub {}; set nd 0
    if {[dict get $o deliverables] ne ""} {
        set nd [llength [deliverables [dict get $o deliverables]]]
        set ub [unbuilt [dict get $o deliverables] $root [dict get $o results]]
        foreach u $ub {
            lassign $u d g
            set note [expr {[dict get $d note] eq "" ? "" : " ([dict get $d note])"}]
            puts $ch [format "  %-17s %-10s not built: \"%s\"%s: %s" [dict get $d id] [dict get $d kind] [dict get $d words] $note [join $g {; }]]
        }
    }
    set bl [release_blockers $st $ub $atts $root]
    puts $ch "  ($nopen of [llength $st] rows open, $nmiss binding missed[expr {$nd ? "; [llength $ub] of $nd items not built" : ""}]; release $release[expr {[llength $bl] ? ", the next refused while [llength $bl] of these stand" : ", nothing stands in the way of the next"}])"
    return [list $nmiss $bl]
}

proc dineg::spec::xtra {n} { return [expr {$n ? " ($n at other corner triples)" : ""}] }

proc dineg::spec::unitsfx {r} {
    set u [dict get $r unit]
    if {$u eq "-"} { return "" }
    return " $u"
}
