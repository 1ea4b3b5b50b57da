# LC oscillator bench: the top cell across a parallel tank, the oscillator a designer builds with it,
# held against the prediction the datasheet makes of it from Y12 and the describing function.
#   tclsh tcl/flow.tcl osc -view sch -corner tt -temp 27 [-code 8] [-f0 20e6] [-q 10] [-rp 14e3]
#   tclsh tcl/flow.tcl oscsweep [-view sch] [-points "tt/27:1-15 ss/125 ff/-40 sf/27 fs/27"]
#       [-f0s "20e6 60e6 150e6"] [-codes "1 4 8 12 15"] [-q 10] [-rp 14e3]   (every case, in parallel)
# The tank (benches/osc.spice): Rp and C across V1-V2, L in two halves through the centre tap CM,
# held at Vcm; L = Rp/(Q w0), C = 1/(w0^2 L), w0 = 2 pi f0. The transient starts from the operating
# point (no uic: the reference and the DAC must be at theirs); one current pulse, a tenth of a
# period long, then kicks the tank to about -akick (V, default 10 mV), and the run lasts a count of
# periods of f_pred, at -npp points a period (50: the trapezoidal rule keeps a lossless LC's
# amplitude and errs in phase only, the frequency 0.13 % low).
#
# From the transient (osc_analyse; every figure from the envelope, the half peak-to-peak of V1 - V2
# in each period between upward zero crossings, its peaks refined by a parabola through the three
# samples around each):
#   start    1 when the envelope grows at small amplitude: the slope of ln(envelope) against time
#            (least squares, growth, 1/us), fitted over whole periods from osc_skip periods after
#            the kick while the envelope stays below osc_linear times its first fitted value (the
#            growth rate rose by 0.3 % from 10 to 40 mV in the run this was drawn from: tt 27 C,
#            20 MHz, code 8) and for at most osc_fitmax periods
#   settled  1 when the envelope has stopped moving: the mean envelope over the last osc_window
#            periods differs from the mean over the window before by at most osc_tol (0.5 %), and
#            so does the rest of its approach, extrapolated geometrically from the last three
#            windows (an approach that slows by a ratio r per window still has d r/(1 - r) to go
#            after a change d: with r = 0.92, 11.5 times the last change)
#   amp      (V) the mean envelope over the last window: the peak of V1 - V2, settled runs only
#   tstart   (us) from the kick to the first time the envelope reaches 90 % of amp
#   freq     (MHz) from the upward zero crossings of the last window (start), or of the fitted
#            periods (no start: the ring-down's frequency)
# The prediction (osc_predict), from sub-points run with the variant osc_<case> so they never
# overwrite the standard points' files (their records go to runs/meas-variant, tcl/bench.tcl
# measfile, never beside the standard points'): the Y12 bench (tcl/bench_yac.tcl) at the code gives
# gneg = -Re Y12 and ccell = Im Y12/(2 pi f); f_pred solves w^2 L (C + ccell(f)) = 1 (iterated);
# start_pred = gneg(f_pred) > 1/Rp; the small-signal growth (gneg - 1/Rp)/(2 (C + ccell)); the
# margin (gneg - 1/Rp) Rp; and where it starts, the describing-function bench (tcl/bench_df.tcl) at
# f_pred over osc_amps gives amp_pred, where -R_eff(A) = Rp (osc_df_amp says why over its whole
# table), and the rate the envelope approaches it.
# The count of periods comes from the prediction (osc_count): the growth from the kick to amp_pred
# at growth_pred, the approach to within osc_tol, three windows to judge it; a case predicted not
# to start runs -nnostart periods (60). A start that has not settled at the end of its run runs
# again over twice the periods, up to -nmax (1000); one still moving there is reported as
# unsettled, with no amplitude. Where the predicted count exceeds -nmax (a case close to threshold:
# tt 27 C, 20 MHz, code 7, margin +0.44 %, 2900 periods), the start-up run stops after -nnostart
# periods, which decide the start, and a second run kicked to 80 % of amp_pred (folder
# <point>-<case>_amp) measures the amplitude and frequency: it reaches the limit cycle the start-up
# grows towards; the start-up time is then not measured, and the line printed gives only the
# estimate from the measured growth. -nper fixes the count (no re-run, no split).
# Records (runs/meas/osc-<view>-<corner>-<temp>-<case>.tsv, case e.g. f20M_c8; osc_case):
#   osc_start_<case>, osc_start_pred_<case> (1/0), osc_margin_<case> ((gneg - 1/Rp) Rp at f_pred),
#   osc_growth_<case>, osc_growth_pred_<case> (1/us), osc_freq_<case>, osc_fpred_<case> (MHz),
#   osc_settled_<case> (1/0), osc_amp_<case> (V, settled starts only), osc_tstart_<case> (us,
#   where measured), osc_amp_pred_<case> (V, where the prediction has one), osc_agree_<case>
#   (osc_verdict: 1 when start equals start_pred and, where both start and the run settles, amp
#   is within osc_amp_tol of amp_pred).
# Files in the run folder: osc.sp, osc.dat (time, V1 - V2), envelope.dat (per period: middle time,
# envelope, period), case.tsv (every figure of the case, the periods run and the seconds spent).

namespace eval dineg::bench {
    # analysis: periods skipped after the kick before the growth fit (the cell's own loops settle
    # from the kick), the fit's span (at most osc_fitmax periods, the envelope below osc_linear
    # times its first value), the settle windows (periods) and tolerance, the solver's floor (V:
    # ngspice's vntol, 1 uV; below it a ring-down is numerical noise)
    variable osc_skip 3
    variable osc_fitmax 60
    variable osc_fitmin 4
    variable osc_linear 4.0
    variable osc_window 10
    variable osc_tol 0.005
    variable osc_floor 1e-6
    # the amplitude acceptance of the issue: transistor within 10 % of the prediction
    variable osc_amp_tol 0.10
    # the amplitudes the describing function is taken at for the prediction (V peak of V1 - V2):
    # 50 mV apart over the range the oscillators of the issue settle in (0.11..0.68 V in the runs
    # of oscsweep), up to 1.1 V, where each pin swings to within 50 mV of a rail
    variable osc_amps {0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1}
    # the tanks, codes and corner/temperature points of the issue's oscillator cases (oscsweep)
    variable osc_f0s {20e6 60e6 150e6}
    variable osc_codes {1 4 8 12 15}
    variable osc_points {tt/27:1-15 ss/125 ff/-40 sf/27 fs/27}
}

proc dineg::bench::osc_defaults {} {
    return {code 8 f0 20e6 q 10 rp 14e3 akick 0.01 npp 50 nmax 1000 nnostart 60 nper "" variant ""}
}

# A positive number, or an error naming it.
proc dineg::bench::osc_pos {v what} {
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v] || $v <= 0} { error "$what '$v' is not a positive number" }
    return $v
}

# The tank of f0 (Hz), Q and Rp (ohm): dict L (H, the whole inductance), C (F).
proc dineg::bench::osc_tank {f0 q rp} {
    osc_pos $f0 "tank frequency -f0"; osc_pos $q "tank quality -q"; osc_pos $rp "tank loss resistance -rp"
    set w0 [expr {2 * acos(-1) * $f0}]
    set l [expr {$rp / ($q * $w0)}]
    return [dict create L $l C [expr {1.0 / ($w0 * $w0 * $l)}]]
}

# A number as a name part: %g with the point and sign spelled (19.5 -> 19p5).
proc dineg::bench::osc_num {x} { return [string map {. p - m + {}} [format %g $x]] }

# The case's name: f<f0 MHz>M[_q<Q>][_rp<Rp kohm>k]_c<code> (Q and Rp only where they are not the
# issue's 10 and 14 kohm). It names the record ids, the run folder and the sub-points' variants.
proc dineg::bench::osc_case {f0 q rp code} {
    set n f[osc_num [expr {$f0 / 1e6}]]M
    if {$q != 10} { append n _q[osc_num $q] }
    if {$rp != 14e3} { append n _rp[osc_num [expr {$rp / 1e3}]]k }
    return ${n}_c$code
}

# --- the analysis of a waveform (synthetic ones in tests/test_23_osc.tcl) ---

# Read a waveform file (wrdata: time value per line, no header). Every value must be a finite
# number and the time must increase. Returns {ts vs}.
proc dineg::bench::osc_read {file} {
    if {![file readable $file]} { error "oscillator waveform '$file' is missing" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set ts {}; set vs {}
    set n 0
    foreach l $lines {
        incr n
        set t [regexp -all -inline {\S+} $l]
        if {[llength $t] != 2} { error "oscillator waveform '$file' line $n: expected time and V1 - V2, got '$l'" }
        foreach x $t {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "oscillator waveform '$file' line $n: '$x' is not a number" }
        }
        lassign $t tt v
        if {[llength $ts] && $tt <= [lindex $ts end]} { error "oscillator waveform '$file' line $n: time $tt does not increase" }
        lappend ts $tt; lappend vs $v
    }
    if {[llength $ts] < 3} { error "oscillator waveform '$file' holds [llength $ts] samples" }
    return [list $ts $vs]
}

# The extreme of the parabola through samples i-1, i, i+1 (non-uniform times): the peak between
# samples; the sample itself at the ends or where the three do not bend.
proc dineg::bench::osc_vertex {ts vs i} {
    set v1 [lindex $vs $i]
    if {$i < 1 || $i >= [llength $vs] - 1} { return $v1 }
    set h0 [expr {[lindex $ts $i-1] - [lindex $ts $i]}]
    set h2 [expr {[lindex $ts $i+1] - [lindex $ts $i]}]
    set d0 [expr {[lindex $vs $i-1] - $v1}]
    set d2 [expr {[lindex $vs $i+1] - $v1}]
    set det [expr {$h0 * $h2 * ($h0 - $h2)}]
    set a [expr {($d0 * $h2 - $d2 * $h0) / $det}]
    set b [expr {($h0 * $h0 * $d2 - $h2 * $h2 * $d0) / $det}]
    if {$a == 0} { return $v1 }
    set tv [expr {-$b / (2 * $a)}]
    if {$tv < $h0 || $tv > $h2} { return $v1 }
    return [expr {$v1 - $b * $b / (4 * $a)}]
}

# The periods of a waveform after time t0: one per pair of consecutive upward zero crossings
# (interpolated linearly), each {tmid env tc0 tc1}: the middle time, the envelope (half of the
# refined maximum minus the refined minimum in the period) and its crossings. Stops at the first
# period whose envelope is below floor (V). what names the waveform in errors.
proc dineg::bench::osc_periods {ts vs t0 {floor ""} {what "waveform"}} {
    variable osc_floor
    if {$floor eq ""} { set floor $osc_floor }
    set n [llength $ts]
    if {$n != [llength $vs] || $n < 3} { error "$what: time and value lists differ in length or hold fewer than 3 samples" }
    set out {}
    set tc ""; set imax -1; set imin -1
    for {set i 1} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t < $t0} continue
        set va [lindex $vs $i-1]; set vb [lindex $vs $i]
        if {$va < 0 && $vb >= 0 && [lindex $ts $i-1] >= $t0} {
            set ta [lindex $ts $i-1]
            set tx [expr {$ta + (0.0 - $va) * ($t - $ta) / ($vb - $va)}]
            if {$tc ne "" && $imax >= 0 && $imin >= 0} {
                set env [expr {([osc_vertex $ts $vs $imax] - [osc_vertex $ts $vs $imin]) / 2.0}]
                if {$env < $floor} break
                lappend out [list [expr {($tc + $tx) / 2.0}] $env $tc $tx]
            }
            set tc $tx; set imax $i; set imin $i
        }
        if {$tc ne ""} {
            if {$vb > [lindex $vs $imax]} { set imax $i }
            if {$vb < [lindex $vs $imin]} { set imin $i }
        }
    }
    if {![llength $out]} { error "$what: no whole period of oscillation after [format %.4g $t0] s (no two upward zero crossings above the [format %g $floor] V floor)" }
    return $out
}

# The growth rate of the envelope at small amplitude: the least-squares slope of ln(env) against
# the periods' middle times, over the periods from skip on while the envelope stays below linear
# times its first value there, fitmax periods at most. Returns a dict rate (1/s), stderr (1/s),
# n (periods), t0 t1 (s, the span), a0 (V, the first fitted envelope).
proc dineg::bench::osc_growth {periods {what "waveform"}} {
    variable osc_skip; variable osc_fitmax; variable osc_fitmin; variable osc_linear
    set sel [lrange $periods $osc_skip end]
    if {![llength $sel]} { error "$what: [llength $periods] period(s) after the kick, the growth fit skips $osc_skip first" }
    set a0 [lindex $sel 0 1]
    set xs {}; set ys {}
    foreach p $sel {
        lassign $p t env
        if {$env > $osc_linear * $a0 || [llength $xs] >= $osc_fitmax} break
        lappend xs $t; lappend ys [expr {log($env)}]
    }
    set n [llength $xs]
    if {$n < $osc_fitmin} {
        error "$what: the growth fit has $n period(s) below [format %g $osc_linear] times the first fitted envelope, it needs $osc_fitmin (the envelope grows too fast from the kick: give a smaller -akick)"
    }
    set mx 0.0; set my 0.0
    foreach x $xs y $ys { set mx [expr {$mx + $x}]; set my [expr {$my + $y}] }
    set mx [expr {$mx / $n}]; set my [expr {$my / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys { set sxx [expr {$sxx + ($x - $mx) ** 2}]; set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}] }
    set rate [expr {$sxy / $sxx}]
    set ssr 0.0
    foreach x $xs y $ys { set ssr [expr {$ssr + ($y - $my - $rate * ($x - $mx)) ** 2}] }
    set se [expr {$n > 2 ? sqrt($ssr / ($n - 2) / $sxx) : 0.0}]
    return [dict create rate $rate stderr $se n $n t0 [lindex $xs 0] t1 [lindex $xs end] a0 $a0]
}

# Whether the envelope has settled: the means E1 E2 E3 of the last three windows of win periods;
# d = E3 - E2 must be within tol of E3, and so must the rest of the approach, d r/(1 - r) with
# r = d/(E2 - E1), where the changes keep their sign and shrink (a change that changes sign is an
# envelope ringing about its end, or noise: nothing is left to extrapolate; one that keeps its sign
# and does not shrink has not begun to settle, unless it is below a hundredth of tol). Returns a
# dict settled (1/0), amp (E3, V), change (d/E3), rest (the extrapolated rest over E3: 0 when there
# is none to extrapolate, inf when it does not shrink), why (when not settled).
proc dineg::bench::osc_settle {periods {win ""} {tol ""}} {
    variable osc_window; variable osc_tol
    if {$win eq ""} { set win $osc_window }
    if {$tol eq ""} { set tol $osc_tol }
    set n [llength $periods]
    if {$n < 3 * $win} {
        return [dict create settled 0 amp "" change "" rest "" why "$n period(s), three windows of $win needed to judge the settling"]
    }
    set e {}
    foreach k {3 2 1} {
        set s 0.0
        foreach p [lrange $periods [expr {$n - $k * $win}] [expr {$n - ($k - 1) * $win - 1}]] { set s [expr {$s + [lindex $p 1]}] }
        lappend e [expr {$s / $win}]
    }
    lassign $e e1 e2 e3
    set d1 [expr {$e2 - $e1}]; set d2 [expr {$e3 - $e2}]
    set ch [expr {$d2 / $e3}]
    set rest 0.0
    if {$d1 * $d2 > 0 && abs($d2) >= 0.01 * $tol * $e3} {
        set r [expr {$d2 / $d1}]
        set rest [expr {$r < 1 ? $d2 * $r / (1 - $r) / $e3 : "inf"}]
    }
    set ok [expr {abs($ch) <= $tol && $rest ne "inf" && abs($rest) <= $tol}]
    set why ""
    if {!$ok} {
        set why [format "the envelope moved %+.3g %% over the last %d periods%s (at most %g %% each)" [expr {100 * $ch}] $win \
            [expr {$rest eq "inf" ? ", not slowing" : $rest == 0 ? "" : [format ", %+.3g %% more to come" [expr {100 * $rest}]]}] [expr {100 * $tol}]]
    }
    return [dict create settled $ok amp $e3 change $ch rest $rest why $why]
}

# The frequency (Hz) over the periods of a list: their count over the time their crossings span.
proc dineg::bench::osc_freq {periods} {
    set span [expr {[lindex $periods end 3] - [lindex $periods 0 2]}]
    if {$span <= 0} { error "frequency: the periods span no time" }
    return [expr {[llength $periods] / $span}]
}

# The start-up time: from tkick to the first time the envelope (at each period's middle,
# interpolated linearly between them) reaches frac of amp.
proc dineg::bench::osc_tstart {periods amp tkick {frac 0.9}} {
    set lvl [expr {$frac * $amp}]
    set prev ""
    foreach p $periods {
        lassign $p t env
        if {$env >= $lvl} {
            if {$prev eq ""} { return [expr {$t - $tkick}] }
            lassign $prev tp ep
            return [expr {$tp + ($lvl - $ep) / ($env - $ep) * ($t - $tp) - $tkick}]
        }
        set prev [list $t $env]
    }
    return ""
}

# Everything a transient says: ts vs, the waveform; tkick (s) the kick's start, t0 (s) its end.
# mode startup: the run from the small kick (start, growth, and where it settles amp, tstart and
# freq); mode amplitude: a run kicked near its end amplitude, for amp and freq only (no growth:
# it may start above its end and shrink). Returns a dict: start (1/0, "" in amplitude mode), growth
# (1/s), growth_stderr, nfit, settled, amp (V, "" unless settled), tstart (s, "" unless measured),
# freq (Hz), change, rest, why, periods (count), envelope (the periods).
proc dineg::bench::osc_analyse {ts vs tkick t0 {mode startup} {what "waveform"}} {
    variable osc_window
    if {$mode ni {startup amplitude}} { error "oscillator analysis: mode '$mode' is neither startup nor amplitude" }
    set ps [osc_periods $ts $vs $t0 "" $what]
    set out [dict create start "" growth "" growth_stderr "" nfit "" periods [llength $ps] envelope $ps \
        settled 0 amp "" tstart "" change "" rest "" why "" freq ""]
    if {$mode eq "startup"} {
        set g [osc_growth $ps $what]
        dict set out start [expr {[dict get $g rate] > 0}]
        dict set out growth [dict get $g rate]; dict set out growth_stderr [dict get $g stderr]; dict set out nfit [dict get $g n]
        if {![dict get $out start]} {
            # no start: the ring-down's frequency over the fitted periods
            set i [lsearch -exact -real -index 0 $ps [dict get $g t0]]
            dict set out freq [osc_freq [lrange $ps $i [expr {$i + [dict get $g n] - 1}]]]
            return $out
        }
    }
    set s [osc_settle $ps]
    foreach k {change rest why} { dict set out $k [dict get $s $k] }
    dict set out freq [osc_freq [lrange $ps end-[expr {min($osc_window, [llength $ps]) - 1}] end]]
    if {[dict get $s settled]} {
        dict set out settled 1
        dict set out amp [dict get $s amp]
        if {$mode eq "startup"} { dict set out tstart [osc_tstart $ps [dict get $s amp] $tkick] }
    }
    return $out
}

# --- the prediction ---

# f_pred from a Y12 file: the root of w^2 L (C + ccell(f)) = 1, iterated from f0 (ccell varies
# slowly with f, so each step shrinks the error by the small relative change of C + ccell: a few
# steps to 1e-9). Returns a dict f (Hz), gneg (S), ccell (F) at f.
proc dineg::bench::osc_fpred {file l c f0} {
    set pi2 [expr {2 * acos(-1)}]
    set f $f0
    for {set k 0} {$k < 100} {incr k} {
        set fn [expr {1.0 / ($pi2 * sqrt($l * ($c + [dict get [yac_at $file $f] ccell])))}]
        set conv [expr {abs($fn / $f - 1) < 1e-9}]
        set f $fn
        if {$conv} { return [dict merge [yac_at $file $f] [dict create f $f]] }
    }
    error "Y12 file '$file': the frequency of w^2 L (C + ccell(f)) = 1 does not converge from $f0 Hz (last $f Hz)"
}

# The sub-points' options: the point's own device (dut, law, mutant netlists) under the variant.
proc dineg::bench::osc_subargs {o variant} {
    set a [list -view [dict get $o view] -corner [dict get $o corner] -temp [dict get $o temp] -variant $variant -dut [dict get $o dut]]
    if {[dict get $o dut] eq "core"} { lappend a -law [dict get $o law] }
    foreach k {cell top} { if {[dict get $o $k] ne ""} { lappend a -$k [dict get $o $k] } }
    return $a
}

# The amplitude of an oscillator from a describing-function table (amps, reffs; nps: how far from
# periodic at the drive's period the df bench found the cell's response at each step, %) with tank
# resistance rp and total capacitance ctot (F): a dict amp (V, "" with why when there is none),
# nonper (%, the larger of the two steps around amp), approach (1/s: the rate the envelope closes in
# on amp, A g'(A)/(2 ctot) with g = -1/R_eff, from the slope of the table's segment at amp; "" when
# it does not fall there). The whole table counts, also past the range the df bench calls periodic
# (its own figures stop there): driven by ideal sources the cell answers with a subharmonic from
# about 0.5 V at 20 MHz, but the fundamental over the two measured periods (an even count) leaves
# the subharmonic out, and in the tank the oscillation stayed periodic (tt 27 C, 20 MHz, code 8:
# consecutive periods' envelopes equal to 1e-5 at 0.467 V, where the df bench found its driven
# response 2.1 % from periodic at 0.5 V). nonper is printed beside the amplitude so a prediction
# from such a step shows as one.
proc dineg::bench::osc_df_amp {amps reffs nps rp ctot} {
    if {[catch {df_amplitude $amps $reffs $rp} a]} { return [dict create amp "" nonper "" approach "" why $a] }
    if {$a eq ""} { return [dict create amp "" nonper "" approach "" why "no negative conductance above 1/Rp at the smallest amplitude, [lindex $amps 0] V"] }
    set approach ""; set np [lindex $nps 0]
    for {set i 1} {$i < [llength $amps]} {incr i} {
        if {[lindex $amps $i] >= $a} {
            set g0 [expr {-1.0 / [lindex $reffs $i-1]}]; set g1 [expr {-1.0 / [lindex $reffs $i]}]
            set slope [expr {($g1 - $g0) / ([lindex $amps $i] - [lindex $amps $i-1])}]
            if {$slope < 0} { set approach [expr {-$a * $slope / (2 * $ctot)}] }
            set np [expr {max([lindex $nps $i-1], [lindex $nps $i])}]
            break
        }
    }
    return [dict create amp $a nonper $np approach $approach why ""]
}

# The prediction of one case from the Y12 and describing-function benches, run here as sub-points
# with variant var. tank: osc_tank. Returns a dict f (Hz), gneg (S), ccell (F), start (1/0),
# growth (1/s), margin, amp (V; "" when it does not start, or the describing function gives no
# amplitude: why says why), approach (1/s, osc_df_amp), yac, df (their files).
proc dineg::bench::osc_predict {o code tank f0 rp var} {
    variable osc_amps
    set sub [osc_subargs $o $var]
    yac [concat $sub [list -codes $code]]
    # the sub-points' folders, as their benches name them
    set po [point_opts [dict create view [dict get $o view] corner [dict get $o corner] temp [dict get $o temp] \
        variant $var dut [dict get $o dut] law [dict get $o law] cell [dict get $o cell] top [dict get $o top]]]
    set yfile [yac_file $po $code]
    set l [dict get $tank L]; set c [dict get $tank C]
    set p [osc_fpred $yfile $l $c $f0]
    set g [dict get $p gneg]; set ctot [expr {$c + [dict get $p ccell]}]
    set gl [expr {1.0 / $rp}]
    dict set p start [expr {$g > $gl}]
    dict set p growth [expr {($g - $gl) / (2 * $ctot)}]
    dict set p margin [expr {($g - $gl) * $rp}]
    dict set p yac $yfile
    dict set p amp ""; dict set p nonper ""; dict set p approach ""; dict set p why "predicted not to start"; dict set p df ""
    if {[dict get $p start]} {
        # the describing function at f_pred, to 6 digits (the df bench names its file by %g of the
        # frequency it was given)
        set fp [format %.6g [dict get $p f]]
        df [concat $sub [list -codes $code -freqs $fp -amps $osc_amps]]
        set dfile [df_file $po $code $fp]
        lassign [df_read $dfile] amps reffs
        lassign [df_nonper_read [file join [df_dir $po] dfper-c$code-f[format %g $fp].dat]] pamps nps
        if {$pamps ne $amps} { error "describing-function files of $dfile: the periodicity file's amplitudes differ" }
        set d [osc_df_amp $amps $reffs $nps $rp $ctot]
        set p [dict merge $p $d]
        dict set p df $dfile
    }
    return $p
}

# The count of periods of the start-up run from the prediction p (osc_predict) at frequency f: the
# growth from the kick akick to amp_pred at growth_pred, the approach to within osc_tol at the
# predicted approach rate (twice the growth rate, as a cubic compression approaches, where the
# describing function gives none), three windows to judge the settling; nnostart periods (enough to
# fit the decay) for a case predicted not to start. Not capped: the caller compares it to its cap.
proc dineg::bench::osc_count {p f akick nnostart} {
    variable osc_skip; variable osc_window; variable osc_tol
    if {![dict get $p start]} { return $nnostart }
    set a [dict get $p amp]
    # no amplitude from the describing function: grow to 1 V, a bound on any swing of the cell
    if {$a eq "" || $a <= $akick} { set a [expr {max(1.0, 2 * $akick)}] }
    set st [expr {[dict get $p growth] / $f}]
    set lt [expr {[dict get $p approach] ne "" ? [dict get $p approach] / $f : 2 * $st}]
    return [expr {int(ceil($osc_skip + log($a / $akick) / $st + log(1.0 / $osc_tol) / $lt + 3 * $osc_window))}]
}

# The count of periods of the amplitude run, kicked to ka: the approach from ka to amp_pred to
# within osc_tol at the predicted approach rate, twice over, and three windows; 100 at least.
proc dineg::bench::osc_count_amp {p f ka} {
    variable osc_window; variable osc_tol
    set a [dict get $p amp]
    set lt [expr {[dict get $p approach] ne "" ? [dict get $p approach] / $f : 2 * [dict get $p growth] / $f}]
    set n [expr {2 * log(max(abs(1 - $ka / $a), $osc_tol) / $osc_tol) / $lt + 3 * $osc_window}]
    return [expr {int(ceil(max($n, 100)))}]
}

# The verdict on a case: a, the transistors' figures (osc_analyse: start, settled, amp); p, the
# prediction's (start, amp, why). The start must be the predicted one; where both start and the
# transistors settle, the amplitude must lie within osc_amp_tol of amp_pred, and a missing amp_pred
# is a miss (nothing to hold the amplitude to). An unsettled amplitude is not judged. Returns
# {agree aerr text}: 1/0, the amplitude's relative error ("" when not judged), what decided it.
proc dineg::bench::osc_verdict {a p} {
    variable osc_amp_tol
    foreach k {start settled amp} { if {![dict exists $a $k]} { error "oscillator verdict: the transistors' figures have no $k" } }
    foreach k {start amp} { if {![dict exists $p $k]} { error "oscillator verdict: the prediction has no $k" } }
    if {[dict get $a start] != [dict get $p start]} {
        return [list 0 "" "start [expr {[dict get $a start] ? "against" : "missing from"}] the prediction"]
    }
    if {![dict get $a start]} { return [list 1 "" "no start, as predicted"] }
    if {![dict get $a settled]} { return [list 1 "" "start as predicted, amplitude not judged (unsettled)"] }
    if {[dict get $p amp] eq ""} {
        return [list 0 "" "no predicted amplitude to hold the transistors' to[expr {[dict exists $p why] ? ": [dict get $p why]" : ""}]"]
    }
    set e [expr {[dict get $a amp] / double([dict get $p amp]) - 1}]
    set ok [expr {abs($e) <= $osc_amp_tol}]
    return [list $ok $e [format "start as predicted, amplitude %+.2f %% off the prediction (at most %g %%)" [expr {100 * $e}] [expr {100 * $osc_amp_tol}]]]
}

# --- the bench ---

# One transient of a case: the deck in the run folder of o, kicked to akick (V) after the op, n
# periods of per (s). Returns {analysis seconds dir}.
proc dineg::bench::osc_run {o code tank ctot per akick n npp mode} {
    set tkick [expr {$per / 2}]
    set tedge [expr {$per / 200}]
    set tflat [expr {$per / 10 - $tedge}]
    # the kick's charge: akick on the tank's and the cell's capacitance
    set ikick [expr {$akick * $ctot / ($tflat + $tedge)}]
    set tstop [expr {$tkick + $n * $per}]
    set deck [deck osc $o [dict create CODE $code LHALF [format %.9g [expr {[dict get $tank L] / 2}]] \
        CTANK [format %.9g [dict get $tank C]] RP [format %.9g [dict get $o rp]] \
        IKICK [format %.9g $ikick] TKICK [format %.9g $tkick] TKEDGE [format %.9g $tedge] TKFLAT [format %.9g $tflat] \
        TKWIDTH [format %.3g [expr {$tflat + $tedge}]] AKICK [format %g $akick] \
        TMAX [format %.9g [expr {$per / $npp}]] TSTOP [format %.9g $tstop] NPP $npp WAVE osc.dat]]
    set t1 [clock milliseconds]
    set res [run $deck {npoints}]
    set secs [expr {([clock milliseconds] - $t1) / 1000.0}]
    set dir [file dirname $deck]
    set wave [file join $dir osc.dat]
    lassign [osc_read $wave] ts vs
    if {[llength $ts] != int([dict get $res npoints])} { error "$wave: [llength $ts] samples, the run made [dict get $res npoints]" }
    # the deck's stop time to 9 digits, wrdata's times to 11
    if {abs([lindex $ts end] - $tstop) > 1e-3 * $per} { error "$wave: the transient stopped at [lindex $ts end] s, not at $tstop s" }
    set a [osc_analyse $ts $vs $tkick [expr {$tkick + $tflat + 2 * $tedge}] $mode $wave]
    set fh [open [file join $dir envelope.dat] w]
    puts $fh "time envelope period"
    foreach pr [dict get $a envelope] { puts $fh [format "%.10g %.10g %.10g" [lindex $pr 0] [lindex $pr 1] [expr {[lindex $pr 3] - [lindex $pr 2]}]] }
    close $fh
    return [list $a $secs $dir]
}

proc dineg::bench::osc {argv} {
    set o [options [osc_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    set f0 [osc_pos [dict get $o f0] "tank frequency -f0"]
    set q [dict get $o q]; set rp [dict get $o rp]
    set tank [osc_tank $f0 $q $rp]
    set akick [osc_pos [dict get $o akick] "kick amplitude -akick (V)"]
    if {$akick > 0.05} { error "kick amplitude -akick '$akick' V is not small-signal (at most 0.05 V)" }
    foreach k {npp nmax nnostart} {
        set v [dict get $o $k]
        set lo [dict get {npp 20 nmax 40 nnostart 40} $k]
        if {![string is integer -strict $v] || $v < $lo} { error "-$k '$v' is not an integer of at least $lo" }
    }
    set npp [dict get $o npp]; set nmax [dict get $o nmax]
    set nper [dict get $o nper]
    if {$nper ne "" && (![string is integer -strict $nper] || $nper < 40)} { error "-nper '$nper' is not a count of at least 40 periods" }
    variant_name [dict get $o variant]
    set case [osc_case $f0 $q $rp $code]
    set var [join [concat $case [dict get $o variant]] _]
    dict set o variant $var
    # an earlier run's record of this case must not outlive a run that fails in its prediction
    file delete -force [measfile osc $o]
    set at "[dict get $o view] [dict get $o corner] [dict get $o temp] C, [format %g [expr {$f0 / 1e6}]] MHz tank (Q [format %g $q], Rp [dineg::fmt_ohm $rp]ohm), code $code"
    set t0 [clock milliseconds]
    # the sub-points' variant osc_<case>: cases of one sweep never share a folder
    set p [osc_predict $o $code $tank $f0 $rp osc_$var]
    set tp [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [dict get $p f]
    set per [expr {1.0 / $f}]
    set ctot [expr {[dict get $tank C] + [dict get $p ccell]}]
    # the start-up run: the predicted count; where that exceeds the cap and the describing function
    # gives an amplitude, a short run decides the start and a second run kicked near the amplitude
    # measures it (split)
    set n [expr {$nper ne "" ? $nper : [osc_count $p $f $akick [dict get $o nnostart]]}]
    set split [expr {$nper eq "" && [dict get $p start] && [dict get $p amp] ne "" && $n > $nmax}]
    if {$split} { set npred $n; set n [dict get $o nnostart] } else { set n [expr {min($n, $nmax)}] }
    set wall 0.0; set runs 0
    while 1 {
        lassign [osc_run $o $code $tank $ctot $per $akick $n $npp startup] a secs
        set wall [expr {$wall + $secs}]; incr runs
        if {![dict get $a start] || [dict get $a settled] || $nper ne "" || $split || $n >= $nmax} break
        set n2 [expr {min(2 * $n, $nmax)}]
        puts [format "osc %s: started, not settled after %d periods (%s): run again over %d" $at $n [dict get $a why] $n2]
        set n $n2
    }
    set nstart $n
    set amprun ""
    if {$split && [dict get $a start]} {
        # the amplitude run: kicked to 80 % of amp_pred, it closes in on the limit cycle the start-up
        # run grows towards (from below, or from above if the prediction is high)
        set ka [expr {0.8 * [dict get $p amp]}]
        set n [osc_count_amp $p $f $ka]
        set n [expr {min($n, $nmax)}]
        set oa [dict replace $o variant ${var}_amp norecord 1]
        while 1 {
            lassign [osc_run $oa $code $tank $ctot $per $ka $n $npp amplitude] am secs
            set wall [expr {$wall + $secs}]; incr runs
            if {[dict get $am settled] || $n >= $nmax} break
            set n2 [expr {min(2 * $n, $nmax)}]
            puts [format "osc %s: amplitude run not settled after %d periods (%s): run again over %d" $at $n [dict get $am why] $n2]
            set n $n2
        }
        set amprun [list $ka $n]
        foreach k {settled amp freq change rest why} { dict set a $k [dict get $am $k] }
    }
    lassign [osc_verdict $a $p] agree aerr verdict
    set recs [list [list osc_start_$case [dict get $a start]] [list osc_start_pred_$case [dict get $p start]] \
        [list osc_margin_$case [dict get $p margin]] \
        [list osc_growth_$case [expr {[dict get $a growth] * 1e-6}]] [list osc_growth_pred_$case [expr {[dict get $p growth] * 1e-6}]] \
        [list osc_freq_$case [expr {[dict get $a freq] / 1e6}]] [list osc_fpred_$case [expr {$f / 1e6}]] \
        [list osc_settled_$case [dict get $a settled]]]
    if {[dict get $a amp] ne ""} { lappend recs [list osc_amp_$case [dict get $a amp]] }
    if {[dict get $a tstart] ne ""} { lappend recs [list osc_tstart_$case [expr {[dict get $a tstart] * 1e6}]] }
    if {[dict get $p amp] ne ""} { lappend recs [list osc_amp_pred_$case [dict get $p amp]] }
    lappend recs [list osc_agree_$case $agree]
    record osc $o $recs
    set dir [dineg::runs [tag osc $o]]
    set fh [open [file join $dir case.tsv] w]
    foreach r $recs { puts $fh [join $r \t] }
    foreach {k v} [list periods_startup $nstart amplitude_run $amprun runs $runs seconds_transient $wall seconds_prediction $tp \
        L [dict get $tank L] C [dict get $tank C] ccell [dict get $p ccell] gneg [dict get $p gneg] akick $akick \
        amp_pred_nonper [dict get $p nonper] amp_pred_why [dict get $p why]] { puts $fh "$k\t$v" }
    close $fh
    set yn {0 "no start" 1 start}
    puts [format "osc %s: L %.4g uH, C %.4g pF, kick %g mV" $at [expr {[dict get $tank L] * 1e6}] [expr {[dict get $tank C] * 1e12}] [expr {$akick * 1e3}]]
    puts [format "  prediction: f %.4f MHz (cell %.1f fF), gneg %.2f uS vs 1/Rp %.2f uS: %s, margin %+.2f %%, growth %+.4g /us, %s" \
        [expr {$f / 1e6}] [expr {[dict get $p ccell] * 1e15}] [expr {[dict get $p gneg] * 1e6}] [expr {1e6 / $rp}] \
        [dict get $yn [dict get $p start]] [expr {100 * [dict get $p margin]}] [expr {[dict get $p growth] * 1e-6}] \
        [expr {[dict get $p amp] ne "" ? [format "amplitude %.4f V%s" [dict get $p amp] [expr {[dict get $p nonper] > $dineg::bench::df_maxnonper ? [format " (where the df bench's driven response was %.2g %% from periodic, past its %g %% limit)" [dict get $p nonper] $dineg::bench::df_maxnonper] : ""}]] : "no amplitude ([dict get $p why])"}]]
    set tr [format "  transistors: %s, growth %+.4g /us (+-%.2g, %d periods), f %.4f MHz" [dict get $yn [dict get $a start]] \
        [expr {[dict get $a growth] * 1e-6}] [expr {[dict get $a growth_stderr] * 1e-6}] [dict get $a nfit] [expr {[dict get $a freq] / 1e6}]]
    if {![dict get $a start]} {
        append tr " (ring-down)"
    } elseif {![dict get $a settled]} {
        append tr ", UNSETTLED: [dict get $a why]"
    } else {
        append tr [format ", amplitude %.4f V" [dict get $a amp]]
        if {[dict get $a tstart] ne ""} {
            append tr [format ", start-up %.3f us" [expr {[dict get $a tstart] * 1e6}]]
        } else {
            # split: the start-up time is beyond the cap; what the measured growth makes of it, an estimate only
            append tr [format " (from a run kicked to %.3g V); start-up not simulated: %d periods predicted beyond the cap of %d (the measured growth puts it near %.3g us)" \
                [lindex $amprun 0] $npred $nmax [expr {log(0.9 * [dict get $a amp] / $akick) / [dict get $a growth] * 1e6}]]
        }
    }
    puts $tr
    puts [format "  %s: %s; %d run(s), %.1f s of transients, %.1f s prediction" [expr {$agree ? "agrees" : "MISS"}] $verdict $runs $wall $tp]
    return [dict merge [dict create case $case agree $agree aerr $aerr runs $runs seconds $wall] [dict remove $a envelope] [dict create pred $p]]
}

# --- the cases of the issue, and their table ---

# The record file of a case (the variant its run takes) at a point of a view; dev: the options that
# name the device (dut, law, cell, top; tcl/bench.tcl measfile files each kind apart), dir: another
# folder to read it from (the tests' planted records).
proc dineg::bench::osc_case_file {view corner temp case {dev {}} {dir ""}} {
    set f [measfile osc [point_opts [dict merge $dev [dict create view $view corner $corner temp $temp variant $case]]]]
    return [expr {$dir eq "" ? $f : [file join $dir [file tail $f]]}]
}

# The records of one case: a dict of the figures by name (start start_pred margin growth
# growth_pred freq fpred settled amp tstart amp_pred agree), "" when the case left no record file.
proc dineg::bench::osc_case_records {view corner temp case {dev {}} {dir ""}} {
    set f [osc_case_file $view $corner $temp $case $dev $dir]
    if {![file readable $f]} { return "" }
    set d {}
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach l $lines {
        set m [split $l \t]
        if {[llength $m] != 5 || ![string is double -strict [lindex $m 1]]} { error "$f: malformed record line '$l'" }
        set id [lindex $m 0]
        if {![regexp "^osc_(.+)_${case}\$" $id -> k]} { error "$f: record '$id' is not one of case $case" }
        dict set d $k [lindex $m 1]
    }
    foreach k {start start_pred margin growth growth_pred freq fpred settled agree} {
        if {![dict exists $d $k]} { error "$f: no record osc_${k}_$case" }
    }
    foreach k {amp tstart amp_pred} { if {![dict exists $d $k]} { dict set d $k "" } }
    return $d
}

# The table of cases (each {corner temp case}) of a view from their records (dev, dir: as
# osc_case_records): a dict text (lines), rows (one dict per case with its point), miss (the cases
# that miss), failed (no record), unsettled (started, amplitude not judged).
proc dineg::bench::osc_table {view cases {dev {}} {dir ""}} {
    variable osc_amp_tol
    set text [list "LC oscillator ($view): transistors against the prediction from Y12 and the describing function (start as predicted; amplitude within [format %g [expr {100 * $osc_amp_tol}]] % where it settles); margin = (gneg - 1/Rp) Rp at f_pred" \
        [format "  %-9s %-18s %8s  %-11s %-19s %-19s %-24s %9s  %s" point case margin start "growth /us" "f MHz" "amplitude V" "start-up" verdict]]
    set rows {}; set miss {}; set failed {}; set unsettled {}
    foreach cs $cases {
        lassign $cs c t k
        set p "$c/$t"
        set d [osc_case_records $view $c $t $k $dev $dir]
        if {$d eq ""} {
            lappend failed "$p $k"
            lappend text [format "  %-9s %-18s  no record: the case did not run to its end" $p $k]
            continue
        }
        set yn {0 no 1 yes}
        set st "[dict get $yn [dict get $d start]]/[dict get $yn [dict get $d start_pred]]"
        set amp [expr {[dict get $d amp] ne "" ? [format %.4f [dict get $d amp]] : [dict get $d start] ? "unsettled" : "-"}]
        set ap [expr {[dict get $d amp_pred] ne "" ? [format %.4f [dict get $d amp_pred]] : "-"}]
        set err [expr {[dict get $d amp] ne "" && [dict get $d amp_pred] ne "" ? [format " %+.1f%%" [expr {100 * ([dict get $d amp] / [dict get $d amp_pred] - 1)}]] : ""}]
        set ts [expr {[dict get $d tstart] ne "" ? [format "%.3f us" [dict get $d tstart]] : [dict get $d start] ? "not run" : "-"}]
        if {[dict get $d start] && ![dict get $d settled] && [dict get $d start_pred]} { lappend unsettled "$p $k" }
        if {![dict get $d agree]} { lappend miss "$p $k" }
        lappend text [format "  %-9s %-18s %+7.2f%%  %-11s %+8.4f/%+-9.4f %8.4f/%-9.4f %-24s %9s  %s" $p $k [expr {100 * [dict get $d margin]}] $st \
            [dict get $d growth] [dict get $d growth_pred] [dict get $d freq] [dict get $d fpred] "$amp/$ap$err" $ts \
            [expr {[dict get $d agree] ? "agrees" : "MISS"}]]
        lappend rows [dict merge [dict create corner $c temp $t case $k] $d]
    }
    set n [llength $cases]
    lappend text [format "  %d case(s): %d agree, %d miss%s, %d without a record%s%s" $n [expr {$n - [llength $miss] - [llength $failed]}] [llength $miss] \
        [expr {[llength $miss] ? " ([join $miss {, }])" : ""}] [llength $failed] [expr {[llength $failed] ? " ([join $failed {, }])" : ""}] \
        [expr {[llength $unsettled] ? "; started but unsettled (amplitude not judged): [join $unsettled {, }]" : ""}]]
    return [dict create text $text rows $rows miss $miss failed $failed unsettled $unsettled]
}

# Write the table's rows (osc_table) to a file, one line per case, tab-separated with a header.
proc dineg::bench::osc_table_write {file rows} {
    set cols {corner temp case start start_pred margin growth growth_pred freq fpred settled amp amp_pred tstart agree}
    set fh [open $file.tmp w]
    puts $fh [join $cols \t]
    foreach r $rows { puts $fh [join [lmap k $cols {dict get $r $k}] \t] }
    close $fh
    file rename -force $file.tmp $file
}

# The options among a command's arguments that name the device (dut, law, cell, top), as a dict.
proc dineg::bench::osc_dev {args_} {
    set d {}
    foreach {k v} $args_ { set k [string trimleft $k -]; if {$k in {dut law cell top}} { dict set d $k $v } }
    return $d
}

# After a sweep of the bench (flow.tcl sweep -bench osc -args {...}): the table of the case the
# arguments name at every point of the sweep.
proc dineg::bench::osc_summary {views corners temps {bargs ""}} {
    set d [osc_defaults]
    foreach {k v} $bargs { dict set d [string trimleft $k -] $v }
    set k [osc_case [dict get $d f0] [dict get $d q] [dict get $d rp] [dineg::kit::code [dict get $d code]]]
    if {[dict get $d variant] ne ""} { append k _[dict get $d variant] }
    set out {}
    foreach v $views {
        set cases {}
        foreach c $corners { foreach t $temps { lappend cases [list $c $t $k] } }
        lappend out {*}[dict get [osc_table $v $cases [osc_dev $bargs]] text]
    }
    return [join $out \n]
}

# Every case of the issue's oscillator, in parallel (tcl/pool.tcl, DINEG_JOBS at a time): tanks f0s x
# codes at each corner/temperature point, one flow process per case, then the table (printed and
# written to runs/osc-summary-<view>.tsv). The longest cases first (the low tanks and high codes
# start and settle over the most periods) so the pool's last jobs are short. A case that fails to
# run fails the step, after the table; a case whose transistors miss the prediction stays in the
# table as a miss.
#   tclsh tcl/flow.tcl oscsweep [-view sch] [-points "tt/27:1-15 ss/125 ff/-40 sf/27 fs/27"]
#       [-f0s "20e6 60e6 150e6"] [-codes "1 4 8 12 15"] [-q 10] [-rp 14e3] [-args {more osc options}]
# A point <corner>/<temperature> runs -codes; <corner>/<temperature>:<codes> its own (a range 1-15,
# or a list 1,4,8). Cost, measured on 2 jobs of a shared 8-core machine: a case predicted to start
# 25..60 s (the describing function about 25 s of it), one predicted not to start about 6 s, the
# longest 192 s (tt 27 C, 60 MHz, code 11, margin +2.6 %: 1000 periods after a first run of 698
# that had not settled); the default 105 cases 2020 s of simulation in all, about 7 minutes on 5
# jobs.
namespace eval dineg::step {}
proc dineg::step::oscsweep {argv} {
    set o [dineg::flow::opts $argv [dict create view sch points $dineg::bench::osc_points f0s $dineg::bench::osc_f0s \
        codes $dineg::bench::osc_codes q 10 rp 14e3 args {}]]
    set view [dineg::kit::view [dict get $o view]]
    set codes [dineg::bench::codes_unique [dict get $o codes]]
    set pts {}
    foreach p [dict get $o points] {
        if {![regexp {^([^/:]+)/(-?[0-9.]+)(?::(.*))?$} $p -> c t pc]} { error "oscsweep: point '$p' is not <corner>/<temperature>\[:<codes>\], e.g. tt/27 or tt/27:1-15" }
        set cs $codes
        if {$pc ne "" && [catch {
                if {[regexp {^([0-9]+)-([0-9]+)$} $pc -> lo hi]} {
                    set cs {}
                    for {set k [dineg::kit::code $lo]} {$k <= [dineg::kit::code $hi]} {incr k} { lappend cs $k }
                } else {
                    set cs [split $pc ,]
                }
                set cs [dineg::bench::codes_unique $cs]
            } m]} { error "oscsweep: point '$p': $m" }
        lappend pts [list [dineg::kit::corner $c] [dineg::kit::temp $t] $cs]
    }
    if {![llength $pts]} { error "oscsweep: no point given" }
    set f0s [lsort -real [dict get $o f0s]]
    if {![llength $f0s]} { error "oscsweep: no tank frequency given" }
    foreach f $f0s { dineg::bench::osc_pos $f "oscsweep: tank frequency" }
    set all [lsort -integer -decreasing -unique [concat {*}[lmap pt $pts {lindex $pt 2}]]]
    set q [dict get $o q]; set rp [dict get $o rp]
    dineg::bench::osc_tank 1e6 $q $rp
    if {[llength [dict get $o args]] % 2} { error "oscsweep: -args '[dict get $o args]' are not -name value pairs" }
    set cmds {}; set names {}; set cases {}
    foreach f $f0s {
        foreach k $all {
            foreach pt $pts {
                lassign $pt c t cs
                if {$k ni $cs} continue
                lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] osc -view $view -corner $c -temp $t \
                    -code $k -f0 $f -q $q -rp $rp {*}[dict get $o args]]
                set case [dineg::bench::osc_case $f $q $rp $k]
                foreach {ak av} [dict get $o args] { if {$ak eq "-variant" && $av ne ""} { append case _$av } }
                lappend names "$view $c ${t}C $case"
                lappend cases [list $c $t $case]
            }
        }
    }
    # two processes of one case would share its folders
    if {[llength [lsort -unique $names]] != [llength $names]} { error "oscsweep: a case is named twice (a point or a tank frequency given twice)" }
    set t0 [clock milliseconds]
    set bad [dineg::flow::run_points $cmds $names]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set tab [dineg::bench::osc_table $view $cases [dineg::bench::osc_dev [dict get $o args]]]
    puts [join [dict get $tab text] \n]
    set file [dineg::runs osc-summary-$view.tsv]
    dineg::bench::osc_table_write $file [dict get $tab rows]
    puts [format "oscsweep: %d case(s) in %.1f s on %d jobs; table -> %s" [llength $cmds] $secs [dineg::pool::jobs] $file]
    if {[llength $bad]} { error "oscsweep: [llength $bad] case(s) failed:\n  [join $bad "\n  "]" }
}
