# Mismatch Monte Carlo bench: zero-crossing offset of R12's I-V at one code, from the corner's
# _mismatch section over N fixed seeds (seed0 .. seed0+N-1), one ngspice run for all seeds.
# Records (mV): zc_mean, zc_sigma (sample, N-1), zc_offset = |mean| + 3 sigma, and zc_n.
# The per-seed offsets go to zc.dat in the run folder. With -mismatch 0 (the plain section,
# a check of the bench itself) nothing is recorded: a zero offset from a deck without mismatch
# must never stand in the spec check for the real figure.

namespace eval dineg::bench {}

proc dineg::bench::mc_defaults {} { return {code 8 n 60 seed0 1 mismatch 1 vdmax 0.05} }

proc dineg::bench::mc {argv} {
    set o [options [mc_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    set n [dict get $o n]
    # a count, not a time, bounds the run; 100000 seeds is about an hour on one core
    if {![string is integer -strict $n] || $n < 2 || $n > 100000} {
        error "mc: seed count -n '$n' is not an integer in 2..100000"
    }
    set seed0 [dict get $o seed0]
    if {![string is integer -strict $seed0] || $seed0 < 1 || $seed0 > 2000000000} {
        error "mc: first seed -seed0 '$seed0' is not an integer in 1..2000000000"
    }
    set mm [dict get $o mismatch]
    if {$mm ni {0 1}} { error "mc: -mismatch '$mm' must be 1 (the corner's _mismatch section) or 0 (plain)" }
    set vdmax [dict get $o vdmax]
    if {![string is double -strict $vdmax] || $vdmax <= 0.002 || $vdmax > 0.25} {
        error "mc: sweep half-width -vdmax '$vdmax' is not in (0.002, 0.25] V"
    }
    set seeds {}
    for {set s $seed0} {$s < $seed0 + $n} {incr s} { lappend seeds $s }
    # 0.5 mV steps at the default +-50 mV: 201 points, about 6 ms per seed
    set step [expr {$vdmax / 100.0}]
    # the plain section is a check of the bench itself: it records nothing and keeps the record
    set deck [deck mc [expr {$mm ? $o : [dict replace $o norecord 1]}] [dict create SEEDS $seeds CODE $code VDMAX $vdmax VDSTEP $step] $mm]
    set t0 [clock milliseconds]
    if {[catch {dineg::sim::run $deck} out]} {
        set msg $out
        # an earlier run's record of this point must not outlive a run that failed on it
        file delete -force [dineg::runs meas [tag mc $o].tsv]
        # name the seeds whose crossing was not found, from the log's per-seed blocks
        set log [file join [file dirname $deck] ngspice.log]
        set bad {}
        if {[file readable $log]} {
            set fh [open $log]; set x [read $fh]; close $fh
            set s ""
            foreach l [split $x \n] {
                if {[regexp {^@@SEED (\d+)} $l -> s]} continue
                if {$s ne "" && [regexp {failed|out of interval} $l] && $s ni $bad} { lappend bad $s }
            }
        }
        if {[llength $bad]} {
            error "mc: no zero crossing of id within vd +-[expr {$vdmax * 1e3}] mV for seed(s) [join $bad {, }] of $seed0..[expr {$seed0 + $n - 1}] (log: $log)"
        }
        error $msg
    }
    set res [dineg::sim::parse $out [lmap s $seeds { string cat zc_ $s }] $deck]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set zc [lmap s $seeds { expr {[dict get $res zc_$s] * 1e3} }]
    set mean [expr {[tcl::mathop::+ {*}$zc] / $n}]
    set ss 0.0
    foreach z $zc { set ss [expr {$ss + ($z - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set off [expr {abs($mean) + 3 * $sigma}]

    set fh [open [file join [file dirname $deck] zc.dat] w]
    puts $fh "# zero-crossing offset (mV) per seed, code $code, [dict get $o view] [dict get $o corner] [dict get $o temp] C, [expr {$mm ? "mismatch" : "plain (no mismatch)"}] section"
    foreach s $seeds z $zc { puts $fh "$s $z" }
    close $fh
    if {$mm} {
        record mc $o [list [list zc_mean $mean] [list zc_sigma $sigma] [list zc_offset $off] [list zc_n $n]]
    }
    set w [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $zc] end]
    puts [format "mc %s %s %s C, code %d, %s, %d seeds from %d (%.1f s):" [dict get $o view] [dict get $o corner] \
        [dict get $o temp] $code [expr {$mm ? "mismatch" : "no mismatch (not recorded)"}] $n $seed0 $secs]
    puts [format "  zero-crossing offset mean %+.4f mV  sigma %.4f mV  |mean|+3sigma %.4f mV  largest %+.4f mV (seed %d)" \
        $mean $sigma $off $w [lindex $seeds [lsearch -exact $zc $w]]]
    return [dict create mean $mean sigma $sigma offset $off n $n zc $zc]
}
