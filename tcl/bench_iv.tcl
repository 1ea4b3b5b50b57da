# I-V bench: R12 at the origin per DAC code, the common-mode current, I0 and the supply.
# Records r12_c<code> (ohm), i0_c<code> (uA: on the top the current the DAC sinks out of the
# core's IBIAS, the core alone its ideal I0), on the top each block's supply isup_core_c<code>,
# isup_ref_c<code>, isup_dac_c<code> (uA, its VDD current), isupply_c15 (uA, the whole supply:
# the spec row) and, with codes 1 and 15, tuning_ratio.

namespace eval dineg::bench {}

proc dineg::bench::iv_defaults {} { return {codes {1 8 15}} }

# R12 is the slope at the origin: the central difference of (i1 - i2)/2 between vd = -2 mV and
# +2 mV about the op point, which is what deriv gives at vd = 0 from a dc sweep in 2 mV steps (its
# quadratic through the neighbouring points). The deck reaches the two points by a quasi-static
# transient from each code's fresh op; benches/iv.spice says why not by a dc sweep (Release 2's
# +-10 mV sweep stopped its continuation short of them: R12 up to 4e-4 off the converged slope,
# 0.7 % on the extracted core at sf -40 C). A +-250 mV sweep of the extracted core with the
# resized reference did not converge at its first point (pex tt -40 C, code 8), and the wide I-V
# curve is the agreement bench's (benches/ivsweep.spice), not this one's.
proc dineg::bench::iv {argv} {
    set o [options [iv_defaults] $argv]
    set cs [codes [dict get $o codes]]
    set deck [deck iv $o [dict create CODES $cs VDSTEP 0.002]]
    set want {}
    set top [expr {[dutof $o] eq "top"}]
    set blocks [expr {$top ? {core ref dac} : {}}]
    foreach c $cs {
        lappend want r12_c$c g12_c$c isupply_c$c icm_c$c i0_c$c
        foreach b $blocks { lappend want isup_${b}_c$c }
    }
    set res [run $deck $want]
    set recs {}
    foreach c $cs {
        lappend recs [list r12_c$c [dict get $res r12_c$c]] [list i0_c$c [expr {[dict get $res i0_c$c] * 1e6}]]
        foreach b $blocks { lappend recs [list isup_${b}_c$c [expr {[dict get $res isup_${b}_c$c] * 1e6}]] }
    }
    if {15 in $cs} { lappend recs [list isupply_c15 [expr {[dict get $res isupply_c15] * 1e6}]] }
    if {1 in $cs && 15 in $cs} {
        set ratio [expr {abs([dict get $res r12_c1] / [dict get $res r12_c15])}]
        dict set res tuning_ratio $ratio
        lappend recs [list tuning_ratio $ratio]
    }
    record iv $o $recs
    puts "I-V [dict get $o view] [dict get $o corner] [dict get $o temp] C[expr {$top ? "" : ", core alone"}]:"
    foreach c $cs {
        set split [join [lmap b $blocks {format "%s %.2f" $b [expr {[dict get $res isup_${b}_c$c] * 1e6}]}] ", "]
        puts [format "  code %2d  R12 %10sohm  I0 %6.3f uA  supply %7.2f uA%s  Icm %+.3f uA" $c [dineg::fmt_ohm [dict get $res r12_c$c]] \
            [expr {[dict get $res i0_c$c] * 1e6}] [expr {[dict get $res isupply_c$c] * 1e6}] \
            [expr {$split eq "" ? "" : " ($split)"}] [expr {[dict get $res icm_c$c] * 1e6}]]
    }
    if {[dict exists $res tuning_ratio]} { puts [format "  tuning ratio |R12(1)/R12(15)| = %.3f" [dict get $res tuning_ratio]] }
    return $res
}
