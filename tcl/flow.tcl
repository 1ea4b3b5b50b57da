#!/usr/bin/env tclsh
# flow.tcl: one entry point per flow step; the Makefile calls it, so does the test runner.
#   tclsh tcl/flow.tcl <step> ?-option value ...?
# Steps: cdl layout drc lvs pex lef centroid sweep corners triples datasheet spec benchmark, and one per bench (tcl/bench_<name>.tcl):
#   tclsh tcl/flow.tcl <bench> -view sch|pex|va -corner tt -temp 27 ...   one point
#   tclsh tcl/flow.tcl sweep -bench <bench> -views .. -corners .. -temps ..  all points, in parallel
# Every step checks the kit and its inputs before it writes anything.
source [file join [file dirname [file normalize [info script]]] dineg.tcl]
source [file join $dineg::root signoff centroid.tcl]

namespace eval dineg::flow {}

proc dineg::flow::opts {argv defaults} {
    set o $defaults
    if {[llength $argv] % 2} { error "options must come as -name value pairs: '$argv'" }
    foreach {k v} $argv {
        set k [string trimleft $k -]
        if {![dict exists $defaults $k]} { error "unknown option '-$k' (known: [join [dict keys $defaults] {, }])" }
        dict set o $k $v
    }
    return $o
}

# Run a Magic Tcl script in batch with the kit's rc file; env is a dict of variables.
proc dineg::flow::magic {script env log} {
    set m [dineg::kit::tool magic]
    set rc [dineg::kit::path libs.tech/magic/ihp-sg13g2.magicrc]
    dict for {k v} $env { set ::env($k) $v }
    set st [catch {exec $m -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} out]
    set fh [open $log w]; puts $fh $out; close $fh
    if {$st} { error "magic [file tail $script] failed (log: $log): [lindex [split [string trim $out] \n] end]" }
    return $out
}

proc dineg::flow::cell {} {
    return [dineg::netlist::read [dineg::path cells negres_core negres_core.spice] negres_core]
}

proc dineg::flow::cdl {argv} {
    set o [opts $argv [dict create out [dineg::runs cdl negres_core.cdl]]]
    file mkdir [file dirname [dict get $o out]]
    dineg::netlist::write_cdl [cell] [dict get $o out]
    puts "CDL: [dict get $o out]"
}

proc dineg::flow::layout {argv} {
    set o [opts $argv [dict create cdl [dineg::runs cdl negres_core.cdl] out [dineg::runs layout]]]
    set cdl [file normalize [dict get $o cdl]]
    if {![file readable $cdl]} { error "layout: CDL '$cdl' not found (run 'make cdl' first)" }
    set out [file normalize [dict get $o out]]
    file delete -force $out; file mkdir $out
    magic [dineg::path cells negres_core layout.tcl] [dict create DINEG_CDL $cdl DINEG_OUT $out] $out/magic.log
    foreach f {negres_core.gds negres_core.mag} {
        if {![file exists $out/$f]} { error "layout: $out/$f was not written (log: $out/magic.log)" }
    }
    puts "layout: $out/negres_core.gds"
}

proc dineg::flow::drc {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] dir [dineg::runs drc]]]
    set r [dineg::drc::run [dict get $o gds] negres_core [dict get $o dir]]
    summary [dict get $o dir] [list violations [dict get $r violations] seconds [dict get $r seconds]]
    puts [format "DRC: %d violations in %.1f s, %d run(s)" [dict get $r violations] \
        [dict get $r seconds] [dict get $r tries]]
    dict for {rule n} [dict get $r rules] { puts "  $rule: $n" }
    if {[dict get $r violations]} { error "DRC: [dict get $r violations] violations" }
}

proc dineg::flow::lvs {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] dir [dineg::runs lvs]]]
    set r [dineg::lvs::run [dict get $o gds] [dict get $o cdl] negres_core [dict get $o dir]]
    summary [dict get $o dir] [list match [dict get $r match] seconds [dict get $r seconds]]
    if {![dict get $r match]} { error "LVS: netlists do not match: [dict get $r why] (see [dict get $o dir]/lvs.log)" }
    puts [format "LVS: netlists match (pins, devices, sizes) in %.1f s" [dict get $r seconds]]
}

proc dineg::flow::pex {argv} {
    set o [opts $argv [dict create mag [dineg::runs layout negres_core.mag] out [dineg::runs pex]]]
    set mag [file normalize [dict get $o mag]]
    if {![file readable $mag]} { error "pex: layout '$mag' not found (run 'make layout' first)" }
    set out [file normalize [dict get $o out]]
    file delete -force $out; file mkdir $out
    magic [dineg::path signoff pex.tcl] [dict create DINEG_MAG $mag DINEG_OUT $out] $out/magic.log
    set f $out/negres_core.pex.spice
    if {![file exists $f]} { error "pex: $f was not written (log: $out/magic.log)" }
    # the flattened working cell carries the cell's name in the netlist the benches call
    set fh [open $f]; set x [read $fh]; close $fh
    regsub -all -nocase {negres_core_flat} $x negres_core x
    # Magic tags capacitors on nodes it found no DC path for; keep the value, drop the tag
    regsub -all -line {\s*\$ \*\*FLOATING\s*$} $x {} x
    set fh [open $f w]; puts -nonewline $fh $x; close $fh
    set pins [dineg::subckt_pins $f negres_core]
    if {[lsort [string toupper $pins]] ne [lsort {V1 V2 IBIAS VDD VSS}]} {
        error "pex: extracted pins '$pins' are not V1 V2 IBIAS VDD VSS"
    }
    puts "PEX: $f ([regexp -all -line {^[Cc]} $x] capacitors, [regexp -all -line {^[Rr]} $x] resistors)"
}

proc dineg::flow::lef {argv} {
    set o [opts $argv [dict create mag [dineg::runs layout negres_core.mag] out [dineg::path cells negres_core]]]
    set mag [file normalize [dict get $o mag]]
    if {![file readable $mag]} { error "lef: layout '$mag' not found (run 'make layout' first)" }
    set tmp [dineg::runs lef]
    file delete -force $tmp; file mkdir $tmp
    magic [dineg::path signoff lef.tcl] [dict create DINEG_MAG $mag DINEG_OUT [file normalize $tmp]] $tmp/magic.log
    if {![file exists $tmp/negres_core.lef]} { error "lef: not written (log: $tmp/magic.log)" }
    file copy -force $tmp/negres_core.lef [file join [dict get $o out] negres_core.lef]
    puts "LEF: [file join [dict get $o out] negres_core.lef]"
}

# Common-centroid check of the matched groups (signoff/centroid.tcl): the finger table from the
# layout (kit LVS for the device names, signoff/centroid.py for the gate shapes), or a given one
# (-fingers, e.g. a synthetic case); -groups limits the check to the named groups.
proc dineg::flow::centroid {argv} {
    set o [opts $argv [dict create gds [dineg::runs layout negres_core.gds] \
        cdl [dineg::runs cdl negres_core.cdl] dir [dineg::runs centroid] fingers "" groups ""]]
    set t0 [clock milliseconds]
    set dir ""
    if {[dict get $o fingers] eq ""} {
        set dir [file normalize [dict get $o dir]]
        file delete -force $dir
        lassign [dineg::centroid::extract [dict get $o gds] [dict get $o cdl] $dir] tsv msg
        puts [string trim $msg]
    } else {
        set tsv [dict get $o fingers]
    }
    set res [dineg::centroid::check [dineg::centroid::read_table $tsv] [dict get $o groups]]
    puts [join [dineg::centroid::report $res] \n]
    set bad [lmap r $res {expr {[dict get $r pass] ? [continue] : [dict get $r group]}}]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$dir ne ""} {
        set worst 0.0
        foreach r $res {
            if {[dict exists $r offset] && [dict get $r pitch] > 0} {
                set worst [expr {max($worst, [dict get $r offset] / [dict get $r pitch])}]
            }
        }
        summary $dir [list groups [llength $res] failed [llength $bad] worst_offset_pitch [format %.3f $worst] seconds $secs]
    }
    if {[llength $bad]} { error "centroid: [llength $bad] group(s) not common-centroid: [join $bad {, }]" }
    puts [format "CENTROID: %d groups common-centroid within one finger pitch, dummies at both row ends (%.1f s)" \
        [llength $res] $secs]
}

# Run bench points (cmds, each a flow command; pts, their names) in parallel over the cores and
# print what each printed; returns the points that failed, each with its last line.
proc dineg::flow::run_points {cmds pts} {
    set bad {}
    foreach r [dineg::pool::run $cmds] p $pts {
        lassign $r st out
        if {$st} { lappend bad "$p: [lindex [split [string trim $out] \n] end]" } else { puts -nonewline $out }
    }
    return $bad
}

# Sweep one bench over views x corners x temperatures, one process per point, run in parallel
# over the cores (tcl/pool.tcl). Any point that fails fails the sweep, naming the point.
proc dineg::flow::sweep {argv} {
    set o [opts $argv [dict create bench iv views sch corners [dineg::kit::corner_names] \
        temps [dineg::kit::design temps] args {}]]
    set b [dict get $o bench]
    if {$b ni [dineg::bench::names]} { error "unknown bench '$b' (benches: [join [dineg::bench::names] {, }])" }
    set cmds {}; set pts {}
    foreach v [dict get $o views] {
        dineg::kit::view $v
        foreach c [dict get $o corners] {
            set c [dineg::kit::corner $c]
            foreach t [dict get $o temps] {
                dineg::kit::temp $t
                lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] $b -view $v -corner $c -temp $t {*}[dict get $o args]]
                lappend pts "$v $c ${t}C"
            }
        }
    }
    # a bench may prepare what its points share (e.g. load: the register's build)
    if {[info procs ::dineg::bench::${b}_prepare] ne ""} { dineg::bench::${b}_prepare {*}[dict get $o args] }
    set t0 [clock milliseconds]
    set bad [run_points $cmds $pts]
    puts [format "sweep %s: %d points in %.1f s on %d jobs" $b [llength $cmds] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [dineg::pool::jobs]]
    # a bench may summarise its sweep (e.g. agree: the worst mismatch per corner)
    if {[info procs ::dineg::bench::${b}_summary] ne ""} {
        puts [dineg::bench::${b}_summary [dict get $o views] [lmap c [dict get $o corners] {dineg::kit::corner $c}] [dict get $o temps] [dict get $o args]]
    }
    if {[llength $bad]} { error "sweep $b: [llength $bad] point(s) failed:\n  [join $bad "\n  "]" }
}

# Every other corner triple of the kit (MOS x RES x HBT: the 40 beside the five named) through
# the benches whose figures move with the RES and HBT sections (through I0): the I-V bench at
# -40/27/125 C (R12 per code, the tuning ratio, I0 and the supply), THD at the same points, the
# temperature bench (drift over -40..125 C) and the reference's start-up: the datasheet's corner
# table, and points the spec check holds as well. -benches picks some.
proc dineg::flow::corners {argv} {
    set o [opts $argv [dict create temps [dineg::kit::design temps] benches {iv thd temp startup}]]
    # the named triples are the spec's own points, which the benches' own targets run (the I-V
    # bench there at every code): left out here, so their records are never cut to codes 1 8 15
    set all [lmap c [dineg::kit::all_corners] {expr {$c in [dineg::kit::corner_names] ? [continue] : $c}}]
    foreach b [dict get $o benches] {
        switch -- $b {
            iv      { sweep [list -bench iv -views sch -corners $all -temps [dict get $o temps] -args {-codes {1 8 15}}] }
            thd     -
            startup { sweep [list -bench $b -views sch -corners $all -temps [dict get $o temps]] }
            temp    { sweep [list -bench temp -views sch -corners $all -temps 27] }
            default { error "corners: bench '$b' is not one of iv, thd, temp, startup" }
        }
    }
}

# Each row's worst place that the last full make kept (spec/triples.tsv) and that is not one of the
# named triples (those the benches' own sweeps run), re-run with the row's bench as make corners
# runs it, in parallel: a run of the named triples (CI) then measures every row where the full run
# found it worst, and its OPEN FIGURES carry the same worst values (tests/test_15_triples.tcl holds
# the two together).
proc dineg::flow::triples {argv} {
    set o [opts $argv [dict create file $dineg::spec::triples_file]]
    set kept [dineg::spec::read_triples [dict get $o file]]
    if {![dict size $kept]} { error "triples: '[dict get $o file]' keeps no worst place (a full make writes them)" }
    # the benches make corners runs at the other triples, with its arguments; a figure taken over
    # temperature (the drift) is one run of the temperature bench
    set how {iv {-codes {1 8 15}} thd {} temp {} startup {}}
    set cmds {}; set pts {}
    dict for {key v} $kept {
        lassign $key id view
        lassign [split [lindex $v 1] /] c t
        if {$c in [dineg::kit::corner_names]} continue
        set c [dineg::kit::corner $c]
        set b [dict get [dineg::spec::row $id] bench]
        if {![dict exists $how $b]} { error "triples: row $id is worst at $c, but its bench '$b' runs at the named triples only" }
        if {[string match *..* $t]} { set t 27 } else { dineg::kit::temp $t }
        set p "$b $view $c ${t}C"
        if {$p in $pts} continue
        lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] $b -view $view -corner $c -temp $t {*}[dict get $how $b]]
        lappend pts $p
    }
    set t0 [clock milliseconds]
    set bad [run_points $cmds $pts]
    puts [format "triples: %d worst place(s) re-run in %.1f s: %s" [llength $cmds] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [join $pts {, }]]
    if {[llength $bad]} { error "triples: [llength $bad] point(s) failed:\n  [join $bad "\n  "]" }
}

# The OPEN FIGURES list: the rows not met, with the worst of all 45 triples the last full make kept
# (spec/triples.tsv, rewritten here after one), and the brief's items not built, by the tests of
# the last test run (this run root's tests.tsv, else runs/test's). At a release (spec.tsv release
# >= 1) anything that refuses one fails the step.
proc dineg::flow::spec {argv} {
    opts $argv {}
    if {[dineg::spec::write_triples [dineg::runs meas] $dineg::spec::triples_file]} {
        puts "spec: the worst of every row over all 45 corner triples -> $dineg::spec::triples_file"
    }
    set res ""
    foreach f [list [dineg::runs tests.tsv] [dineg::path runs test tests.tsv]] {
        if {[file exists $f]} { set res [dineg::spec::test_results $f]; break }
    }
    lassign [dineg::spec::print_open [dineg::runs meas] stdout [dict create triples $dineg::spec::triples_file \
        deliverables $dineg::spec::deliverables_file attempts $dineg::spec::attempts_file root $dineg::root results $res]] nmiss bl
    if {$dineg::spec::release >= 1 && [llength $bl]} {
        error "release $dineg::spec::release refused: [join $bl {; }]"
    }
}

# Time per bench point and per test (not a test): one point of every bench at tt 27 C (the
# agreement bench on its va view), one after another on one job in a run root of its own
# (runs/benchmark), then each test's time in the last test run (runs/test/tests.tsv), slowest first.
proc dineg::flow::benchmark {argv} {
    set o [opts $argv [dict create benches [dineg::bench::names] results [dineg::path runs test tests.tsv]]]
    set saved {}
    foreach k {DINEG_RUNS DINEG_JOBS} { if {[info exists ::env($k)]} { dict set saved $k $::env($k) } }
    set ::env(DINEG_RUNS) [dineg::runs benchmark]
    set ::env(DINEG_JOBS) 1
    file delete -force $::env(DINEG_RUNS)
    puts "bench points (tt 27 C, one job):"
    set tot 0.0
    foreach b [dict get $o benches] {
        if {$b ni [dineg::bench::names]} { error "benchmark: unknown bench '$b'" }
        set t0 [clock milliseconds]
        set st [catch {exec [info nameofexecutable] [dineg::path tcl flow.tcl] sweep -bench $b \
            -views [expr {$b eq "agree" ? "va" : "sch"}] -corners tt -temps 27 2>@1} out]
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        set tot [expr {$tot + $dt}]
        puts [format "  %-12s %7.1f s%s" $b $dt [expr {$st ? "  FAILED: [lindex [split [string trim $out] \n] end]" : ""}]]
    }
    puts [format "  %-12s %7.1f s" total $tot]
    foreach k {DINEG_RUNS DINEG_JOBS} { if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) } }
    set f [dict get $o results]
    if {![file exists $f]} { puts "tests: no test run yet ($f; run make test)"; return }
    set rows {}
    set fh [open $f]
    foreach l [split [read $fh] \n] { if {$l ne ""} { lappend rows [split $l \t] } }
    close $fh
    set rows [lsort -real -decreasing -index 2 $rows]
    set sum 0.0; foreach r $rows { set sum [expr {$sum + [lindex $r 2]}] }
    puts [format "tests of the last run (%s): %d, %.0f s in all, slowest first:" $f [llength $rows] $sum]
    set cum 0.0
    foreach r $rows {
        lassign $r name st dt
        set cum [expr {$cum + $dt}]
        puts [format "  %-34s %4s %7.1f s  (with the slower ones: %5.1f %% of the run)" $name $st $dt [expr {100.0 * $cum / max($sum, 1e-9)}]]
    }
}

proc dineg::flow::datasheet {argv} {
    set o [opts $argv [dict create out [dineg::path datasheet negres_core.md] plots ""]]
    dineg::datasheet::write [dict get $o out] [dict get $o plots]
    puts "datasheet: [dict get $o out]"
}

# step summaries (key value lines) for the datasheet
proc dineg::flow::summary {dir kv} {
    set fh [open [file join $dir summary.txt] w]
    dict for {k v} $kv { puts $fh "$k $v" }
    close $fh
}

proc dineg::flow::main {argv} {
    set steps {cdl layout drc lvs pex lef centroid sweep corners triples datasheet spec benchmark}
    # steps the library adds (tcl/hand.tcl, tcl/va.tcl, ...) live in namespace dineg::step
    set more [lmap p [info procs ::dineg::step::*] {namespace tail $p}]
    set benches [dineg::bench::names]
    set step [lindex $argv 0]
    if {$step ni $steps && $step ni $benches && $step ni $more} {
        error "unknown step '$step' (steps: [join [concat $steps $more $benches] {, }])"
    }
    dineg::kit::require
    dineg::spec::load [dineg::path spec spec.tsv]
    if {$step in $benches} {
        dineg::bench::$step [lrange $argv 1 end]
    } elseif {$step in $more} {
        dineg::step::$step [lrange $argv 1 end]
    } else {
        $step [lrange $argv 1 end]
    }
}

if {[catch {dineg::flow::main $argv} msg]} {
    puts stderr "dineg: error: $msg"
    exit 1
}
