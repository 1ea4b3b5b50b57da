# Mismatch Monte Carlo bench: zero-crossing offset of R12's I-V at one code, from the corner's
# _mismatch section over N fixed seeds (seed0 .. seed0+N-1).
# Records (mV): zc_mean, zc_sigma (sample, N-1), zc_offset = |mean| + 3 sigma, and zc_n; and R12's
# part-to-part spread: r12_mean (ohm) and r12_sigma_pct (sample sigma over |mean|, %), R12 of each
# seed being the slope of id at the origin (central difference over +-1 sweep step).
# The per-seed offsets go to zc.dat and the per-seed R12 to r12.dat in the point's run folder. With -mismatch 0 (the plain section,
# a check of the bench itself) nothing is recorded: a zero offset from a deck without mismatch
# must never stand in the spec check for the real figure.
# The seeds run in chunks of consecutive seeds, one ngspice process each, in parallel over the
# cores (tcl/pool.tcl: `nproc` or DINEG_JOBS jobs): -chunks 0 (default) makes one chunk per job
# with at least 5 seeds in each, -chunks K makes K. With one chunk the deck runs in the point's
# folder as it always did; with more, chunk k runs in <point>-part<k> and the point's folder
# holds the merged zc.dat. A seed's offset depends on its seed alone (setseed and reset start
# every seed, benches/mc.spice), never on the chunk it ran in or on the seeds before it: the
# records and zc.dat are the same to every digit whatever the chunking (60 seeds at tt 27 C in
# one run and in two chunks: identical; test mc_reproducible runs two chunkings every time).

namespace eval dineg::bench {}

proc dineg::bench::mc_defaults {} { return {code 8 n 60 seed0 1 mismatch 1 vdmax 0.05 chunks 0} }

# Seeds in k chunks of consecutive seeds, as even as can be: a list of seed lists (the Monte Carlo
# benches' chunks: mc here, dac's in tcl/bench_dac.tcl).
proc dineg::bench::seed_chunks {seeds k} {
    set per [expr {([llength $seeds] + $k - 1) / $k}]
    set out {}
    for {set i 0} {$i < [llength $seeds]} {incr i $per} { lappend out [lrange $seeds $i [expr {$i + $per - 1}]] }
    return $out
}

# Run the chunks' decks over the pool, one process each, and check each as dineg::sim::run does
# (stdout and stderr kept in the deck's folder as ngspice.log). Every chunk's log is written
# before any failure is raised, so a failed run names the seeds of every chunk. Returns the
# outputs in order, or an error naming the first failed chunk (msg) with the list of failed
# seeds (a seed block @@SEED with a failed meas) in the error code.
proc dineg::bench::mc_run {decks} {
    set outs {}; set msg ""; set bad {}
    foreach r [dineg::pool::run [lmap d $decks {dineg::sim::batch_cmd $d}]] d $decks {
        lassign $r st out
        set dir [file dirname $d]
        set err [dineg::sim::stderr_of $d]
        set fh [open [file join $dir ngspice.log] w]; puts $fh $out; puts $fh $err; close $fh
        lappend outs $out
        set all "$out\n$err"
        set m [dineg::sim::fault $d $st $out $err $dir/ngspice.log]
        if {$m eq ""} continue
        if {$msg eq ""} { set msg $m }
        # the seeds whose crossing was not found, from the log's per-seed blocks
        set s ""
        foreach l [split $all \n] {
            if {[regexp {^@@SEED (\d+)} $l -> s]} continue
            if {$s ne "" && [regexp {failed|out of interval} $l] && $s ni $bad} { lappend bad $s }
        }
    }
    if {$msg ne ""} { return -code error -errorcode [list DINEG MC $bad] $msg }
    return $outs
}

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
    set chunks [dict get $o chunks]
    if {![string is integer -strict $chunks] || $chunks < 0 || $chunks > $n} {
        error "mc: -chunks '$chunks' is not an integer in 0..$n (0: one per job)"
    }
    dict unset o chunks
    set seeds {}
    for {set s $seed0} {$s < $seed0 + $n} {incr s} { lappend seeds $s }
    # 0.5 mV steps at the default +-50 mV: 201 points, about 6 ms per seed
    set step [expr {$vdmax / 100.0}]
    # the chunks: one per job, at least 5 seeds each (a run's start, the kit's libraries read,
    # costs about as much as a seed), or as many as -chunks asks
    set nch [expr {$chunks ? $chunks : max(1, min([dineg::pool::jobs], $n / 5))}]
    set parts [seed_chunks $seeds $nch]
    # the point's folder, and the chunk folders an earlier run of this point left
    set dir [dineg::runs [tag mc $o]]
    foreach d [glob -nocomplain [dineg::runs [tag mc [dict replace $o variant part*]]]] { file delete -force $d }
    # the plain section is a check of the bench itself: it records nothing and keeps the record
    set po [expr {$mm ? $o : [dict replace $o norecord 1]}]
    set decks {}
    if {[llength $parts] == 1} {
        lappend decks [deck mc $po [dict create SEEDS $seeds CODE $code VDMAX $vdmax VDSTEP $step] $mm]
    } else {
        # the point's record and folder first, as the deck of a single run clears them
        if {$mm} { file delete -force [measfile mc $o] }
        file delete -force $dir; file mkdir $dir
        set k 0
        foreach p $parts {
            lappend decks [deck mc [dict replace $o variant part$k norecord 1] [dict create SEEDS $p CODE $code VDMAX $vdmax VDSTEP $step] $mm]
            incr k
        }
    }
    set t0 [clock milliseconds]
    if {[catch {mc_run $decks} outs opt]} {
        # an earlier run's record of this point must not outlive a run that failed on it
        file delete -force [dineg::runs meas [tag mc $o].tsv]
        set ec [dict get $opt -errorcode]
        if {[lrange $ec 0 1] eq {DINEG MC} && [llength [lindex $ec 2]]} {
            set bad [lsort -integer [lindex $ec 2]]
            # the logs of the chunks that hold them
            set logs {}
            foreach d $decks p $parts {
                foreach s $bad { if {$s in $p} { lappend logs [file join [file dirname $d] ngspice.log]; break } }
            }
            error "mc: no zero crossing of id within vd +-[expr {$vdmax * 1e3}] mV for seed(s) [join $bad {, }] of $seed0..[expr {$seed0 + $n - 1}] (log: [join $logs {, }])"
        }
        error $outs
    }
    set res {}
    foreach out $outs d $decks p $parts {
        set res [dict merge $res [dineg::sim::parse $out [concat [lmap s $p { string cat zc_ $s }] [lmap s $p { string cat r12_ $s }]] $d]]
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set zc [lmap s $seeds { expr {[dict get $res zc_$s] * 1e3} }]
    lassign [mean_sigma $zc] mean sigma
    set off [expr {abs($mean) + 3 * $sigma}]
    set r12 [lmap s $seeds { dict get $res r12_$s }]
    lassign [mean_sigma $r12] rmean rsig
    set rpct [expr {100.0 * $rsig / abs($rmean)}]

    set fh [open [file join $dir zc.dat] w]
    puts $fh "# zero-crossing offset (mV) per seed, code $code, [dict get $o view] [dict get $o corner] [dict get $o temp] C, [expr {$mm ? "mismatch" : "plain (no mismatch)"}] section"
    foreach s $seeds z $zc { puts $fh "$s $z" }
    close $fh
    set fh [open [file join $dir r12.dat] w]
    puts $fh "# R12 (ohm) per seed, code $code, [dict get $o view] [dict get $o corner] [dict get $o temp] C, [expr {$mm ? "mismatch" : "plain (no mismatch)"}] section"
    foreach s $seeds r $r12 { puts $fh "$s $r" }
    close $fh
    if {$mm} {
        record mc $o [list [list zc_mean $mean] [list zc_sigma $sigma] [list zc_offset $off] [list zc_n $n] \
            [list r12_mean $rmean] [list r12_sigma_pct $rpct]]
    }
    set w [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $zc] end]
    puts [format "mc %s %s %s C, code %d, %s, %d seeds from %d in %d run%s (%.1f s):" [dict get $o view] [dict get $o corner] \
        [dict get $o temp] $code [expr {$mm ? "mismatch" : "no mismatch (not recorded)"}] $n $seed0 [llength $parts] \
        [expr {[llength $parts] == 1 ? "" : "s"}] $secs]
    puts [format "  zero-crossing offset mean %+.4f mV  sigma %.4f mV  |mean|+3sigma %.4f mV  largest %+.4f mV (seed %d)" \
        $mean $sigma $off $w [lindex $seeds [lsearch -exact $zc $w]]]
    puts [format "  R12 mean %s  sigma %.3f %% of it (part to part)" [dineg::fmt_ohm $rmean] $rpct]
    return [dict create mean $mean sigma $sigma offset $off n $n zc $zc r12 $r12 r12_mean $rmean r12_sigma_pct $rpct]
}
