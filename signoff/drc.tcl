# drc.tcl: the kit's KLayout DRC deck (run_drc.py), main and extra rules, density off for
# a cell. Violations are counted from the result database, never taken from the exit code.
# run_drc.py merges the decks it ran into <gds>_<top>_full.lyrdb once all have finished; a run
# without that database complete, or one that exits non-zero with nothing counted (KLayout
# crashed), is run once more and otherwise fails: a crash never counts as clean.
# The maximal (extra-rules) deck takes its thread count from --density_thr, which defaults to
# every core of the machine: it is capped at DINEG_DRC_THREADS (default 2).

namespace eval dineg::drc {}

# {violations {rule count ...}} from the merged database, or "" when it is missing or cut short.
proc dineg::drc::count {dir} {
    set f [lindex [glob -nocomplain -directory $dir *_full.lyrdb] 0]
    if {$f eq ""} { return "" }
    set fh [open $f]; set x [read $fh]; close $fh
    if {![string match "*</report-database>*" $x]} { return "" }
    set rules {}
    foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags\s*/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $x] {
        dict incr rules $cat
    }
    return [list [regexp -all {<item>} $x] $rules]
}

# Run DRC on gds/topcell in dir. Returns a dict: violations, rules, seconds, tries.
proc dineg::drc::run {gds topcell dir} {
    if {![file readable $gds]} { error "DRC: layout '$gds' not found (run 'make layout' first)" }
    set py [dineg::kit::tool python]
    set deck [dineg::kit::path libs.tech/klayout/tech/drc/run_drc.py]
    set t0 [clock milliseconds]
    for {set try 1} {$try <= 2} {incr try} {
        file delete -force $dir; file mkdir $dir
        set thr 2
        if {[info exists ::env(DINEG_DRC_THREADS)] && [string is integer -strict $::env(DINEG_DRC_THREADS)]} {
            set thr $::env(DINEG_DRC_THREADS)
        }
        set st [catch {exec $py $deck --path=[file normalize $gds] --topcell=$topcell \
                   --run_dir=[file normalize $dir] --no_density --density_thr=$thr 2>@1} out]
        set fh [open [file join $dir drc.log] w]; puts $fh $out; close $fh
        set c [count $dir]
        if {$c ne "" && !($st && [lindex $c 0] == 0)} break
        set c ""
    }
    if {$c eq ""} { error "DRC: KLayout gave no complete result in $dir after 2 tries (see drc.log)" }
    lassign $c total rules
    return [dict create violations $total rules $rules tries [expr {min($try, 2)}] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
