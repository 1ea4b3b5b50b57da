# Code-change bench: the code changed through the tuning register while a 1 MHz, 250 mVpp
# differential sine runs across V1-V2 (benches/codeswitch.spice). The power-up reset sets the
# reset code, then each word of -words is loaded in turn, every -periods periods, its LOAD at a
# positive peak of the sine.
#   tclsh tcl/flow.tcl codeswitch -corner tt -temp 27 [-words {1111 0001}] [-rtl mutant.v]
# Two references, in the differential current idf = (i1 - i2)/2 (R12's own), each code's stretch
# held after the switch_settle periods a switch may take:
#   - the same run with the code on the pins (ideal sources that take each code at its rising
#     LOAD): the register's run must land on it (switch_limits land, % of its largest current).
#     The register adds nothing but its own delay, so a latch, a wrong or a late code shows here;
#   - the code's DC line (benches/ivsweep.spice at the same point, the code on the pins). At
#     1 MHz the cell is quasi-static but for its own capacitance, idf(t) = I_line(vd(t)) + C dvd/dt,
#     C fitted by least squares over the stretch; what is left must stay within switch_limits
#     line. The nearest other code's line is printed beside (how far a wrong landing would read).
# Per switch: the settling time (from the rising LOAD until the register's run stays within the
# land limit of the pins' run) and the largest difference while it switches. B0..B3 are read at
# the end of each stretch (readback, and the co-simulation's stuck check).
# Records: switch_land, switch_line (%, the worst over the stretches), switch_settle_ns (the
# slowest switch), switch_glitch (%, the largest difference while switching), switch_sep (%, the
# nearest other code's line, the closest over the stretches).

namespace eval dineg::bench {
    # landing limits (%): the run through the register against the run on the pins (% of the pins'
    # full scale, the largest current of the stretch) and against the code's DC line (its
    # capacitance taken out: the 1 MHz trace departs from the DC curve by up to 1.6 % at the named
    # corners by the cell's own dynamics, and the nearest other code's line lies 18 % or more away)
    variable switch_limits {land 1.0 line 5.0}
    variable switch_settle 2
}

proc dineg::bench::codeswitch_defaults {} {
    return {words {1111 0001} freq 1e6 vpp 0.25 periods 5 tstep 2e-9 rtl "" cosim ""}
}

# The stretches of a run: one dict per code (code word t0: its start, the rising LOAD or 0 for
# the reset code; t1: its end; w0: where its window starts), and tstop.
proc dineg::bench::codeswitch_schedule {words f periods} {
    variable switch_settle
    set per [expr {1.0 / $f}]
    set out [list [dict create word [dineg::reg::code_word $dineg::reg::reset_code] code $dineg::reg::reset_code t0 0.0]]
    set k 0
    foreach w $words {
        incr k
        set tl [expr {($k * $periods + 0.25) * $per}]
        if {$tl - [dineg::reg::lead_time] < [dineg::reg::reset_end] + $per} { error "codeswitch: $periods periods of [format %g $f] Hz leave no room for the first load" }
        lappend out [dict create word $w code [dineg::reg::word_code $w] t0 $tl]
    }
    set tstop [expr {(([llength $words] + 1) * $periods + 0.25) * $per}]
    set n [llength $out]
    for {set i 0} {$i < $n} {incr i} {
        set t1 [expr {$i + 1 < $n ? [dict get [lindex $out $i+1] t0] : $tstop}]
        lset out $i [dict merge [lindex $out $i] [dict create t1 $t1 w0 [expr {[dict get [lindex $out $i] t0] + $switch_settle * $per}]]]
    }
    return [list $out $tstop]
}

# A DC line: dict with v (rising) and i lists -> the current at vd by linear interpolation.
proc dineg::bench::line_at {line v} {
    set vs [dict get $line v]; set is [dict get $line i]
    set n [llength $vs]
    if {$v < [lindex $vs 0] || $v > [lindex $vs end]} { error "codeswitch: vd [format %.4f $v] V is outside the DC line's [lindex $vs 0]..[lindex $vs end] V" }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $vs $m] <= $v} { set lo $m } else { set hi $m }
    }
    set v0 [lindex $vs $lo]; set v1 [lindex $vs $hi]
    return [expr {[lindex $is $lo] + ([lindex $is $hi] - [lindex $is $lo]) * ($v - $v0) / ($v1 - $v0)}]
}

# Hold a stretch of the trace against a line: pts, a list of {t vd idf dvdt}. Returns dict land (%
# of fs), c (F), fs (A), resid (a list of {t residual} for every point, with C taken out).
proc dineg::bench::line_fit {pts line} {
    set sxx 0.0; set sxy 0.0; set fs 0.0; set es {}
    foreach p $pts {
        lassign $p t v i d
        set il [line_at $line $v]
        set e [expr {$i - $il}]
        lappend es $e
        set sxx [expr {$sxx + $d * $d}]; set sxy [expr {$sxy + $d * $e}]
        set fs [expr {max($fs, abs($il))}]
    }
    if {$sxx <= 0 || $fs <= 0} { error "codeswitch: a stretch without signal" }
    set c [expr {$sxy / $sxx}]
    set w 0.0
    foreach p $pts e $es { set w [expr {max($w, abs($e - $c * [lindex $p 3]))}] }
    return [dict create land [expr {$w / $fs * 100}] c $c fs $fs]
}

# The gates of a run: land, the worst difference from the pins' run; line, from the DC lines (%).
# Returns the failures, a list of texts (empty when both hold).
proc dineg::bench::codeswitch_gate {land lat line lineat} {
    variable switch_limits
    set out {}
    if {!($land <= [dict get $switch_limits land])} {
        lappend out [format "the run through the register is %.3f %% off the run on the pins at %s (limit %s %%)" $land $lat [dict get $switch_limits land]]
    }
    if {!($line <= [dict get $switch_limits line])} {
        lappend out [format "the trace lands %.2f %% off its code's DC line at %s (limit %s %%)" $line $lineat [dict get $switch_limits line]]
    }
    return $out
}

proc dineg::bench::codeswitch {argv} {
    variable switch_limits; variable switch_settle
    set o [options [codeswitch_defaults] $argv]
    load_check codeswitch $o
    foreach {k lo hi} {freq 1e3 1e8 vpp 0.01 0.5 periods 3 50 tstep 1e-11 1e-7} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v < $lo || $v > $hi} { error "codeswitch: -$k '$v' is not a number in $lo..$hi" }
    }
    set f [dict get $o freq]; set vpk [expr {[dict get $o vpp] / 2.0}]
    set periods [expr {int([dict get $o periods])}]
    if {$periods <= $switch_settle} { error "codeswitch: -periods $periods leaves no stretch after the $switch_settle periods a switch may take" }
    lassign [codeswitch_schedule [dict get $o words] $f $periods] segs tstop
    lassign [load_reg $o] reginc b
    # B0..B3 read at the end of each stretch, before the next word's shift
    set meas {}; set keys {}; set k 0
    foreach s $segs {
        incr k
        lassign [pins_meas s$k [expr {[dict get $s t1] - [dineg::reg::lead_time] - 5e-9}]] l ks
        lappend meas {*}$l; lappend keys {*}$ks
    }
    set loads [lmap s [lrange $segs 1 end] {list [dict get $s word] [dict get $s t0]}]
    set common [dict create VPP [dict get $o vpp] VPK $vpk FREQ $f MEAS [join $meas \n] TSTEP [dict get $o tstep] \
        TSTOP [format %.9e $tstop] WAVE wave.dat]
    set deck [deck codeswitch $o [dict merge $common [dict create REGINC $reginc DRIVER_WHAT "the tuning register (d_cosim)" \
        DRIVER "Xreg SDI SCLK LOAD RSTN B0 B1 B2 B3 tune_reg\n[dineg::reg::stimulus $loads]"]]]
    # the same run with the code on the pins: ideal sources that take each code at its rising LOAD
    set vdd [dineg::kit::design vdd]
    set pins {}
    for {set i 0} {$i < 4} {incr i} {
        set edges [lmap s [lrange $segs 1 end] {list [dict get $s t0] [expr {$vdd * (([dict get $s code] >> $i) & 1)}]}]
        lappend pins "VB$i B$i 0 PWL([dineg::reg::pwl $edges [expr {$vdd * (($dineg::reg::reset_code >> $i) & 1)}]])"
    }
    set pdeck [deck codeswitch [dict replace $o variant pins norecord 1] [dict merge $common [dict create REGINC "" \
        DRIVER_WHAT "ideal sources on B0..B3, each code from its LOAD on" DRIVER [join $pins \n]]]]
    # the DC lines of every code of the run, the code on the pins
    set cs [lsort -integer -unique [lmap s $segs {dict get $s code}]]
    set ref [deck ivsweep [dict replace $o variant lines norecord 1] [dict create CODES $cs \
        VDMAX [format %.4f [expr {$vpk + 0.01}]] VDSTEP 0.002]]
    # the three decks are independent: side by side over the jobs a point may use (codeswitch_jobs)
    set njobs [codeswitch_jobs]
    set t0 [clock milliseconds]
    lassign [dineg::hand::run_decks [list $deck $pdeck $ref] $njobs] text ptext rtext
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    dineg::reg::check_log $text $deck
    set res [dineg::sim::parse $text $keys $deck]
    set reads {}; set k 0
    foreach s $segs { incr k; lappend reads [pins_read $res s$k] }
    dineg::reg::check_stuck $reads [lmap s $segs {dict get $s code}] [lmap s $segs {dict get $s word}]
    foreach d [list $pdeck $ref] t [list $ptext $rtext] { dineg::sim::parse $t {} $d }
    set lines {}
    foreach c $cs {
        lassign [dict get [agree_curves [file dirname $ref] $c 3] $c] vs is
        dict set lines $c [dict create v $vs i $is]
    }
    # the traces: through the register, and on the pins interpolated onto its time points
    set w [expr {2 * acos(-1) * $f}]
    set tr {}
    foreach dk [list $deck $pdeck] {
        set fh [open [file join [file dirname $dk] wave.dat]]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
        lappend tr [dict create t [lmap l $rows {lindex $l 0}] i [lmap l $rows {lindex $l 2}] v [lmap l $rows {lindex $l 1}]]
    }
    lassign $tr reg pin
    set ipin [interp_onto [dict get $pin t] [dict get $pin i] [dict get $reg t]]
    set pts {}
    foreach t [dict get $reg t] v [dict get $reg v] i [dict get $reg i] ip $ipin {
        lappend pts [list $t $v $i [expr {$vpk * $w * cos($w * $t)}] $ip]
    }
    set fails {}; set out {}; set worst 0.0; set wat ""; set lworst 0.0; set lwat ""; set slow 0.0; set glitch 0.0; set sep ""
    set limit [dict get $switch_limits land]
    set k 0
    foreach s $segs read $reads {
        incr k
        set c [dict get $s code]
        set win [lmap p $pts {expr {[lindex $p 0] >= [dict get $s w0] && [lindex $p 0] < [dict get $s t1] ? $p : [continue]}}]
        # against the same code on the pins: the largest difference in % of that run's largest current
        set fs 0.0; set dev 0.0
        foreach p $win { set fs [expr {max($fs, abs([lindex $p 4]))}]; set dev [expr {max($dev, abs([lindex $p 2] - [lindex $p 4]))}] }
        set land [expr {$dev / $fs * 100}]
        if {$land > $worst} { set worst $land; set wat "code $c ([dict get $s word])" }
        # against the code's DC line (its capacitance taken out), and the nearest other code's line
        set fit [line_fit $win [dict get $lines $c]]
        if {[dict get $fit land] > $lworst} { set lworst [dict get $fit land]; set lwat "code $c ([dict get $s word])" }
        set near ""
        foreach o2 $cs {
            if {$o2 == $c} continue
            set d [dict get [line_fit $win [dict get $lines $o2]] land]
            if {$near eq "" || $d < $near} { set near $d }
        }
        if {$near ne "" && ($sep eq "" || $near < $sep)} { set sep $near }
        set txt [format "  %s code %2d (word %s, read %s): within %.3f %% of the pins' run, %.2f %% of its DC line (C %.3f pF, full scale %.2f uA)" \
            [expr {$k == 1 ? "reset" : "load "}] $c [dict get $s word] [dineg::reg::code_word $read] $land [dict get $fit land] \
            [expr {[dict get $fit c] * 1e12}] [expr {$fs * 1e6}]]
        if {$near ne ""} { append txt [format ", the nearest other code's line %.1f %%" $near] }
        if {$k > 1} {
            # from the rising LOAD: until the register's run stays within the limit of the pins', and
            # the largest difference in the periods the switch may take
            set tl [dict get $s t0]; set tlast $tl; set g 0.0
            foreach p $pts {
                lassign $p t v i d ip
                if {$t < $tl || $t >= [dict get $s t1]} continue
                set r [expr {abs($i - $ip) / $fs * 100}]
                if {$t < [dict get $s w0]} { set g [expr {max($g, $r)}] }
                if {$r > $limit} { set tlast $t }
            }
            set st [expr {($tlast - $tl) * 1e9}]
            set slow [expr {max($slow, $st)}]; set glitch [expr {max($glitch, $g)}]
            append txt [format "; settles in %.0f ns, at most %.1f %% off while it switches" $st $g]
        }
        lappend out $txt
        if {$read != $c} { lappend fails "code $c (word [dict get $s word]) read back as [dineg::reg::code_word $read]" }
    }
    lappend fails {*}[codeswitch_gate $worst $wat $lworst $lwat]
    set recs [list [list switch_land $worst] [list switch_line $lworst] [list switch_settle_ns $slow] [list switch_glitch $glitch]]
    if {$sep ne ""} { lappend recs [list switch_sep $sep] }
    record codeswitch $o $recs
    puts [format "Code change under a %.0f mVpp, %g MHz sine, [dict get $o view] [dict get $o corner] [dict get $o temp] C, through tune_reg:" [expr {[dict get $o vpp] * 1e3}] [expr {$f / 1e6}]]
    puts [join $out \n]
    puts [format "  worst %.3f %% of the pins' run at %s (%.2f %% of the DC line); slowest switch %.0f ns; co-simulation %.1f s for %d loads (with the pins' run and the DC lines, %d at a time)" \
        $worst $wat $lworst $slow $secs [llength $loads] $njobs]
    if {[llength $fails]} { error "code change ([dict get $o corner] [dict get $o temp] C): [join $fails {; }]" }
    return [dict create land $worst line $lworst settle_ns $slow glitch $glitch sep $sep]
}

# Linear interpolation of y(x) (x rising) onto the points xs (rising, inside x's span).
proc dineg::bench::interp_onto {x y xs} {
    set out {}; set j 0; set n [llength $x]
    foreach t $xs {
        while {$j < $n - 2 && [lindex $x $j+1] < $t} { incr j }
        set x0 [lindex $x $j]; set x1 [lindex $x $j+1]
        set y0 [lindex $y $j]; set y1 [lindex $y $j+1]
        lappend out [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($t - $x0) / ($x1 - $x0)}]
    }
    return $out
}

# How many of a point's three decks run at once: the pool's jobs (DINEG_JOBS or the cores) for a
# point run alone, one at a time for a point of a sweep, whose points already share the jobs (the
# sweep's prepare hook below marks its points through DINEG_CODESWITCH_JOBS, which they inherit).
proc dineg::bench::codeswitch_jobs {} {
    if {[info exists ::env(DINEG_CODESWITCH_JOBS)] && [string is integer -strict $::env(DINEG_CODESWITCH_JOBS)] && $::env(DINEG_CODESWITCH_JOBS) > 0} {
        return $::env(DINEG_CODESWITCH_JOBS)
    }
    return [dineg::pool::jobs]
}

proc dineg::bench::codeswitch_prepare {args} {
    reg_prepare [codeswitch_defaults] $args
    set ::env(DINEG_CODESWITCH_JOBS) 1
}
