# LC oscillator bench (tcl/bench_osc.tcl): the waveform analysis on synthetic waveforms of known
# growth, frequency, amplitude and start-up time; the settling judgement, the verdict and the case
# table just past their limits on each side; garbled and missing input; one real start case and
# one real no-start case at tt 27 C held against the prediction; the tank's L and C and the cell's
# pull on the frequency by hand.

namespace eval osctest {
    variable pi [expr {acos(-1)}]
}

# A synthetic waveform: n periods of frequency f at npp points a period on a slightly non-uniform
# grid (as a transient's steps), v = sgn * A(t) sin(2 pi f t), A given as a command prefix called
# with t. Returns {ts vs}.
proc osctest::wave {f npp n amp {sgn 1}} {
    variable pi
    set ts {}; set vs {}
    set dt [expr {1.0 / ($f * $npp)}]
    for {set k 0} {$k <= $n * $npp} {incr k} {
        # the grid wobbles by 0.3 of a step, never backwards
        set t [expr {($k + 0.3 * sin(0.7 * $k)) * $dt}]
        lappend ts $t
        lappend vs [expr {$sgn * [{*}$amp $t] * sin(2 * $pi * $f * $t)}]
    }
    return [list $ts $vs]
}
proc osctest::expamp {a0 sigma t} { return [expr {$a0 * exp($sigma * $t)}] }
# the amplitude of a cubic limiter: dA/dt = sigma A (1 - A^2/af^2), from a0 at t = 0
proc osctest::logamp {a0 af sigma t} { return [expr {$af / sqrt(1 + ($af * $af / ($a0 * $a0) - 1) * exp(-2 * $sigma * $t))}] }

# A list of periods with the given envelopes (one a period at frequency f), as osc_periods returns.
proc osctest::periods {envs {f 20e6}} {
    set out {}; set k 0
    foreach e $envs {
        lappend out [list [expr {($k + 0.5) / $f}] $e [expr {$k / $f}] [expr {($k + 1) / $f}]]
        incr k
    }
    return $out
}
# Three windows of 10 periods with means e1 e2 e3.
proc osctest::windows {e1 e2 e3} { return [periods [concat [lrepeat 10 $e1] [lrepeat 10 $e2] [lrepeat 10 $e3]]] }

proc osctest::within {x ref tol} { return [expr {abs($x / double($ref) - 1.0) <= $tol}] }

proc osctest::file_with {name text} {
    set f [R osctest $name]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

test osc_analysis_synthetic {
    set f 20e6
    # growing and decaying sines of known rate, both signs (a min/max swap shows as a negative or
    # wrong envelope)
    foreach sigma {2e5 -3e5} {
        foreach sgn {1 -1} {
            lassign [osctest::wave $f 50 80 [list osctest::expamp 0.01 $sigma] $sgn] ts vs
            set a [dineg::bench::osc_analyse $ts $vs 0 0]
            check {[dict get $a start] == ($sigma > 0)} "sigma $sigma sign $sgn: start [dict get $a start]"
            check {[osctest::within [dict get $a growth] $sigma 1e-3]} "sigma $sigma sign $sgn: growth [dict get $a growth], expected $sigma"
            check {[osctest::within [dict get $a freq] $f 1e-5]} "sigma $sigma sign $sgn: frequency [dict get $a freq], expected $f"
            # every envelope is the amplitude at the period's middle within the change over a
            # quarter period (cosh(sigma T/4)), never negative
            foreach p [dict get $a envelope] {
                set want [osctest::expamp 0.01 $sigma [lindex $p 0]]
                check {[osctest::within [lindex $p 1] $want 1e-4]} "sigma $sigma sign $sgn: envelope [lindex $p 1] at [lindex $p 0] s, expected $want"
            }
        }
    }
    # a start that settles: growth at small amplitude, the amplitude, the start-up time and the
    # frequency, each against its closed form
    set sigma 2e6; set a0 0.01; set af 0.5
    set t90 [expr {log(($af * $af / ($a0 * $a0) - 1) / (1 / 0.81 - 1)) / (2 * $sigma)}]
    foreach sgn {1 -1} {
        lassign [osctest::wave $f 50 200 [list osctest::logamp $a0 $af $sigma] $sgn] ts vs
        set a [dineg::bench::osc_analyse $ts $vs 0 0]
        check {[dict get $a start] && [dict get $a settled]} "logistic sign $sgn: start [dict get $a start], settled [dict get $a settled] ([dict get $a why])"
        check {[osctest::within [dict get $a amp] $af 1e-4]} "logistic sign $sgn: amplitude [dict get $a amp], expected $af"
        check {abs([dict get $a tstart] - $t90) <= 0.05 / $f} "logistic sign $sgn: start-up [dict get $a tstart] s, expected $t90 s"
        check {[osctest::within [dict get $a growth] $sigma 0.01]} "logistic sign $sgn: growth [dict get $a growth], expected $sigma"
        check {[osctest::within [dict get $a freq] $f 1e-5]} "logistic sign $sgn: frequency [dict get $a freq]"
        # the amplitude mode judges the same run's settling without a growth fit
        set m [dineg::bench::osc_analyse $ts $vs 0 0 amplitude]
        check {[dict get $m start] eq "" && [dict get $m settled] && [dict get $m amp] == [dict get $a amp] && [dict get $m tstart] eq ""} "amplitude mode: $m"
    }
    # the same start cut short while it still grows: unsettled, no amplitude, no start-up time
    lassign [osctest::wave $f 50 60 [list osctest::logamp $a0 $af $sigma]] ts vs
    set a [dineg::bench::osc_analyse $ts $vs 0 0]
    check {[dict get $a start] && ![dict get $a settled] && [dict get $a amp] eq "" && [dict get $a tstart] eq ""} "cut short: [dict remove $a envelope]"
    check {[string match "*not slowing*" [dict get $a why]] || [string match "*more to come*" [dict get $a why]]} "cut short: why '[dict get $a why]'"
    # the analysis starts after the kick: a crossing before t0 opens no period
    set ps [dineg::bench::osc_periods $ts $vs [expr {10.25 / $f}]]
    check {abs([lindex $ps 0 2] - 11 / $f) < 1e-3 / $f} "first period after t0 starts at [lindex $ps 0 2] s, expected [expr {11 / $f}] s"
    return "growth, frequency, envelope, amplitude, start-up time and settling held to their closed forms"
}

test osc_settle_limits {
    set tol $dineg::bench::osc_tol
    # the last change just inside and just past the tolerance, with an approach fast enough to leave
    # little (ratio 0.1 per window), from below and from above
    foreach dir {1 -1} {
        foreach {k want} {0.99 1 1.01 0} {
            set d [expr {$dir * $k * $tol * 0.5}]
            set s [dineg::bench::osc_settle [osctest::windows [expr {0.5 - $d - $d / 0.1}] [expr {0.5 - $d}] 0.5]]
            check {[dict get $s settled] == $want} "last change $k x tol, direction $dir: settled [dict get $s settled] ([dict get $s why])"
        }
        # a small last change, the rest of a slow approach d r/(1 - r) just inside and just past
        foreach {r want} {0.8319 1 0.8347 0} {
            set d [expr {$dir * 0.2 * $tol * 0.5}]
            set s [dineg::bench::osc_settle [osctest::windows [expr {0.5 - $d - $d / $r}] [expr {0.5 - $d}] 0.5]]
            check {[dict get $s settled] == $want} "slow approach r $r, direction $dir: settled [dict get $s settled], rest [dict get $s rest]"
        }
        # a change that does not slow: unsettled however small, above the noise floor
        set d [expr {$dir * 0.5 * $tol * 0.5}]
        set s [dineg::bench::osc_settle [osctest::windows [expr {0.5 - 2 * $d}] [expr {0.5 - $d}] 0.5]]
        check {![dict get $s settled] && ([dict get $s rest] eq "inf" || abs([dict get $s rest]) > 100 * $tol)} "steady drift, direction $dir: [dict remove $s amp]"
        # ringing about the end (the change changes sign): settled when the last change is within
        set s [dineg::bench::osc_settle [osctest::windows [expr {0.5 - $d}] [expr {0.5 + $d}] 0.5]]
        check {[dict get $s settled]} "ringing, direction $dir: [dict remove $s amp]"
        # noise below a hundredth of the tolerance that happens to grow: settled
        set d [expr {$dir * 0.004 * $tol * 0.5}]
        set s [dineg::bench::osc_settle [osctest::windows [expr {0.5 - 1.5 * $d}] [expr {0.5 - $d}] 0.5]]
        check {[dict get $s settled]} "noise, direction $dir: [dict remove $s amp]"
    }
    # too few periods to judge: unsettled, saying so
    set s [dineg::bench::osc_settle [osctest::periods [lrepeat 29 0.5]]]
    check {![dict get $s settled] && [string match "*three windows*" [dict get $s why]]} "29 periods: $s"
    # the start-up time: the first crossing of 90 %, interpolated, on a rising envelope
    set ps [osctest::periods {0.1 0.2 0.4 0.8 0.95 1.0 0.9 1.0}]
    set t [dineg::bench::osc_tstart $ps 1.0 0]
    set want [expr {(3.5 + 0.1 / 0.15) / 20e6}]
    check {abs($t - $want) < 1e-15} "start-up $t s, expected $want s"
    return "last change, extrapolated rest, drift, ringing and noise each on both sides of their limit"
}

test osc_verdict_and_table {
    # the issue's acceptance: the amplitude within 10 % of the prediction
    set tol 0.10
    # the amplitude just inside and just past the tolerance, high and low
    foreach {r want} [list [expr {1 + 0.999 * $tol}] 1 [expr {1 + 1.001 * $tol}] 0 [expr {1 - 0.999 * $tol}] 1 [expr {1 - 1.001 * $tol}] 0] {
        lassign [dineg::bench::osc_verdict [dict create start 1 settled 1 amp [expr {0.4 * $r}]] {start 1 amp 0.4}] ok e
        check {$ok == $want} "amplitude ratio $r: agree $ok, expected $want"
    }
    foreach {a p want what} {
        {start 1 settled 1 amp 0.4} {start 0 amp ""} 0 "start against a no-start prediction"
        {start 0 settled 0 amp ""} {start 1 amp 0.4} 0 "no start against a start prediction"
        {start 0 settled 0 amp ""} {start 0 amp ""} 1 "no start as predicted"
        {start 1 settled 0 amp ""} {start 1 amp 0.4} 1 "unsettled start as predicted"
        {start 1 settled 1 amp 0.4} {start 1 amp "" why "beyond the sweep"} 0 "no predicted amplitude"
    } {
        lassign [dineg::bench::osc_verdict $a $p] ok e text
        check {$ok == $want} "$what: agree $ok ($text)"
    }
    refuses {dineg::bench::osc_verdict {start 1} {start 1 amp 0.4}} "*have no settled*" "a verdict without the settling"
    # the table over cases from record files: one case misses, the others agree, one left no record;
    # the miss at either end of the list
    set dir [R osctest meas]
    foreach missing {a c} {
        file delete -force $dir; file mkdir $dir
        foreach k {a b c} {
            if {$k eq "b"} continue
            set recs {}
            foreach {id v} [list start 1 start_pred 1 margin 0.1 growth 0.5 growth_pred 0.5 freq 19.5 fpred 19.6 settled 1 \
                amp 0.46 amp_pred 0.45 tstart 6.6 agree [expr {$k eq $missing ? 0 : 1}]] {
                lappend recs [list osc_${id}_f20M_c$k $v sch tt 27]
            }
            dineg::spec::record [file join $dir osc-sch-tt-27-f20M_c$k.tsv] $recs
        }
        set tab [dineg::bench::osc_table sch {{tt 27 f20M_ca} {tt 27 f20M_cb} {tt 27 f20M_cc}} {} $dir]
        check {[dict get $tab miss] eq "{tt/27 f20M_c$missing}"} "miss at $missing: the table's misses are '[dict get $tab miss]'"
        check {[dict get $tab failed] eq "{tt/27 f20M_cb}"} "the case without records: '[dict get $tab failed]'"
        check {[llength [dict get $tab rows]] == 2} "rows: [llength [dict get $tab rows]]"
        check {[string match "*3 case(s): 1 agree, 1 miss*1 without a record*" [lindex [dict get $tab text] end]]} "last line: [lindex [dict get $tab text] end]"
    }
    # a garbled record file, and one that lacks a figure
    set f [file join $dir osc-sch-tt-27-f20M_ca.tsv]
    set fh [open $f a]; puts $fh "osc_start_f20M_ca\tyes\tsch\ttt\t27"; close $fh
    refuses {dineg::bench::osc_table sch {{tt 27 f20M_ca}} {} $dir} "*malformed record line*" "a garbled record"
    dineg::spec::record $f [list [list osc_start_f20M_ca 1 sch tt 27]]
    refuses {dineg::bench::osc_table sch {{tt 27 f20M_ca}} {} $dir} "*no record osc_start_pred_f20M_ca*" "a record file without the prediction"
    return "amplitude 10 % on both sides, start mismatches both ways, one miss among agreeing cases at either end"
}

test osc_prediction_pieces {
    # the amplitude from a describing-function table: where -1/R_eff falls to 1/Rp, the approach
    # rate from the segment there, and the periodicity of the larger of the two steps around it
    set amps {0.1 0.2 0.3 0.4}
    set reffs {-10000 -10000 -11000 -20000}
    set nps1 {0.1 0.2 0.5 3.0}
    set nps2 {0.1 0.2 3.0 0.5}
    # -1/R_eff: 100, 100, 90.9, 50 uS; 1/Rp 80 uS between the last two steps
    set g2 [expr {1.0 / 11000}]; set g3 [expr {1.0 / 20000}]
    # the amplitude is the df bench's own (df_amplitude, its interpolation), between those steps
    set want [dineg::bench::df_amplitude $amps $reffs 12500]
    check {$want > 0.3 && $want < 0.4} "df_amplitude $want V is not between the steps 0.3 and 0.4 V"
    foreach nps [list $nps1 $nps2] {
        set d [dineg::bench::osc_df_amp $amps $reffs $nps 12500 1e-12]
        check {abs([dict get $d amp] - $want) < 1e-12} "amplitude [dict get $d amp], expected $want"
        check {[dict get $d nonper] == 3.0} "nonper [dict get $d nonper] with steps $nps, expected the larger of the two around it, 3.0"
        # the segment's slope at the amplitude over 2 x 1 pF
        check {[osctest::within [dict get $d approach] [expr {$want * ($g2 - $g3) / 0.1 / 2e-12}] 1e-9]} "approach [dict get $d approach]"
    }
    set d [dineg::bench::osc_df_amp $amps $reffs $nps1 30000 1e-12]
    check {[dict get $d amp] eq "" && [string match "*beyond the sweep*" [dict get $d why]]} "beyond the sweep: $d"
    set d [dineg::bench::osc_df_amp $amps $reffs $nps1 9000 1e-12]
    check {[dict get $d amp] eq "" && [string match "*smallest amplitude*" [dict get $d why]]} "no start: $d"
    # f_pred on a Y12 file of a constant cell capacitance: f0 / sqrt(1 + ccell/C)
    set cc 0.5e-12
    set rows "frequency re_y12 im_y12\n"
    foreach f {1e6 1e7 1e8 1e9} { append rows "$f -1e-4 [expr {2 * $osctest::pi * $f * $cc}]\n" }
    set yf [osctest::file_with y12.dat $rows]
    set tank [dineg::bench::osc_tank 20e6 10 14e3]
    set p [dineg::bench::osc_fpred $yf [dict get $tank L] [dict get $tank C] 20e6]
    set want [expr {20e6 / sqrt(1 + $cc / [dict get $tank C])}]
    check {[osctest::within [dict get $p f] $want 1e-8]} "f_pred [dict get $p f], expected $want"
    # the prediction refuses a garbled or missing Y12 file
    set bad [osctest::file_with y12bad.dat "frequency re_y12 im_y12\n1e6 -1e-4 x\n1e9 -1e-4 1e-3\n"]
    refuses {dineg::bench::osc_fpred $bad 1e-6 1e-12 20e6} "*'x' is not a*number*" "a garbled Y12 file"
    refuses {dineg::bench::osc_fpred [R osctest none.dat] 1e-6 1e-12 20e6} "*missing*" "a missing Y12 file"
    return "amplitude, approach and periodicity from a df table; f_pred on a known capacitance; bad Y12 files"
}

test osc_bad_input {
    # garbled waveforms: each fails naming the file and what is wrong
    foreach {name text pat} {
        word.dat   "0 0.1\n1e-9 x\n2e-9 0.2\n"      "*line 2: 'x' is not a number*"
        cols.dat   "0 0.1\n1e-9\n2e-9 0.2\n"         "*line 2: expected time and V1 - V2*"
        back.dat   "0 0.1\n2e-9 0.2\n1e-9 0.3\n"     "*line 3: time 1e-9 does not increase*"
        short.dat  "0 0.1\n1e-9 0.2\n"               "*holds 2 samples*"
    } {
        refuses [list dineg::bench::osc_read [osctest::file_with $name $text]] $pat "waveform $name"
    }
    refuses {dineg::bench::osc_read [R osctest nofile.dat]} "*waveform*is missing*" "a missing waveform"
    # no oscillation at all, and one too fast for the growth fit
    refuses {dineg::bench::osc_periods {0 1 2 3} {0.1 0.1 0.1 0.1} 0} "*no whole period*" "a flat waveform"
    lassign [osctest::wave 20e6 50 40 [list osctest::expamp 1e-3 2e7]] ts vs
    refuses {dineg::bench::osc_analyse $ts $vs 0 0} "*the growth fit has * period(s)*smaller -akick*" "a growth too fast to fit"
    refuses {dineg::bench::osc_analyse $ts $vs 0 0 both} "*neither startup nor amplitude*" "an unknown analysis mode"
    # bad options: refused before anything is written
    set before [run_files osc]
    fails {tank frequency -f0 'x' is not a positive number} osc -f0 x
    fails {tank quality -q '0' is not a positive number} osc -q 0
    fails {tank loss resistance -rp '-5' is not a positive number} osc -rp -5
    fails {is not small-signal} osc -akick 0.2
    fails {-npp '10' is not an integer of at least 20} osc -npp 10
    fails {-nper '5' is not a count of at least 40 periods} osc -nper 5
    fails {code '16' is out of range} osc -code 16
    fails {variant 'a-b' is not a name} osc -variant a-b
    fails {point 'tt27' is not <corner>/<temperature>} oscsweep -points tt27
    fails {unknown corner 'zz'} oscsweep -points zz/27
    fails {a case is named twice} oscsweep -points "tt/27 tt/27" -codes 1
    fails {point 'tt/27:1-16': code '16' is out of range} oscsweep -points tt/27:1-16
    fails {point 'tt/27:1,x': code 'x' is out of range} oscsweep -points tt/27:1,x
    check {[run_files osc] eq $before} "a refused osc run left files behind"
    # a case that fails in its prediction leaves no record, not even an earlier run's
    set cell [osctest::file_with nocore.spice "* a netlist without the core\n.subckt other a b\n.ends other\n"]
    set m [R meas-mutant osc-sch-tt-27-f20M_c8.tsv]
    dineg::spec::record $m [list [list osc_start_f20M_c8 1 sch tt 27]]
    fails {no subckt 'negres_core'} osc -cell $cell
    check {![file exists $m]} "a failed case left the earlier record $m"
    return "garbled, short, flat and too-fast waveforms and bad options refused with their reasons"
}

# One real start case and one real no-start case at tt 27 C, 20 MHz (Q 10, Rp 14 kohm), each held
# against its prediction; then the tank and the frequency pull by hand from the no-start case.
test osc_real_start_and_no_start {
    # the standard points the sub-points must leave alone (another test may have made them)
    set std [list [R yac-sch-tt-27] [R df-sch-tt-27] [R meas yac-sch-tt-27.tsv] [R meas df-sch-tt-27.tsv]]
    set std_before [lmap f $std {expr {[file exists $f] ? [file mtime $f] : ""}}]
    set out {}
    foreach {code want} {15 1 1 0} {
        set log [ok osc -corner tt -temp 27 -code $code -f0 20e6]
        set case f20M_c$code
        set m [R meas osc-sch-tt-27-$case.tsv]
        set st [meas_value $m osc_start_$case]; set sp [meas_value $m osc_start_pred_$case]
        check {$st == $want && $sp == $want} "code $code: start $st, predicted $sp, expected $want"
        check {[meas_value $m osc_agree_$case] == 1} "code $code: the case misses its prediction:\n$log"
        set g [meas_value $m osc_growth_$case]; set gp [meas_value $m osc_growth_pred_$case]
        # the small-signal growth against (gneg - 1/Rp)/(2 (C + ccell)): within 2 % of the rate
        check {[osctest::within $g $gp 0.02]} "code $code: growth $g /us, predicted $gp /us"
        check {($g > 0) == $want} "code $code: growth $g against start $want"
        if {$want} {
            check {[meas_value $m osc_settled_$case] == 1} "code $code: not settled:\n$log"
            set a [meas_value $m osc_amp_$case]; set ap [meas_value $m osc_amp_pred_$case]
            check {[osctest::within $a $ap 0.10]} "code $code: amplitude $a V, predicted $ap V (the issue: within 10 %)"
            set ts [meas_value $m osc_tstart_$case]
            # from 10 mV to 90 % of the amplitude at the measured rate, within the first periods' transient
            set tg [expr {log(0.9 * $a / 0.01) / $g}]
            check {$ts > 0.5 * $tg && $ts < 2 * $tg} "code $code: start-up $ts us, the growth alone gives $tg us"
            lappend out [format "code %d: start, amplitude %.4f V (predicted %.4f), growth %.4f/%.4f /us, start-up %.3f us" $code $a $ap $g $gp $ts]
        } else {
            check {[catch {meas_value $m osc_amp_$case}]} "code $code: an amplitude recorded for a case that does not start"
            lappend out [format "code %d: no start, growth %.4f/%.4f /us" $code $g $gp]
        }
        # the sub-points ran under the case's variant, their records filed apart (runs/meas-variant)
        check {[file exists [R yac-sch-tt-27-osc_$case y12-c$code.dat]]} "code $code: no Y12 sub-point under its variant"
        check {[file exists [R meas-variant yac-sch-tt-27-osc_$case.tsv]]} "code $code: the Y12 sub-point's records are not under runs/meas-variant"
        check {![llength [glob -nocomplain [R meas *-osc_$case.tsv]]]} "code $code: a sub-point's records stand among the measurements: [glob -nocomplain [R meas *-osc_$case.tsv]]"
    }
    # the standard Y12 and describing-function points were neither made nor touched
    foreach f $std b $std_before {
        check {[expr {[file exists $f] ? [file mtime $f] : ""}] eq $b} "the oscillator bench wrote the standard point's $f"
    }
    return [join $out "; "]
}

# The sweep step over two cheap cases (no start at 150 MHz): both run, the table holds both.
test osc_sweep_step {
    set out [ok oscsweep -points tt/27:1,2 -f0s 150e6]
    foreach k {1 2} {
        check {[regexp -line "^  tt/27\\s+f150M_c$k\\s+.*no/no.*agrees\$" $out]} "the table has no agreeing row for f150M_c$k:\n$out"
    }
    check {[string match "*2 case(s): 2 agree, 0 miss, 0 without a record*" $out]} "the table's last line:\n$out"
    set fh [open [R osc-summary-sch.tsv]]; set rows [split [string trim [read $fh]] \n]; close $fh
    check {[llength $rows] == 3 && [lindex [split [lindex $rows 0] \t] 2] eq "case"} "osc-summary-sch.tsv: [join $rows { | }]"
    return [lindex [split [string trim $out] \n] end]
}

test osc_tank_and_pull_by_hand {
    set case f20M_c1
    set dir [R osc-sch-tt-27-$case]
    if {![file exists [file join $dir osc.sp]]} { ok osc -corner tt -temp 27 -code 1 -f0 20e6 }
    set f0 20e6; set q 10; set rp 14e3
    set w0 [expr {2 * $osctest::pi * $f0}]
    # a parallel RLC: Q = w0 Rp C = Rp / (w0 L)
    set lh [expr {$rp / ($q * $w0)}]
    set ch [expr {$q / ($w0 * $rp)}]
    check {abs($lh - 11.1408e-6) < 1e-10 && abs($ch - 5.6841e-12) < 1e-16} "hand L $lh H, C $ch F"
    set fh [open [file join $dir osc.sp]]; set deck [read $fh]; close $fh
    foreach {dev want} [list LT1 [expr {$lh / 2}] LT2 [expr {$lh / 2}] CT $ch RP $rp] {
        check {[regexp -line "^$dev\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*\$" $deck -> v]} "deck: no line $dev"
        check {[osctest::within $v $want 1e-8]} "deck: $dev $v, by hand $want"
    }
    # the pull: the cell's capacitance at f0 from the Y12 sub-point, w^2 L (C + ccell) = 1 in one
    # step, against the bench's iterated f_pred and the transistors' ring-down
    set y [dineg::bench::yac_at [R yac-sch-tt-27-osc_$case y12-c1.dat] $f0]
    set cc [dict get $y ccell]
    check {$cc > 10e-15 && $cc < 1e-12} "cell capacitance $cc F"
    set fhand [expr {$f0 / sqrt(1 + $cc / $ch)}]
    set m [R meas osc-sch-tt-27-$case.tsv]
    set fp [expr {[meas_value $m osc_fpred_$case] * 1e6}]
    set ft [expr {[meas_value $m osc_freq_$case] * 1e6}]
    check {[osctest::within $fp $fhand 1e-3]} "f_pred $fp Hz, by hand $fhand Hz"
    # the ring-down lies below by the trapezoidal rule's phase error at 50 points a period
    # ((w h)^2/12 = 0.13 %) and its damping: within 0.5 %
    check {[osctest::within $ft $fhand 0.005]} "ring-down $ft Hz, by hand $fhand Hz"
    set pull [expr {1 - $fhand / $f0}]
    check {[osctest::within $pull [expr {$cc / (2 * $ch)}] 0.02]} "pull $pull against ccell/(2 C)"
    return [format "L %.4f uH, C %.4f pF; ccell %.1f fF pulls f0 by %.2f %% to %.4f MHz; f_pred %.4f MHz, ring-down %.4f MHz" \
        [expr {$lh * 1e6}] [expr {$ch * 1e12}] [expr {$cc * 1e15}] [expr {100 * $pull}] [expr {$fhand / 1e6}] [expr {$fp / 1e6}] [expr {$ft / 1e6}]]
}
