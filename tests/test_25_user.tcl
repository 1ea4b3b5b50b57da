# The figures a user sizes with that the lead's files make (issue 16): the common-mode range and
# each port's common-mode current (cm bench), R12's part-to-part spread (mc bench), and the
# datasheet's conditions of use built from them.

# cm-c<code>.dat of a cm point: rows {vcm r12 i1 i2}.
proc t25_cm_rows {f} {
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    return [lmap l [lrange $lines 1 end] {regexp -all -inline {\S+} $l}]
}

test cm_range_finder {
    set r0 -10000.0
    # 0.62 is 4.99 % off, 0.64 5.01 % off: the range ends at 0.62 above; below, 0.58 is 5.01 % off
    set rows [list {0.56 -9000} {0.58 -10501} {0.62 -10499} {0.64 -10501} {0.66 -10000}]
    foreach order [list $rows [lreverse $rows]] {
        lassign [dineg::bench::cm_range $order 0.6 $r0 0.05] lo hi lo_open hi_open
        check {$lo == 0.6 && $hi == 0.62 && !$lo_open && !$hi_open} "range of the planted rows: $lo .. $hi ($lo_open $hi_open), expected 0.6 .. 0.62, both closed"
    }
    # a value of the other sign ends the range whatever its size
    lassign [dineg::bench::cm_range {{0.62 -10100} {0.64 10000} {0.58 -9900}} 0.6 $r0 0.05] lo hi lo_open hi_open
    check {$hi == 0.62 && !$hi_open && $lo == 0.58 && $lo_open} "a sign change: $lo .. $hi ($lo_open $hi_open)"
    # a walk that never leaves the band is open at its end
    lassign [dineg::bench::cm_range {{0.62 -10100} {0.64 -10200} {0.58 -9900} {0.56 -9800}} 0.6 $r0 0.05] lo hi lo_open hi_open
    check {$lo == 0.56 && $hi == 0.64 && $lo_open && $hi_open} "open ends: $lo .. $hi ($lo_open $hi_open)"
    refuses {dineg::bench::cm_range {{0.62 x}} 0.6 $r0 0.05} "*not two numbers*" "a garbled row"
    refuses {dineg::bench::cm_range {{0.62 -1}} 0.6 0 0.05} "*not a non-zero number*" "R12 zero at the centre"
    refuses {dineg::bench::cm_points 0.6 0 0.02} "*-span*" "a zero span"
    refuses {dineg::bench::cm_points 0.6 0.3 0.5} "*-step*" "a step past the span"
    return "4.99 % in, 5.01 % out on each side, a sign change out, both row orders, open ends flagged"
}

test pick_extremes {
    set a {{3.0 tt/27 1} {5.0 ss/125 15}}
    foreach rows [list $a [lreverse $a]] {
        check {[lindex [dineg::datasheet::pick max $rows] 1] eq "ss/125"} "pick max of $rows"
        check {[lindex [dineg::datasheet::pick min $rows] 1] eq "tt/27"} "pick min of $rows"
    }
    check {[dineg::datasheet::pick max {}] eq ""} "pick of no rows"
    refuses {dineg::datasheet::pick max {{x tt/27}}} "*not a number*" "a garbled value"
    refuses {dineg::datasheet::pick worst $a} "*neither min nor max*" "an unknown sense"
    return "min and max in both orders"
}

test cm_bench_against_user_deck {
    # the cm bench at tt 27 C, code 8, against a user's deck of the transistor drop-in at three
    # common modes, each a fresh op (a solve path the bench's continued walk does not share)
    set out [ok cm -corner tt -temp 27 -codes 8]
    set rows [t25_cm_rows [R cm-sch-tt-27 cm-c8.dat]]
    set r0 [meas_value [R meas cm-sch-tt-27.tsv] cm_r12_c8]
    set lo [meas_value [R meas cm-sch-tt-27.tsv] cm_lo_c8]
    set hi [meas_value [R meas cm-sch-tt-27.tsv] cm_hi_c8]
    # R12 at 0.6 V is the iv bench's (a factor of 2 or a sign would show)
    set iv [meas_value [iv_tt27 8] r12_c8]
    check {abs($r0 / $iv - 1) < 1e-3} "cm bench R12 at 0.6 V $r0 ohm against the iv bench's $iv ohm"
    # three rows of the walk: the bottom end of the range, one step past it, and one inside
    set step [dict get [dineg::bench::cm_defaults] step]
    set picks [list $lo [format %.6g [expr {$lo - $step}]] 0.7]
    set dir [file normalize [dineg::path cells dineg_top dropin]]
    dineg::kit::require
    set deck "* a user's deck: R12 at three common modes\n.include $dir/dineg_top.spice\n[dineg::kit::corner_libs tt].temp 27\n"
    append deck "VDD VDD 0 1.2\nVB0 B0 0 0\nVB1 B1 0 0\nVB2 B2 0 0\nVB3 B3 0 1.2\nVcm CM 0 0.6\nVd D 0 0\nE1 V1 CM D 0 0.5\nE2 V2 CM D 0 -0.5\n"
    append deck "X1 V1 V2 VDD 0 B0 B1 B2 B3 dineg_top\n.control\nset num_threads=1\n"
    set k 0
    foreach v $picks {
        append deck "alter Vcm dc=$v\ndc Vd -0.002 0.002 0.002\nlet id=(i(E2)-i(E1))/2\nlet r=0.004/(id\[2\]-id\[0\])\nprint r\ndestroy all\n"
    }
    append deck ".endc\n.end\n"
    lassign [user_deck cm $deck] st uout
    check {!$st} "the user's deck failed:\n$uout"
    set got [lmap {- v} [regexp -all -inline -line {^r = (\S+)} $uout] {set v}]
    check {[llength $got] == 3} "the user's deck printed [llength $got] values of R12:\n$uout"
    set rep {}
    foreach v $picks g $got {
        set b ""
        foreach r $rows { if {abs([lindex $r 0] - $v) < 1e-9} { set b [lindex $r 1] } }
        check {$b ne ""} "the cm bench has no row at $v V"
        check {abs($g / $b - 1) < 1e-3} "Vcm $v V: the user's deck R12 $g ohm against the cm bench's $b ohm"
        lappend rep [format "%.3g V %.4g" $v $g]
    }
    # the range's own end is inside the band, the step past it outside (unless the walk was open)
    set tol $dineg::bench::cm_tol
    check {abs([lindex $got 0] / $r0 - 1) <= $tol} "R12 at the range's bottom $lo V is [format %.2f [expr {100 * ([lindex $got 0] / $r0 - 1)}]] % off"
    if {$lo > 0.6 - 0.3 + 1e-9} {
        check {abs([lindex $got 1] / $r0 - 1) > $tol} "R12 one step below the range, [lindex $picks 1] V, is within the band"
    }
    return "range $lo .. $hi V; user deck: [join $rep {, }] ohm"
}

test mc_r12_spread_against_dac {
    # R12 ~ I0^-p, p the local slope of the tuning at code 8 (iv bench, codes 7 and 9): the part-to-
    # part spread of R12 is p times that of I_LSB (the DAC's Monte Carlo over the same seeds, the
    # reference's share the larger) with the core's own mismatch beside it in quadrature
    if {![file exists [R meas mc-sch-tt-27.tsv]]} { ok mc -n 60 }
    if {![file exists [R meas dac-sch-tt-27-mc.tsv]]} { ok dac -corner tt -temp 27 -n 60 }
    set m [R meas mc-sch-tt-27.tsv]
    set n [meas_value $m zc_n]
    check {$n >= 20} "the mismatch Monte Carlo ran $n seeds"
    set rs [meas_value $m r12_sigma_pct]
    set ls [meas_value [R meas dac-sch-tt-27-mc.tsv] dac_lsb_sigma]
    set iv [iv_tt27 {7 8 9}]
    set p [expr {log([meas_value $iv r12_c7] / [meas_value $iv r12_c9]) / log([meas_value $iv i0_c9] / [meas_value $iv i0_c7])}]
    set hand [expr {$p * $ls}]
    set ratio [expr {$rs / $hand}]
    check {$ratio > 0.8 && $ratio < 1.4} [format "R12 sigma %.2f %% against p x I_LSB sigma = %.3f x %.2f %% = %.2f %% (ratio %.2f)" $rs $p $ls $hand $ratio]
    # the mean is the nominal part's within the spread's standard error
    set mean [meas_value $m r12_mean]
    set nom [meas_value $iv r12_c8]
    check {abs($mean / $nom - 1) < 3 * $rs / 100 / sqrt($n) + 0.005} "R12 mean $mean ohm against the nominal $nom ohm"
    return [format "R12 sigma %.2f %% over %d seeds; hand p x sigma(I_LSB) = %.3f x %.2f %% = %.2f %%; mean %.4g against nominal %.4g ohm" $rs [expr {int($n)}] $p $ls $hand $mean $nom]
}

test conditions_of_use_text {
    dineg::spec::load [dineg::path spec spec.tsv]
    # planted records: one point holds the narrowest range below, another above; the text names both
    set meas {}
    foreach c {tt ss ff} lo {0.40 0.52 0.44} hi {0.86 0.90 0.70} t {27 125 -40} {
        foreach k {1 8 15} {
            lappend meas [list cm_lo_c$k [expr {$k == 15 ? $lo : 0.3}] sch $c $t] [list cm_hi_c$k [expr {$k == 1 ? $hi : 0.9}] sch $c $t]
            lappend meas [list cm_i1_c$k [expr {$c eq "ss" && $k == 8 ? 2.5e-7 : 5e-8}] sch $c $t] [list cm_i2_c$k [expr {$c eq "ff" && $k == 1 ? -3e-8 : 5e-8}] sch $c $t]
        }
        lappend meas [list cm_r12_c0 [expr {$c eq "ff" ? -40000 : -130000}] sch $c $t]
        foreach k {1 8 15} { lappend meas [list cm_slope_c$k [expr {$c eq "ss" && $k == 15 ? -5.0 : $c eq "tt" && $k == 1 ? 1.0 : 0.2}] sch $c $t] }
    }
    set x [dineg::datasheet::conditions_section $meas]
    foreach want {"within 0.52 .. 0.70 V" "narrowest at ss/125 code 15 below and ff/-40 code 1 above" "-30 .. +250 nA" "ff/-40 code 1 .. ss/125 code 8" "negative, -130.000 .. -40.000 kΩ (tt/27 .. ff/-40"} {
        check {[string first $want $x] >= 0} "the conditions of use lack '$want':\n$x"
    }
    # nothing measured: says so, never a figure
    set y [dineg::datasheet::conditions_section {}]
    check {[regexp -all {not measured} $y] >= 3} "with no records the conditions of use claim figures:\n$y"
    return "narrowest range, current span and code-0 R12 named with their places"
}

test yac_table_worst {
    # planted -Re Y12 records at 20 MHz, code 8: the largest Rp,min is the worst (a tank that starts
    # there starts everywhere), a lossy point worse than any; both orders of the points
    foreach {a b} {tt ss ss tt} {
        set meas [list [list yac_r12_c8 -12000 sch tt 27] \
            [list gneg_c8_20M 8e-5 sch $a 27] [list gneg_c8_20M 4e-5 sch $b 27]]
        set x [dineg::datasheet::yac_section $meas {}]
        check {[regexp -line "^\\| $b 27 °C \\| \[^|\]* \[^|\]* \\| \[^|\]* \\| \\*\\*25.00\\*\\*" $x] || [regexp -line "^\\| $b 27 °C \\|\[^\\n\]*\\*\\*25.00\\*\\*" $x]} "the larger Rp,min (25 kOhm at $b) is not the bold one:\n$x"
        check {![regexp {\*\*12.50\*\*} $x]} "the smaller Rp,min is bold:\n$x"
        lappend meas [list gneg_c8_20M -1e-6 sch ff 27]
        set x [dineg::datasheet::yac_section $meas {}]
        check {[regexp -line "^\\| ff 27 °C \\|\[^\\n\]*\\*\\*lossy\\*\\*" $x]} "a lossy point is not the worst:\n$x"
    }
    check {[dineg::datasheet::rpmin 1e-4] eq "10.00" && [dineg::datasheet::rpmin 0] eq "lossy" && [dineg::datasheet::rpmin ""] eq "—"} "rpmin"
    check {[string match "*not measured*" [dineg::datasheet::yac_section {} {}]]} "no records and no 'not measured'"
    check {[string match "*not measured*" [dineg::datasheet::df_section {} {}]]} "no df records and no 'not measured'"
    return "the largest Rp,min bold in both orders, a lossy point worst of all"
}

test osc_section_from_records {
    # the datasheet's oscillator section over the cases the oscillator tests ran in this run root
    # (tt 27 C, 20 MHz: code 15 starts, code 1 does not); run here when they have not
    foreach code {15 1} {
        if {![file exists [dineg::bench::osc_case_file sch tt 27 [dineg::bench::osc_case 20e6 10 14e3 $code]]]} {
            ok osc -view sch -corner tt -temp 27 -code $code -f0 20e6
        }
    }
    set x [dineg::datasheet::osc_section]
    foreach {code st} {15 "yes / yes" 1 "no / no"} {
        check {[regexp -line "^\\| tt 27 °C \\| f20M_c$code \\| \[^|\]+ \\| $st \\|" $x]} "the oscillator section has no row for f20M_c$code ($st):\n$x"
    }
    check {[regexp {(\d+) cases: (\d+) agree, 0 miss} $x -> n a] && $n == $a && $n >= 2} "the tally is not every case agreeing:\n$x"
    return [lindex [split [string trim $x] \n] 4]
}
