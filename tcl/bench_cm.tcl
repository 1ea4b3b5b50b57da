# Common-mode range bench: R12 and each port's DC current against the common mode Vcm of V1/V2,
# per code (benches/cm.spice). The cell has no common-mode path: the circuit around it holds Vcm,
# and the datasheet's conditions of use give the range it must hold. Records per code c:
#   cm_r12_c<c>              (ohm) R12 at the design's Vcm (code 0 too: the cell is not off there)
#   cm_slope_c<c>            (% per 10 mV) R12's change with Vcm at the design's, signed (a rising
#                            Vcm that makes |R12| larger is positive), central difference over +-1 step
#   cm_lo_c<c>, cm_hi_c<c>   (V) the ends of the range about the design's Vcm (0.6 V) over which R12
#                            stays within cm_tol of its value there: the last Vcm of the walk
#                            outward that is still within it (a walk that never leaves records its
#                            end, and the line printed says so: the range is at least that)
#   cm_i1_c<c>, cm_i2_c<c>   (A) the current the cell sources out of V1 and out of V2 at vd = 0,
#                            Vcm 0.6 V: the common-mode current a user's bias must sink
# (record names of their own: the iv bench's r12_c<c> is another record of the same point)
# and writes cm-c<c>.dat (Vcm, R12, i1, i2; ascending Vcm) into the run folder.

namespace eval dineg::bench {
    # R12 may depart this much (relative) from its value at the design's Vcm within the range
    variable cm_tol 0.05
}

proc dineg::bench::cm_defaults {} { return {codes {0 1 8 15} span 0.3 step 0.02} }

# The Vcm points of the two walks from vcm: {up down}, each starting one step out.
proc dineg::bench::cm_points {vcm span step} {
    if {![string is double -strict $span] || $span <= 0 || $span > 0.6} { error "cm: -span '$span' is not a number in (0, 0.6] V" }
    if {![string is double -strict $step] || $step < 0.001 || $step > $span} { error "cm: -step '$step' is not a number in \[0.001, span\] V" }
    set n [expr {int(round($span / $step))}]
    set up {}; set dn {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend up [format %.6g [expr {$vcm + $k * $step}]]
        lappend dn [format %.6g [expr {$vcm - $k * $step}]]
    }
    return [list $up $dn]
}

# The range about the centre: rows {vcm r12} in any order, r0 the value at the centre vc, tol.
# Walks outward from vc on each side and stops at the first point outside r0 (1 +- tol) or of the
# other sign; returns {lo hi lo_open hi_open}, *_open 1 when the walk ended inside (the range is
# at least that).
proc dineg::bench::cm_range {rows vc r0 tol} {
    if {![string is double -strict $r0] || $r0 == 0} { error "cm range: R12 at the centre '$r0' is not a non-zero number" }
    set up {}; set dn {}
    foreach r $rows {
        lassign $r v x
        if {![string is double -strict $v] || ![string is double -strict $x]} { error "cm range: row '$r' is not two numbers" }
        if {$v > $vc} { lappend up [list $v $x] } elseif {$v < $vc} { lappend dn [list $v $x] }
    }
    set up [lsort -real -increasing -index 0 $up]
    set dn [lsort -real -decreasing -index 0 $dn]
    set out {}
    foreach side [list $dn $up] {
        set last $vc; set open 1
        foreach r $side {
            lassign $r v x
            if {$x / $r0 <= 0 || abs($x / $r0 - 1) > $tol} { set open 0; break }
            set last $v
        }
        lappend out $last $open
    }
    lassign $out lo lo_open hi hi_open
    return [list $lo $hi $lo_open $hi_open]
}

proc dineg::bench::cm {argv} {
    variable cm_tol
    set o [options [cm_defaults] $argv]
    set cs [codes [dict get $o codes]]
    set vcm [dineg::kit::design vcm]
    lassign [cm_points $vcm [dict get $o span] [dict get $o step]] up dn
    set vds 0.002
    set lines {}; set want {}
    # each code's lines: set by the same alter lines the other benches use (codelines altcode)
    set alt [dict get [codelines $o 0 [ilsb [dict get $o temp] [law $o]] IB 0] altcode]
    foreach c $cs {
        # altcode reads the code from the control loop's variable c: here the lines are unrolled
        lappend lines "* code $c" [string map [list \$c $c] $alt]
        foreach {dir pts} [list u $up d $dn] {
            set idx {}
            for {set k 0} {$k <= [llength $pts]} {incr k} { lappend idx $k }
            set last [lindex $pts end]
            set step [expr {$dir eq "u" ? [dict get $o step] : -[dict get $o step]}]
            # one nested sweep per walk, vd inside Vcm: vector index 3 k + j is the k-th Vcm and
            # the j-th vd (-VDSTEP, 0, +VDSTEP); its first point is a fresh op (noopiter)
            lappend lines "alter Vcm dc=$vcm" "dc Vd -$vds $vds $vds Vcm $vcm $last $step" \
                "let id=(i(E2)-i(E1))/2" "let ie1=i(E1)" "let ie2=i(E2)" "let npts=length(id)" \
                "echo \"@@RES npts_c${c}_$dir \$&npts\"" "foreach k $idx"
            lappend lines "  let r12=[expr {2 * $vds}]/(id\[3*\$k+2\]-id\[3*\$k\])" "  let a1=ie1\[3*\$k+1\]" "  let a2=ie2\[3*\$k+1\]" \
                "  echo \"@@RES r12_c${c}_$dir\$k \$&r12\"" "  echo \"@@RES i1_c${c}_$dir\$k \$&a1\"" "  echo \"@@RES i2_c${c}_$dir\$k \$&a2\"" \
                "end" "destroy all"
            lappend want npts_c${c}_$dir
            foreach k $idx { lappend want r12_c${c}_$dir$k i1_c${c}_$dir$k i2_c${c}_$dir$k }
        }
    }
    set deck [deck cm $o [dict create SWEEPS [join $lines \n] VDSTEP $vds]]
    set res [run $deck $want]
    set rundir [file dirname $deck]
    foreach c $cs {
        foreach d {u d} {
            if {[dict get $res npts_c${c}_$d] != 3 * ([llength $up] + 1)} { error "cm [tag cm $o] code $c: the Vcm walk made [dict get $res npts_c${c}_$d] points, expected [expr {3 * ([llength $up] + 1)}]" }
        }
    }
    set recs {}
    puts [format "CM %s %s %s C: R12 within %g %% of its value at Vcm %g V:" [dict get $o view] [dict get $o corner] [dict get $o temp] [expr {100 * $cm_tol}] $vcm]
    foreach c $cs {
        set rows {}
        foreach {dir pts} [list u $up d $dn] {
            set k 0
            foreach v [concat [list $vcm] $pts] {
                lappend rows [list $v [dict get $res r12_c${c}_$dir$k] [dict get $res i1_c${c}_$dir$k] [dict get $res i2_c${c}_$dir$k]]
                incr k
            }
        }
        # the two walks' centre points are the same op reached twice: they must agree
        set ru [dict get $res r12_c${c}_u0]; set rd [dict get $res r12_c${c}_d0]
        if {abs($ru / $rd - 1) > 1e-4} { error "cm [tag cm $o] code $c: R12 at Vcm $vcm V differs between the two walks ($ru, $rd ohm)" }
        set rows [lsort -real -index 0 [lrange $rows 1 end]]
        set fh [open [file join $rundir cm-c$c.dat] w]
        puts $fh "vcm r12 i1 i2"
        foreach r $rows { puts $fh [join $r " "] }
        close $fh
        lassign [cm_range [lmap r $rows {lrange $r 0 1}] $vcm $ru $cm_tol] lo hi lo_open hi_open
        set i1 [dict get $res i1_c${c}_u0]; set i2 [dict get $res i2_c${c}_u0]
        # R12's sensitivity to the common mode at the centre: the central difference over one step
        # each way, in % of R12 per 10 mV
        set slope [expr {100.0 * ([dict get $res r12_c${c}_u1] - [dict get $res r12_c${c}_d1]) / (2 * [dict get $o step]) / $ru * 0.01}]
        lappend recs [list cm_r12_c$c $ru] [list cm_slope_c$c $slope] [list cm_lo_c$c $lo] [list cm_hi_c$c $hi] [list cm_i1_c$c $i1] [list cm_i2_c$c $i2]
        puts [format "  code %2d  R12(%g V) %sohm  %+.2f %%/10 mV  Vcm %.3f%s .. %.3f%s V  port DC current out of V1 %+.1f nA, V2 %+.1f nA" $c $vcm \
            [dineg::fmt_ohm $ru] $slope $lo [expr {$lo_open ? " (or less)" : ""}] $hi [expr {$hi_open ? " (or more)" : ""}] [expr {$i1 * 1e9}] [expr {$i2 * 1e9}]]
    }
    record cm $o $recs
    return $res
}
