# Planted faults: each mutates a copy in its own run folder, and passes only when the named
# check fails on the mutant.

proc python {args} {
    return [exec [dineg::kit::tool python] {*}$args 2>@1]
}

test fault_m1_missized_lvs {
    set d [R fault-m1-missized]
    set msg [exec $::TCLSH [dineg::path faults m1_missized.tcl] [R cdl negres_core.cdl] $d 2>@1]
    set out [fails {netlists do not match} lvs -gds $d/layout/negres_core.gds -dir $d/lvs]
    # the mutant differs in the size only: it is clean against its own CDL
    ok lvs -gds $d/layout/negres_core.gds -cdl $d/mutant.cdl -dir $d/lvs-self
    return "$msg; LVS against the true CDL fails, against the mutant's passes"
}

test fault_v1v2_short_lvs {
    set d [R fault-v1v2-short]
    file mkdir $d
    set msg [python [dineg::path faults v1v2_short.py] [R layout negres_core.gds] $d/negres_core.gds]
    fails {netlists do not match} lvs -gds $d/negres_core.gds -dir $d/lvs
    return $msg
}

test fault_finger_moved_centroid {
    # the outermost finger of M1 (top of C1) trades places with M8's (bottom of C4), each with
    # its own wiring: LVS still matches, so only the common centroid can catch it
    set d [R fault-finger-moved]
    file mkdir $d
    if {![file exists [R centroid fingers.tsv]]} { ok centroid }
    set msg [python [dineg::path faults finger_moved.py] [R layout negres_core.gds] [R centroid fingers.tsv] $d/negres_core.gds]
    ok lvs -gds $d/negres_core.gds -dir $d/lvs
    set out [fails {(?n)group\(s\) not common-centroid: C1/C4$} centroid -gds $d/negres_core.gds -dir $d/centroid]
    check {[regexp -line {^C1/C4\s.*offset (\S+ um = \S+ pitch).*FAIL$} $out -> off]} "C1/C4 not reported as failing:\n$out"
    check {[regexp -line {^C2/C3\s.*PASS$} $out]} "the mutant should fail C1/C4 only:\n$out"
    return "$msg; LVS still matches; C1/C4 offset $off"
}

# A synthetic finger table: one pmos row at pitch 2 um, M9 M10 M9 M10 (ABAB) between two dummies.
# M9/M10 centroids are exactly one pitch apart with equal widths; the width of M10's first
# finger (wa) moves M10's centroid to 2/(1+wa) pitch from M9's.
proc centroid_case {file wa {right VDD}} {
    set fh [open $file w]
    puts $fh "# kind\tdevice\ttype\tx\ty\tw\tl\tgate\tsd_left\tsd_right"
    puts $fh "other\t-\tp\t0\t0\t1\t1\tVDD\tVDD\tVDD"
    foreach {dev x w} [list M9 2 1 M10 4 $wa M9 6 1 M10 8 1] {
        puts $fh "dev\t$dev\tp\t$x\t0\t$w\t1\t-\t-\t-"
    }
    puts $fh "other\t-\tp\t10\t0\t1\t1\t$right\tVDD\tVDD"
    close $fh
    return $file
}

test centroid_limit_both_ways {
    # just under one pitch passes, just over fails: the gate sits at exactly one pitch
    file mkdir [R centroid-cases]
    set out [ok centroid -fingers [centroid_case [R centroid-cases under.tsv] 1.02] -groups M9/M10]
    check {[regexp -line {^M9/M10\s.*= (0\.99) pitch.*PASS$} $out -> u]} "0.99 pitch should pass:\n$out"
    set out [fails {not common-centroid: M9/M10} centroid -fingers [centroid_case [R centroid-cases over.tsv] 0.98] -groups M9/M10]
    check {[regexp -line {^M9/M10\s.*= (1\.01) pitch.*FAIL$} $out -> o]} "1.01 pitch should fail:\n$out"
    # and a row end without a dummy (the last gate tied to a signal) fails on its own
    set out [fails {not common-centroid: M9/M10} centroid -fingers [centroid_case [R centroid-cases nodummy.tsv] 1.02 IBIAS] -groups M9/M10]
    check {[string match "*right neighbour*not a dummy*" $out]} "a missing dummy should be named:\n$out"
    return "offset $u pitch passes, $o pitch fails; a signal gate at a row end fails"
}

# The bias chain's faults (Release 2), each planted in a copy of the top netlist in its own run
# folder and simulated under its own run root: an opened DAC output must fail the tuning-ratio
# row, a code bit stuck at zero the code sweep of R12 against the Verilog-A view.
proc t3_record {file id} {
    set fh [open $file]; set x [read $fh]; close $fh
    if {![regexp -line "^$id\t(\\S+)\t" $x -> v]} { error "$file has no record $id" }
    return $v
}

test fault_dac_open_ratio {
    set d [R fault-dac-open]
    set msg [exec $::TCLSH [dineg::path faults dac_open.tcl] $d 2>@1]
    set renv [list DINEG_RUNS $d/runs]
    ok -env $renv iv -corner tt -temp 27 -codes {1 8 15} -top $d/mutant_top.spice
    set r [t3_record $d/runs/meas-mutant/iv-sch-tt-27.tsv tuning_ratio]
    check {![dineg::spec::hold tuning_ratio $r]} "the tuning-ratio row holds the opened DAC's ratio $r"
    check {![llength [glob -nocomplain $d/runs/meas/*]]} "the mutant filed a record where the spec check reads"
    # the same point on the intact top meets the row
    ok -env $renv iv -corner tt -temp 27 -codes {1 8 15}
    set g [t3_record $d/runs/meas/iv-sch-tt-27.tsv tuning_ratio]
    check {[dineg::spec::hold tuning_ratio $g]} "the intact top's ratio $g misses the row"
    return "$msg
tuning ratio [format %.3f $r] (row: min 3.5, missed); intact [format %.3f $g]"
}

test fault_bit3_stuck_agreement {
    set d [R fault-bit3-stuck]
    set msg [exec $::TCLSH [dineg::path faults bit3_stuck.tcl] $d 2>@1]
    set out [fails {view agreement: R12 mismatch} -env [list DINEG_RUNS $d/runs] agree -view va -corner tt -temp 27 -top $d/mutant_top.spice]
    # codes 0..7 never set B3 and agree; 8..15 lose eight units in the transistors only
    set rep {}
    foreach code {1 7 8 15} {
        check {[regexp "code +$code +R12 sch\\s+\\S+ k\\s+va: port1\\s+(\\S+) %" $out -> e]} "no code $code line:\n$out"
        if {$code < 8} {
            check {abs($e) < 5.0} "code $code (B3 clear) disagrees by $e %"
        } else {
            check {abs($e) > 5.0} "code $code (B3 set) agrees within $e %"
        }
        lappend rep "code $code [format %+.1f $e] %"
    }
    return "$msg
[join $rep {, }]"
}

test fault_coupling_dropped_pex {
    # the extracted view with every coupling capacitor between two signal nets dropped (what Magic's
    # extresist netlist does to the nets it cuts): the extraction's capacitance check must fail, on
    # the coupling total and on the nets that lose them
    need_pex
    set d [R fault-coupling-dropped]
    file mkdir $d
    set msg [exec $::TCLSH [dineg::path faults coupling_dropped.tcl] [R pex negres_core.pex.spice] $d/mutant.spice 2>@1]
    set out [fails {pexcheck: \d+ failure} pexcheck -view $d/mutant.spice]
    check {[regexp {coupling total [^;]*\.ext \((-\S+) %, limit 10 %\)} $out -> cd]} "the coupling total should fail:\n$out"
    check {[regexp {net V1 [^;]*\((\S+) %, limit 5 %\)} $out -> v1]} "net V1 should fail:\n$out"
    # the intact view passes the same check
    ok pexcheck
    return "$msg\ncoupling total $cd %, V1 $v1 %; the intact view passes"
}
