# Temperature bench: drift of R12 at one code over -40..125 C, per I0 temperature law
# (tcl/law.tcl): a grid of the reference's mix I0 = code I_LSB (alpha PTAT(T) + (1-alpha) CTAT(T)),
# alpha from -amin to -amax by -astep, and the constant I0 (pow:0, the uncompensated cell). One
# run per corner sweeps the temperatures and the laws inside the deck; the core alone (one
# operating point under an ideal I0; not a mutant -cell) takes the alpha grid by continuation,
# one two-source dc sweep per temperature (benches/temp.spice). Drift = R12(T)/R12(Tref)
# - 1 in %, Tref the point's temperature (27 C, where every law gives the same I0).
# Records (temp token "<tmin>..<tmax>", the span the figure is taken over):
#   r12_drift          worst signed drift under the design law (-law ref, the kit's design alpha):
#                      the spec row
#   r12_drift_n0       worst signed drift at a constant I0 (the cell without compensation)
#   r12_drift_a1       worst signed drift under pure PTAT (alpha 1, beta 0)
#   abest, r12_drift_best   the grid's alpha that minimises the worst |drift|, and that drift
# Files in the run folder: drift.dat (T, R12 per listed law: n=0, a=1, the design alpha, the
# best alpha) for the datasheet plot, and drift_grid.dat (alpha, worst drift) over the grid.
# A -law other than ref adds that law to the listed ones and files the records under meas-laws.

namespace eval dineg::bench {
    # the laws every run reports by name, beside the design law and the grid's best
    variable temp_laws {pow:0 mix:1}
}

proc dineg::bench::temp_defaults {} {
    return {code 8 temps {-40 -20 0 27 50 75 100 125} amin -1 amax 3 astep 0.05}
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

# The alpha grid: amin..amax by astep, plus every alpha the run must report by name. Strings are
# kept short ("1.4", not "1.4000000000000004") because they name the results in the deck.
proc dineg::bench::temp_grid {amin amax astep extra} {
    foreach {k v} [list amin $amin amax $amax astep $astep] {
        if {![string is double -strict $v]} { error "temp bench: -$k '$v' is not a number" }
    }
    dineg::law::alpha $amin "temp bench: -amin"
    dineg::law::alpha $amax "temp bench: -amax"
    if {$astep <= 0} { error "temp bench: -astep '$astep' must be positive" }
    if {$amax < $amin} { error "temp bench: -amax $amax is below -amin $amin" }
    set npts [expr {int(round(double($amax - $amin) / $astep)) + 1}]
    if {$npts > 401} { error "temp bench: -astep $astep over $amin..$amax gives $npts laws (at most 401)" }
    set as {}
    for {set i 0} {$i < $npts} {incr i} { lappend as [expr {$amin + $i * $astep}] }
    lappend as {*}$extra
    return [lsort -real -unique [lmap a $as { akey $a }]]
}

# The alphas of the grid amin..amax by astep, in the order the deck's two-source sweep steps them,
# and the others of as (the alphas that must be reported by name, off the grid). Without
# continuation (cont 0), or when the grid's names are not distinct (a step below their 6 digits),
# the sweep is of the first alpha alone and every other runs apart. Returns {grid off}.
proc dineg::bench::temp_sweep {amin amax astep as {cont 1}} {
    if {!$cont} { return [list [lrange $as 0 0] [lrange $as 1 end]] }
    set npts [expr {int(round(double($amax - $amin) / $astep)) + 1}]
    set grid {}
    for {set i 0} {$i < $npts} {incr i} { lappend grid [akey [expr {$amin + $i * $astep}]] }
    if {[llength [lsort -unique $grid]] != $npts} { return [list [lrange $as 0 0] [lrange $as 1 end]] }
    return [list $grid [lmap a $as { expr {$a in $grid ? [continue] : $a} }]]
}

# The short string of an alpha or an exponent, as the deck's result names carry it.
proc dineg::bench::akey {v} { return [format %.6g $v] }

# A law's result key in the deck: a<alpha> for a mix, n<n> for a power law.
proc dineg::bench::lawkey {law} {
    lassign [dineg::law::parse $law] kind v
    return [expr {$kind eq "mix" ? "a[akey $v]" : "n[akey $v]"}]
}

# The top cell: R12 and I0 over temperature at one code, I0 from the reference and the DAC.
# Records (temp token "<tmin>..<tmax>"): r12_drift, the worst signed drift of R12 against
# Tref (the spec row), and i0_tc, I0's worst signed departure from the design law
# I0(Tref) x law(T)/law(Tref) (%, how well the reference makes the law the core was drawn for).
# drift.dat in the run folder: T, R12, I0, and the design law's I0, for the datasheet plot.
proc dineg::bench::temp_top {o code temps iref} {
    set deck [deck temp $o [dict create TEMPS $temps CODE $code VDMAX 0.01 VDSTEP 0.002] 0 temp_top]
    set want {}
    foreach t $temps { lappend want r12_t$t i0_t$t }
    set res [run $deck $want]
    set r12 [lmap t $temps { dict get $res r12_t$t }]
    set i0 [lmap t $temps { dict get $res i0_t$t }]
    set tref [lindex $temps $iref]
    set w [worst_drift $r12 [lindex $r12 $iref]]
    set i0r [lindex $i0 $iref]
    if {$i0r <= 0} { error "temp bench: I0 at $tref C is [format %.3g $i0r] A: the reference or the DAC is off" }
    set law [lmap t $temps { expr {$i0r * [dineg::law::factor ref $t] / [dineg::law::factor ref $tref]} }]
    set lawerr [dineg::spec::worst absmax [lmap a $i0 b $law { expr {($a / $b - 1) * 100} }]]
    set fh [open [file join [file dirname $deck] drift.dat] w]
    puts $fh "# top cell, code $code, [dict get $o view] [dict get $o corner]: T_C R12_ohm I0_A I0_designlaw_A (law from I0 at $tref C)"
    foreach t $temps r $r12 i $i0 l $law { puts $fh "$t $r $i $l" }
    close $fh
    set span "[tcl::mathfunc::min {*}$temps]..[tcl::mathfunc::max {*}$temps]"
    dineg::spec::record [measfile temp $o] [list \
        [list r12_drift $w [dict get $o view] [dict get $o corner] $span] \
        [list i0_tc $lawerr [dict get $o view] [dict get $o corner] $span]]
    puts "temperature [dict get $o view] [dict get $o corner], top cell, code $code (T: $temps C):"
    puts "  R12 drift % [join [lmap x [drifts $r12 [lindex $r12 $iref]] { format %+6.2f $x }] { }]  worst [format %+.2f $w]"
    puts "  I0 uA       [join [lmap x $i0 { format %6.3f [expr {$x * 1e6}] }] { }]  (worst [format %+.2f $lawerr] % from the design law)"
    return [dict create r12 $r12 i0 $i0 worst $w lawerr $lawerr temps $temps]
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
    if {[dutof $o] eq "top"} {
        foreach {k v} [temp_defaults] {
            if {$k in {amin amax astep} && [dict get $o $k] != $v} {
                error "temp bench: the alpha grid (-amin -amax -astep) compares ideal I0 laws on the core alone (-dut core); the top cell's law is its reference's"
            }
        }
        return [temp_top $o $code $temps $iref]
    }
    # the laws: the alpha grid, the named laws, the design law and the option's own
    set named [concat $temp_laws ref [expr {[law $o] ne "ref" ? [law $o] : ""}]]
    set extra_a {}; set ns {}
    foreach l $named {
        lassign [dineg::law::parse $l] kind v
        if {$kind eq "mix"} { lappend extra_a $v } else { lappend ns [akey $v] }
    }
    set as [temp_grid [dict get $o amin] [dict get $o amax] [dict get $o astep] $extra_a]
    set ns [lsort -real -unique $ns]
    set laws [concat [lmap a $as { string cat mix: $a }] [lmap n $ns { string cat pow: $n }]]
    # every law must give a positive I0 at every temperature, before anything runs
    foreach l $laws { foreach t $temps { ilsb $t $l } }
    set i0ref [expr {$code * [dineg::kit::design ilsb]}]
    # the grid runs by continuation in one two-source dc sweep per temperature (benches/temp.spice),
    # alpha stepped from amin by astep, group by group of the vd sweep; the alphas off the grid
    # each run a dc of their own. Continuation holds for the cell, whose one operating point under
    # an ideal I0 is known; a mutant core (-cell: a planted fault, a design-study candidate) runs
    # every alpha from a fresh op
    lassign [temp_sweep [dict get $o amin] [dict get $o amax] [dict get $o astep] $as [expr {[dict get $o cell] eq ""}]] agrid aextra
    set vdmax 0.01; set vdstep 0.002
    set nin [expr {int(round(2 * $vdmax / $vdstep)) + 1}]
    set deck [deck temp $o [dict merge [dineg::law::fields] [dict create TEMPS $temps AGRID $agrid AEXTRA $aextra \
        AMIN [lindex $agrid 0] AMAX [lindex $agrid end] ASTEP [dict get $o astep] NIN $nin MID [expr {($nin - 1) / 2}] \
        NEXPS $ns I0REF $i0ref VDMAX $vdmax VDSTEP $vdstep]]]
    set want {}
    foreach t $temps {
        lappend want ptat_t$t ctat_t$t npts_t$t
        foreach l $laws { lappend want r12_t$t:[lawkey $l] i0_t$t:[lawkey $l] }
        foreach a $agrid { lappend want vd0_t$t:a$a }
    }
    set res [run $deck $want]
    # the continuation's sweep made one group of the vd sweep per grid alpha, and each grid R12 was
    # read at vd = 0 (the I0 of each, read back from the sweep, is held against the law below)
    foreach t $temps {
        if {[dict get $res npts_t$t] != $nin * [llength $agrid]} {
            error "temp bench: the alpha grid's sweep at $t C made [dict get $res npts_t$t] points, not $nin x [llength $agrid]"
        }
        foreach a $agrid {
            if {abs([dict get $res vd0_t$t:a$a]) > 1e-3 * $vdstep} {
                error "temp bench: R12 at $t C, alpha $a was read at vd [dict get $res vd0_t$t:a$a] V, not at the origin"
            }
        }
    }
    # the deck computes the law itself: it must be the bench library's law (the I-V bench's)
    foreach t $temps {
        foreach l $laws {
            set expect [expr {$code * [ilsb $t $l]}]
            set got [dict get $res i0_t$t:[lawkey $l]]
            if {abs(double($got) / $expect - 1) > 1e-5} { error "temp bench: deck I0 $got at $t C, law $l differs from the law's $expect" }
        }
    }
    # per law: R12 over temperature, and its worst drift against Tref
    set r12 {}; set worst {}
    foreach l $laws {
        set k [lawkey $l]
        set rs [lmap t $temps { dict get $res r12_t$t:$k }]
        dict set r12 $k $rs
        dict set worst $k [worst_drift $rs [lindex $rs $iref]]
    }
    set abest ""
    foreach a $as {
        if {$abest eq "" || abs([dict get $worst a$a]) < abs([dict get $worst a$abest])} { set abest $a }
    }
    set kref [lawkey ref]
    set kbest a$abest
    # the listed laws: constant and named power laws first, then the alphas in order
    set listed [concat [lmap n $ns { string cat n $n }] \
        [lmap a [lsort -real -unique [concat $extra_a $abest]] { string cat a [akey $a] }]]
    set rundir [file dirname $deck]
    set fh [open [file join $rundir drift.dat] w]
    puts $fh "# R12 (ohm) at code $code, [dict get $o view] [dict get $o corner]; I0 laws: n=<n> (T/300.15 K)^n (n=0: constant I0),\
        a=<alpha> alpha PTAT + (1-alpha) CTAT (tcl/law.tcl); design alpha [string range $kref 1 end], best alpha $abest"
    puts $fh "# T_C [join [lmap k $listed { string cat [string index $k 0] = [string range $k 1 end] }] { }]"
    for {set i 0} {$i < [llength $temps]} {incr i} {
        puts $fh "[lindex $temps $i] [join [lmap k $listed { lindex [dict get $r12 $k] $i }] { }]"
    }
    close $fh
    set fh [open [file join $rundir drift_grid.dat] w]
    puts $fh "# alpha worst_drift_% (R12(T)/R12($tref C) - 1 over $temps C; I0 = alpha PTAT + (1-alpha) CTAT)"
    foreach a $as { puts $fh [format "%s %.4f" $a [dict get $worst a$a]] }
    close $fh

    set span "[tcl::mathfunc::min {*}$temps]..[tcl::mathfunc::max {*}$temps]"
    set recs [list [list r12_drift [dict get $worst $kref]] [list r12_drift_n0 [dict get $worst n0]] \
        [list r12_drift_a1 [dict get $worst a1]] [list abest $abest] [list r12_drift_best [dict get $worst $kbest]]]
    set out {}
    foreach r $recs { lappend out [list {*}$r [dict get $o view] [dict get $o corner] $span] }
    dineg::spec::record [measfile temp $o] $out

    puts "temperature [dict get $o view] [dict get $o corner], code $code, drift against $tref C in % (T: $temps):"
    foreach k $listed {
        set d [drifts [dict get $r12 $k] [lindex [dict get $r12 $k] $iref]]
        set name [string index $k 0]=[string range $k 1 end]
        puts [format "  %-7s %s  worst %+.2f%s%s%s" $name [join [lmap x $d { format %+6.2f $x }] { }] [dict get $worst $k] \
            [expr {$k eq $kref ? "  (design law)" : ""}] [expr {$k eq $kbest ? "  (best alpha)" : ""}] \
            [expr {$k eq "n0" ? "  (constant I0)" : ""}]]
    }
    puts [format "  r12_drift %+.2f %% at alpha=%s (design); best alpha=%s gives %+.2f %%; constant I0 %+.2f %%" \
        [dict get $worst $kref] [string range $kref 1 end] $abest [dict get $worst $kbest] [dict get $worst n0]]
    return [dict create r12 $r12 worst $worst abest $abest temps $temps]
}
