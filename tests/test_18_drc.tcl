# DRC on the kit's full deck (signoff/drc.tcl): main, extra (maximal) and antenna rules on the
# real layout; the planted cut spacing (a Via1 moved, faults/cut_spacing.py) and metal spacing
# (a Metal1 patch, faults/metal_spacing.py) one 5 nm grid step under their rules and exactly at
# them; and the reading of a run: a cut-short or garbled database, a deck's missing section,
# counts per rule, a crash or a database read two ways, a missing layout.
# A real DRC run costs about 25 s: the four of this file run two at a time, each KLayout on one
# thread, in the first test; the others read their results.

namespace eval ::drc18 { variable runs {} }

proc ::drc18::py {args} {
    return [exec [dineg::kit::tool python] {*}$args 2>@1]
}

# Flow steps as separate processes, two at a time, each DRC with one KLayout thread (two cores
# in all); returns {status output} per step, in order.
proc ::drc18::flows {steps} {
    set had [info exists ::env(DINEG_DRC_THREADS)]
    if {$had} { set saved $::env(DINEG_DRC_THREADS) }
    set ::env(DINEG_DRC_THREADS) 1
    set res {}
    try {
        for {set i 0} {$i < [llength $steps]} {incr i 2} {
            set pipes [lmap args [lrange $steps $i $i+1] {open |[list $::TCLSH [dineg::path tcl flow.tcl] {*}$args 2>@1] r}]
            foreach p $pipes {
                set out [read $p]
                lappend res [list [catch {close $p}] $out]
            }
        }
    } finally {
        if {$had} { set ::env(DINEG_DRC_THREADS) $saved } else { unset ::env(DINEG_DRC_THREADS) }
    }
    return $res
}

# The result of one of the first test's runs: {status output}.
proc ::drc18::run {name} {
    variable runs
    if {![dict exists $runs $name]} { error "the DRC run '$name' was not made (drc_full_deck_clean did not run or failed before it)" }
    return [dict get $runs $name]
}

# The rules a flow's DRC output lists: rule -> {deck count}.
proc ::drc18::rules {out} {
    set r {}
    foreach {- rule deck n} [regexp -all -inline -line {^  (\S+) \((\S*) deck\): (\d+)$} $out] { dict set r $rule [list $deck $n] }
    return $r
}

proc ::drc18::lyrdb {dir} { return [lindex [glob -directory $dir *_full.lyrdb] 0] }
proc ::drc18::slurp {f} { set fh [open $f]; fconfigure $fh -encoding utf-8; set x [read $fh]; close $fh; return $x }
proc ::drc18::spit {f x} { set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $x; close $fh }

# A copy of the clean run's folder, to garble.
proc ::drc18::copy {name} {
    set d [R drc18 files $name]
    file delete -force $d; file mkdir [file dirname $d]
    file copy [R drc18 clean] $d
    return $d
}

# The error check gives on dir (the layout was negres_core.gds, top negres_core), or "" when it passes.
proc ::drc18::check_error {dir} {
    if {[catch {dineg::drc::check $dir negres_core.gds negres_core} msg]} { return $msg }
    return ""
}

# One marker of the given rule, as KLayout writes it.
proc ::drc18::item {rule} {
    return "  <item>\n   <tags />\n   <category>'$rule'</category>\n   <cell>negres_core</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n   <image />\n   <values>\n    <value>box: (0,0;0.1,0.1)</value>\n   </values>\n  </item>\n"
}

# The database in dir with its (empty) markers replaced by these.
proc ::drc18::with_items {dir items} {
    set f [lyrdb $dir]; set x [slurp $f]
    if {![regsub {<items>\s*</items>|<items\s*/>} $x "<items>\n[join $items {}] </items>" x]} { error "no empty <items> in $f" }
    spit $f $x
}

test drc_full_deck_clean {
    if {![file exists [R layout negres_core.gds]]} { ok cdl; ok layout }
    set gds [R layout negres_core.gds]
    file mkdir [R drc18]
    # the faults' copies: a Via1 one grid step under V1.b and at it, a Metal1 patch one step
    # under M1.b, and one layout with both the Via1 and a Metal1 patch at their rules
    set ::drc18::msgs [dict create \
        cut_under [::drc18::py [dineg::path faults cut_spacing.py] $gds [R drc18 cut_under.gds]] \
        cut_at [::drc18::py [dineg::path faults cut_spacing.py] $gds [R drc18 cut_at.gds] 0.22] \
        metal_under [::drc18::py [dineg::path faults metal_spacing.py] $gds [R drc18 metal_under.gds]]]
    dict set ::drc18::msgs metal_at [::drc18::py [dineg::path faults metal_spacing.py] [R drc18 cut_at.gds] [R drc18 both_at.gds] 0.18]
    set names {clean cut_under metal_under both_at}
    set steps [list [list drc -gds $gds -dir [R drc18 clean]] \
        [list drc -gds [R drc18 cut_under.gds] -dir [R drc18 cut_under]] \
        [list drc -gds [R drc18 metal_under.gds] -dir [R drc18 metal_under]] \
        [list drc -gds [R drc18 both_at.gds] -dir [R drc18 both_at]]]
    set t0 [clock milliseconds]
    foreach n $names r [::drc18::flows $steps] { dict set ::drc18::runs $n $r }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    lassign [::drc18::run clean] st out
    check {!$st} "DRC of the real layout failed:\n$out"
    check {[regexp -line {^DRC: 0 violations in ([0-9.]+) s, 1 run\(s\); decks main \((\d+) rules\), antenna \((\d+) rules\), sg13g2_maximal \((\d+) rules\); density left out} $out - t nmain nant nmax]} \
        "the DRC output does not name the three decks with their rules:\n$out"
    check {$nmain > 0 && $nant > 0 && $nmax > 0} "a deck wrote no rule: main $nmain, antenna $nant, maximal $nmax"
    check {[dict size [::drc18::rules $out]] == 0} "a clean run listed rules:\n$out"
    set sum [::drc18::slurp [R drc18 clean summary.txt]]
    check {[regexp -line {^violations 0$} $sum] && [regexp -line {^decks main,antenna,sg13g2_maximal$} $sum]} "the run's summary does not hold 0 violations and the three decks:\n$sum"
    return "main $nmain, antenna $nant, maximal $nmax rules; 0 violations in $t s (the file's four runs, two at a time: $secs s)"
}

test drc_cut_spacing_v1b {
    # one Via1 moved to one grid step under V1.b from its nearest Via1: the run fails on V1.b and
    # on nothing else; the same Via1 moved to V1.b exactly is in the passing run (drc_spacings_at_rule_pass)
    set under [dict get $::drc18::msgs cut_under]; set at [dict get $::drc18::msgs cut_at]
    check {[regexp {^(Via1 \S+ um) moved .* spacing 0\.215 um, was ([0-9.]+) um \(V1\.b asks 0\.22 um} $under - via was]} "the cut fault did not report a 0.215 um Via1 spacing against V1.b 0.22 um: $under"
    check {[regexp {^(Via1 \S+ um) moved .* spacing 0\.220 um} $at - via_at] && $via_at eq $via} "at the rule the fault moved another Via1 or to another spacing: $at"
    lassign [::drc18::run cut_under] st out
    check {$st} "the Via1 0.215 um from its neighbour passed DRC:\n$out"
    set rules [::drc18::rules $out]
    check {[dict keys $rules] eq {V1.b}} "the cut fault should fail V1.b alone, it fails [dict keys $rules]:\n$out"
    check {[dict get $rules V1.b] eq {main 1}} "V1.b should hold one marker of the main deck: [dict get $rules V1.b]"
    check {[regexp {DRC: 1 violations \(V1\.b 1\)} $out]} "the step's error does not name V1.b:\n$out"
    # the metal the fault adds joins one net only: the mutant still matches its schematic
    if {![file exists [R cdl negres_core.cdl]]} { ok cdl }
    ok lvs -gds [R drc18 cut_under.gds] -dir [R drc18 cut_under-lvs]
    return "$via moved from $was um to 0.215 um of its neighbour: V1.b 1, nothing else; LVS still matches"
}

test drc_metal_spacing_m1b {
    set under [dict get $::drc18::msgs metal_under]
    check {[regexp {^Metal1 patch \S+ um, 0\.175 um from (\S+) \(M1\.b asks 0\.18 um} $under - poly]} "the metal fault did not report a 0.175 um space against M1.b 0.18 um: $under"
    check {[regexp {^Metal1 patch \S+ um, 0\.18 um from (\S+) } [dict get $::drc18::msgs metal_at] - poly_at] && $poly_at eq $poly} \
        "at the rule the metal fault went beside another shape: [dict get $::drc18::msgs metal_at]"
    lassign [::drc18::run metal_under] st out
    check {$st} "the Metal1 patch 0.175 um from its neighbour passed DRC:\n$out"
    set rules [::drc18::rules $out]
    check {[dict keys $rules] eq {M1.b}} "the metal fault should fail M1.b alone, it fails [dict keys $rules]:\n$out"
    return "Metal1 patch 0.175 um from $poly: M1.b [lindex [dict get $rules M1.b] 1] markers, nothing else"
}

test drc_spacings_at_rule_pass {
    # the Via1 moved to 0.22 um (V1.b) and a Metal1 patch 0.18 um (M1.b) from theirs, in one layout
    lassign [::drc18::run both_at] st out
    check {!$st} "spacings exactly at V1.b and M1.b failed DRC:\n$out"
    check {[regexp -line {^DRC: 0 violations .*decks main \(\d+ rules\), antenna \(\d+ rules\), sg13g2_maximal \(\d+ rules\)} $out]} "the at-rule run is not clean on all three decks:\n$out"
    return "Via1 at 0.220 um and Metal1 at 0.18 um: 0 violations"
}

test drc_result_reading {
    set clean [R drc18 clean]
    check {[file isdirectory $clean]} "no clean run in $clean (drc_full_deck_clean)"
    set r [dineg::drc::check [::drc18::copy ok] negres_core.gds negres_core]
    check {[dict get $r violations] == 0 && [dict keys [dict get $r decks]] eq {main antenna sg13g2_maximal}} "the clean run's copy reads as $r"
    # cut short: half the database, and an empty file
    set d [::drc18::copy cut]; set f [::drc18::lyrdb $d]; set x [::drc18::slurp $f]
    ::drc18::spit $f [string range $x 0 [expr {[string length $x] / 2}]]
    set e [::drc18::check_error $d]
    check {[string match "*is cut short: it ends inside <report-database>*" $e]} "a database cut in half: '$e'"
    ::drc18::spit $f ""
    set e [::drc18::check_error $d]
    check {[string match "*holds no report*" $e]} "an empty database: '$e'"
    # garbled: a closing tag misspelt, stray bytes, a marker's rule unknown or missing
    set d [::drc18::copy garbled]; set f [::drc18::lyrdb $d]
    ::drc18::spit $f [regsub {</categories>} $x {</categoriez>}]
    set e [::drc18::check_error $d]
    check {[string match "*is malformed: </categoriez> at byte * closes <categories>*" $e]} "a misspelt tag: '$e'"
    set mid [expr {[string length $x] / 3}]
    ::drc18::spit $f "[string range $x 0 $mid]\x00<<[string range $x [expr {$mid + 20}] end]"
    set e [::drc18::check_error $d]
    check {[string match "*is malformed*" $e]} "stray bytes: '$e'"
    ::drc18::spit $f $x; ::drc18::with_items $d [list [::drc18::item V1.b] [::drc18::item X.nope]]
    set e [::drc18::check_error $d]
    check {[string match "*names rule 'X.nope', which the database does not declare*" $e]} "a marker of an unknown rule: '$e'"
    ::drc18::spit $f $x; ::drc18::with_items $d [list [string map {"<category>'V1.b'</category>" ""} [::drc18::item V1.b]]]
    set e [::drc18::check_error $d]
    check {[string match "*names no rule*" $e]} "a marker without a rule: '$e'"
    # counts per rule, unequal, in both orders, each traced to its deck
    foreach order {up down} {
        set items {}
        foreach {rule k} {V1.b 3 Ant.c 1 NW.a 2} { lappend items {*}[lrepeat $k [::drc18::item $rule]] }
        if {$order eq "down"} { set items [lreverse $items] }
        set d [::drc18::copy count-$order]; ::drc18::with_items $d $items
        set r [dineg::drc::check $d negres_core.gds negres_core]
        check {[dict get $r violations] == 6} "$order: [dict get $r violations] violations counted, 6 planted"
        foreach {rule k deck} {V1.b 3 main Ant.c 1 antenna NW.a 2 sg13g2_maximal} {
            check {[dict get $r rules $rule] == $k && [dict get $r deck_of $rule] eq $deck} "$order: $rule counted [dict get $r rules $rule] of $k, deck '[dict get $r deck_of $rule]' ($deck)"
        }
        check {[dict size [dict get $r rules]] == 3} "$order: rules [dict get $r rules], 3 planted"
    }
    # a deck's section missing, one at a time: the error names that deck and no other
    set d [::drc18::copy no-antenna]; set f [::drc18::lyrdb $d]; set y $x
    while {[regexp -indices {<name>Ant\.[^<]*</name>} $y at]} {
        set s [string last <category> $y [lindex $at 0]]
        set stop [expr {[string first </category> $y [lindex $at 1]] + [string length </category>] - 1}]
        set y [string replace $y $s $stop]
    }
    ::drc18::spit $f $y
    set e [::drc18::check_error $d]
    check {[string match "*the antenna deck's section is missing (the merged database has no rule Ant.a, Ant.i)*" $e] && ![string match "*main deck*" $e] && ![string match "*maximal deck*" $e]} \
        "a database without the antenna rules: '$e'"
    set d [::drc18::copy no-maximal-end]; set g [file join $d negres_core_negres_core_sg13g2_maximal.log]
    ::drc18::spit $g [regsub -line {^.*KLayout DRC run for maximum ruleSet completed in.*$} [::drc18::slurp $g] {}]
    set e [::drc18::check_error $d]
    check {[string match "*the sg13g2_maximal deck's section is missing (its log * lacks*" $e] && ![string match "*antenna deck*" $e] && ![string match "*main deck*" $e]} \
        "a maximal deck log cut before its end: '$e'"
    set d [::drc18::copy no-main-log]; file delete [file join $d negres_core_negres_core_main.log]
    set e [::drc18::check_error $d]
    check {[string match "*the main deck's section is missing (no log negres_core_negres_core_main.log)*" $e] && ![string match "*antenna deck*" $e]} "the main deck's log gone: '$e'"
    set d [::drc18::copy no-antenna-exit]; set g [file join $d drc.log]
    ::drc18::spit $g [string map {"Completed running Antenna checks." ""} [::drc18::slurp $g]]
    set e [::drc18::check_error $d]
    check {[string match "*the antenna deck's section is missing (drc.log lacks 'Completed running Antenna checks.')*" $e]} "the antenna deck's exit not logged: '$e'"
    set d [::drc18::copy no-merge]; file delete [::drc18::lyrdb $d]
    set e [::drc18::check_error $d]
    check {[string match "*no merged result database*" $e]} "no merged database: '$e'"
    return "cut short, empty, misspelt, stray bytes, unknown and missing rule, antenna rules gone, maximal log cut, main log gone, antenna exit unlogged, no merged database: each an error naming it; counts 3/1/2 in both orders"
}

test drc_run_untrusted {
    # run_drc.py stood in for by a script that leaves a finished run's files: a crash status with
    # a complete clean database is run once more and fails; a database read otherwise than
    # run_drc.py's own reading (it names M1.b, the database V1.b) fails the same way
    foreach {case code want} {
        crash 139 {run_drc.py exited with status 139 and the database holds 0 violation}
        misread 1 {run_drc.py names the violated rules 'M1.b', the database read here 'V1.b'}
    } {
        set d [R drc18 fake-$case]; file delete -force $d; file mkdir $d
        file copy [R drc18 clean] $d/files
        if {$case eq "misread"} {
            ::drc18::with_items $d/files [list [::drc18::item V1.b]]
            set g $d/files/drc.log
            ::drc18::spit $g "[::drc18::slurp $g]\n17-Dec-2026 00:00:00 | ERROR   | Violated rules are : {'M1.b'}\n"
        }
        ::drc18::spit $d/python.sh "#!/bin/sh\nfor a; do case \$a in --run_dir=*) r=\${a#--run_dir=};; esac; done\necho call >> $d/calls\ncp -r $d/files/. \"\$r\"/\ncat $d/files/drc.log\nexit $code\n"
        file attributes $d/python.sh -permissions 0755
        fails "no complete result .* after 2 tries: [string map {( \\( ) \\) . \\.} $want]" -env [list PYTHON_EXE $d/python.sh] \
            drc -gds [R layout negres_core.gds] -dir $d/run
        set calls [llength [split [string trim [::drc18::slurp $d/calls]] \n]]
        check {$calls == 2} "$case: run_drc.py ran $calls times, expected 2"
    }
    # no layout: an error naming it, and no run folder
    fails {DRC: layout '[^']*nothing\.gds' not found} drc -gds [R drc18 nothing.gds] -dir [R drc18 no-layout]
    check {![file exists [R drc18 no-layout]]} "a run folder was made for a missing layout"
    return "a crash over a clean database and a database read two ways each fail after 2 runs; a missing layout is named"
}
