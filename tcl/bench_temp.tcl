# Temperature bench: drift of R12 at one code over -40..125 C, per I0 temperature law
# I0 = code * I_LSB * (T/300.15 K)^n. One run per corner sweeps the temperatures and a grid of n
# inside the deck. Drift = R12(T)/R12(Tref) - 1 in %, Tref the point's temperature (27 C).
# Records (temp token "<tmin>..<tmax>", the span the figure is taken over):
#   r12_drift          worst signed drift at n = nexp_drift (the law the spec row is held at)
#   r12_drift_n<n>     worst signed drift for n = 0, 1, 1.5, 2
#   nbest, r12_drift_best   the grid's n that minimises the worst |drift|, and that drift
# Files in the run folder: drift.dat (T, R12 per listed law) for the datasheet plot, and
# drift_grid.dat (n, worst drift) over the whole grid.

namespace eval dineg::bench {
    # the laws every run reports by name, beside the one the spec row uses
    variable temp_laws {0 1 1.5 2}
}

proc dineg::bench::temp_defaults {} {
    return {code 8 temps {-40 -20 0 27 50 75 100 125} nstep 0.05 nmax 3}
}

# Drift in % of each R12 against the reference R12.
proc dineg::bench::drifts {r12s ref} {
    if {![string is double -strict $ref] || $ref == 0} { error "drift: reference R12 '$ref' is not a non-zero number" }
    return [lmap r $r12s { expr {(double($r) / $ref - 1.0) * 100.0} }]
}

# The worst drift of a list: the one of largest magnitude, with its sign (a -12 % at one end
# outweighs a +8 % at the other).
proc dineg::bench::worst_drift {r12s ref} {
    return [dineg::spec::worst absmax [drifts $r12s $ref]]
}

# The grid of laws: 0..nmax by nstep, plus every law the run must report by name. Strings are
# kept short ("1.5", not "1.5000000000000002") because they name the results in the deck.
proc dineg::bench::temp_grid {nstep nmax extra} {
    foreach {k v} [list nstep $nstep nmax $nmax] {
        if {![string is double -strict $v]} { error "temp bench: -$k '$v' is not a number" }
    }
    if {$nstep <= 0} { error "temp bench: -nstep '$nstep' must be positive" }
    if {$nmax < 0 || $nmax > 4} { error "temp bench: -nmax '$nmax' is not in 0..4" }
    set npts [expr {int(round(double($nmax) / $nstep)) + 1}]
    if {$npts > 401} { error "temp bench: -nstep $nstep over 0..$nmax gives $npts laws (at most 401)" }
    set ns {}
    for {set i 0} {$i < $npts} {incr i} { lappend ns [expr {$i * $nstep}] }
    lappend ns {*}$extra
    return [lsort -real -unique [lmap n $ns { format %.6g $n }]]
}

proc dineg::bench::temp {argv} {
    variable temp_laws
    set o [options [temp_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    set temps [dict get $o temps]
    if {[llength $temps] < 2} { error "temp bench: -temps '$temps' needs at least two temperatures" }
    set temps [lmap t $temps { dineg::kit::temp $t }]
    set tref [dict get $o temp]
    set iref -1
    foreach t $temps { if {$t == $tref} { set iref [lsearch -exact $temps $t] } }
    if {$iref < 0} { error "temp bench: reference temperature $tref C (-temp) is not among -temps '$temps'" }
    set ndrift [dineg::kit::design nexp_drift]
    set ns [temp_grid [dict get $o nstep] [dict get $o nmax] [concat $temp_laws $ndrift [dict get $o nexp]]]
    set i0ref [expr {$code * [dineg::kit::design ilsb]}]
    set deck [deck temp $o [dict create TEMPS $temps NEXPS $ns I0REF $i0ref VDMAX 0.01 VDSTEP 0.002]]
    set want {}
    foreach t $temps { foreach n $ns { lappend want r12_t$t:n$n i0_t$t:n$n } }
    set res [run $deck $want]
    # the deck computes the law itself: it must be the bench library's law (the I-V bench's)
    foreach t $temps {
        foreach n $ns {
            set expect [expr {$code * [ilsb $t $n]}]
            set got [dict get $res i0_t$t:n$n]
            if {abs(double($got) / $expect - 1) > 1e-5} { error "temp bench: deck I0 $got at $t C, n=$n differs from the law's $expect" }
        }
    }
    # per law: R12 over temperature, and its worst drift against Tref
    set r12 {}; set worst {}
    foreach n $ns {
        set rs [lmap t $temps { dict get $res r12_t$t:n$n }]
        dict set r12 $n $rs
        dict set worst $n [worst_drift $rs [lindex $rs $iref]]
    }
    set nbest ""
    foreach n $ns {
        if {$nbest eq "" || abs([dict get $worst $n]) < abs([dict get $worst $nbest])} { set nbest $n }
    }
    set rundir [file dirname $deck]
    set listed [lsort -real -unique [concat $temp_laws $ndrift $nbest]]
    set fh [open [file join $rundir drift.dat] w]
    puts $fh "# R12 (ohm) at code $code, [dict get $o view] [dict get $o corner], I0 law (T/300.15 K)^n; nbest $nbest"
    puts $fh "# T_C [join [lmap n $listed { format "n=%s" $n }] { }]"
    for {set i 0} {$i < [llength $temps]} {incr i} {
        puts $fh "[lindex $temps $i] [join [lmap n $listed { lindex [dict get $r12 $n] $i }] { }]"
    }
    close $fh
    set fh [open [file join $rundir drift_grid.dat] w]
    puts $fh "# n worst_drift_% (R12(T)/R12($tref C) - 1 over $temps C)"
    foreach n $ns { puts $fh [format "%s %.4f" $n [dict get $worst $n]] }
    close $fh

    set span "[tcl::mathfunc::min {*}$temps]..[tcl::mathfunc::max {*}$temps]"
    set recs [list [list r12_drift [dict get $worst $ndrift]]]
    foreach n $temp_laws { lappend recs [list r12_drift_n$n [dict get $worst $n]] }
    lappend recs [list nbest $nbest] [list r12_drift_best [dict get $worst $nbest]]
    set out {}
    foreach r $recs { lappend out [list {*}$r [dict get $o view] [dict get $o corner] $span] }
    dineg::spec::record [dineg::runs meas [tag temp $o].tsv] $out

    puts "temperature [dict get $o view] [dict get $o corner], code $code, drift against $tref C in % (T: $temps):"
    foreach n $listed {
        set d [drifts [dict get $r12 $n] [lindex [dict get $r12 $n] $iref]]
        puts [format "  n=%-4s %s  worst %+.2f%s" $n [join [lmap x $d { format %+6.2f $x }] { }] [dict get $worst $n] \
            [expr {$n == $ndrift ? "  (spec law)" : ""}][expr {$n == $nbest ? "  (best)" : ""}]]
    }
    puts [format "  r12_drift %+.2f %% at n=%s; best n=%s gives %+.2f %%" [dict get $worst $ndrift] $ndrift $nbest [dict get $worst $nbest]]
    return [dict create r12 $r12 worst $worst nbest $nbest temps $temps]
}
