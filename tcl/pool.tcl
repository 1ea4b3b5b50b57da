# pool.tcl: run independent commands (one ngspice point each) in parallel over the cores,
# one thread per process. The job count is `nproc` (read without OMP_NUM_THREADS, which nproc
# obeys and the flow sets to 1 for ngspice) unless DINEG_JOBS sets it.

namespace eval dineg::pool {}

proc dineg::pool::jobs {} {
    if {[info exists ::env(DINEG_JOBS)] && [string is integer -strict $::env(DINEG_JOBS)] && $::env(DINEG_JOBS) > 0} {
        return $::env(DINEG_JOBS)
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n] || ![string is integer -strict $n] || $n < 1} { return 1 }
    return $n
}

# cmds: a list of commands (each a list: program args...). Runs them njobs at a time and
# returns, in the order given, a list of {status output} (status 0 = exit 0).
proc dineg::pool::run {cmds {njobs ""}} {
    variable st
    if {$njobs eq ""} { set njobs [jobs] }
    array unset st
    set st(next) 0; set st(running) 0; set st(n) [llength $cmds]; set st(done) 0
    set st(cmds) $cmds
    while {$st(running) < $njobs && $st(next) < $st(n)} { start }
    while {$st(done) < $st(n)} { vwait dineg::pool::st(done) }
    set out {}
    for {set i 0} {$i < $st(n)} {incr i} { lappend out [list $st(rc,$i) $st(out,$i)] }
    return $out
}

proc dineg::pool::start {} {
    variable st
    set i $st(next); incr st(next); incr st(running)
    set st(out,$i) ""
    set fh [open "|[lindex $st(cmds) $i] 2>@1" r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list dineg::pool::readable $fh $i]
}

proc dineg::pool::readable {fh i} {
    variable st
    append st(out,$i) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set st(rc,$i) [catch {close $fh}]
    incr st(running) -1
    if {$st(next) < $st(n)} { start }
    incr st(done)
}
