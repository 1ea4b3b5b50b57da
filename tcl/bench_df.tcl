# Describing-function bench: the cell's negative resistance against amplitude at a frequency.
#   tclsh tcl/flow.tcl df -view sch -corner tt -temp 27 [-codes {1 4 8 12 15}] [-freqs {1e6 20e6 60e6}]
#       [-amps {0.01 .. 0.8}] [-variant name]
# A differential sine vd = A sin(2 pi f t) between V1 and V2 about Vcm (benches/df.spice: ideal
# bench sources as the THD bench's), A the peak of V1 - V2. One transient per code and frequency
# steps the amplitude through the list (a stair, counted in periods: each step reached by a ramp
# of `ramp` periods and held `hold`), and the fundamental of id = (i1 - i2)/2 is taken over the
# last `meas` whole periods of each step by a single-bin DFT in Tcl on the uniform grid the deck
# writes (`linearize`, npp points per period; the rectangle rule over whole periods is exact for
# every harmonic below npp/2): the in-phase part I_p (with sin) and the quadrature part I_q (with
# cos). R_eff(A) = A / I_p (negative for the negative resistor; at small A, 1/Re Y12(f) of the Y12
# bench), C_eff(A) = I_q / (2 pi f A) (Im Y12/(2 pi f) at small A), and the mean supply current
# into VDD over the same periods.
# Whether a step's response is periodic at the drive's period is measured, not assumed
# (df_fundamental's nonper: the two measured periods against each other). Driven hard at tens of
# MHz the cell can answer with a subharmonic (period doubling; at tt 27 C, code 8, 20 MHz, 0.6 V
# peak, one period's R_eff alternated between -16.1 and -59.3 kohm for 40 periods), and below that
# a period-2 mode rings down slowly after each step (code 1 at 20 MHz: 0.58 of its size left after
# each period). Such steps are written with the rest but marked in the periodicity file, and the
# figures below use the periodic range only.
# The settings, measured at tt 27 C: npp 128 puts R_eff within 0.03 % of npp 256 (npp 64: 0.1 %);
# two measured periods, the fewest that show a period-2 response, and an even count keeps its
# subharmonic out of I_p and I_q; a ramp of 2 periods and one held period before the measured
# ones: with a 1-period ramp the large steps at 60 MHz (code 8) were up to 15 % from periodic and
# with a 2-period ramp 0.85 % at most (the step excites the ringing mode less), and with no held
# period the first step, from the op, was 1.6 % (code 8, 60 MHz) and 3.3 % (code 1, 20 MHz) from
# periodic, with one 0.005 % and 0.27 %. Straight ramps with their corners on whole periods, where
# the sine is 0: a raised-cosine ramp of 8 straight pieces a period (corners where the sine is not
# 0) left up to 3.6 %. The stair gives what separate runs from the op give (tests/test_22_yac_df.tcl).
# Writes in runs/df-<view>-<corner>-<temp>[-variant] (df_dir) per code and frequency, F the
# frequency in Hz as [format %g]:
#   df-c<code>-f<F>.dat     the header "amplitude reff ceff isupply", then V, ohm, F, A per amplitude
#   dfper-c<code>-f<F>.dat  the header "amplitude nonper", then V and % per amplitude (df_nonper_read)
# Files are written only after every run was read and checked.
# Records per code c and frequency F (the tag is the frequency in MHz, ftag: 1M 20M 60M):
#   reff0_c<c>_<F>  (ohm) R_eff at the smallest amplitude
#   aper_c<c>_<F>   (V peak) the highest amplitude up to which every step's response is periodic
#                   (nonper at most df_maxnonper): the range the table is a describing function
#                   over; the sweep's top when all are, 0 when the smallest amplitude's is not
#   a1pct_c<c>_<F>  (V peak) the amplitude where |R_eff| has risen 1 % over its smallest-amplitude
#                   value (df_compress), within the periodic range; not reached there: the top of
#                   the periodic range (aper) is recorded, a lower bound, and the printed line says
#                   "beyond"
#   isup0_c<c>_<F>, isw_c<c>_<F>  (A) the mean supply current at the smallest amplitude and at
#                   0.4 V peak (interpolated linearly in A^2 when 0.4 V is not a step, df_lin; not
#                   recorded when the sweep does not span it)

namespace eval dineg::bench {
    # the amplitude of the swing the supply record names (V peak) and the compression the a1pct
    # record names (%)
    variable df_swing 0.4
    variable df_pct 1.0
    # how far from periodic at the drive's period a step's response may be (df_fundamental's
    # nonper, %) for its fundamental to count as a describing function
    variable df_maxnonper 1.0
}

# npp: grid points per period; ramp, hold: periods per step (ramp to the step's amplitude, then
# held); meas: the last periods of each hold the fundamental is taken over.
proc dineg::bench::df_defaults {} {
    return {codes {1 4 8 12 15} freqs {1e6 20e6 60e6}
        amps {0.01 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8}
        npp 128 ramp 2 hold 3 meas 2 variant ""}
}

# The run folder of a point of the describing-function bench (o: see point_opts), and the file of
# one code and frequency there.
proc dineg::bench::df_dir {o} { return [dineg::runs [tag df [point_opts $o]]] }
proc dineg::bench::df_file {o code f} {
    if {![string is double -strict $f] || $f <= 0} { error "frequency '$f' is not a positive number (Hz)" }
    return [file join [df_dir $o] df-c[dineg::kit::code $code]-f[format %g $f].dat]
}

# A list of amplitudes (V peak), checked: numbers, positive, strictly increasing, none above
# limit (the supply: beyond it the pins would leave the rails). what names the list in errors.
proc dineg::bench::df_amps {amps {limit ""} {what amplitude}} {
    if {![llength $amps]} { error "no $what given" }
    set prev ""
    foreach a $amps {
        if {![string is double -strict $a] || [regexp -nocase {nan|inf} $a] || $a <= 0} { error "$what '$a' is not a positive number (V peak)" }
        if {$prev ne "" && $a <= $prev} { error "$what list '$amps' does not increase at $a (after $prev)" }
        if {$limit ne "" && $a > $limit} { error "$what $a V peak exceeds $limit V: V1 and V2 would leave the rails" }
        set prev $a
    }
    return $amps
}

# The stair in periods: {pwl windows total}. pwl: the breakpoints "n,A" of the envelope (n in
# periods) for the deck, eight a line; windows: per amplitude the first period of its measured
# window; total: periods in all. Each ramp is straight, from the amplitude before (0 before the
# first) to the step's, with its corners on whole periods: there the sine is 0, so a corner of the
# envelope leaves vd's slope continuous.
proc dineg::bench::df_stair {amps ramp hold meas} {
    set pts [list 0,0]
    set wins {}
    set n 0
    foreach a $amps {
        incr n $ramp
        lappend pts $n,$a
        incr n $hold
        lappend pts $n,$a
        lappend wins [expr {$n - $meas}]
    }
    set lines {}
    for {set i 0} {$i < [llength $pts]} {incr i 8} { lappend lines [join [lrange $pts $i [expr {$i + 7}]] ", "] }
    return [list [join $lines ",\n+ "] $wins $n]
}

# The fundamental of a record on the uniform grid of npp points per period, over nper whole
# periods from sample k0 (a whole period, so the phase is the drive's): {ip iq mean nonper} with
# x ~ ip sin(2 pi n / npp) + iq cos(2 pi n / npp) + (dc and harmonics), n counted from k0; mean the
# plain average of means (another list, e.g. the supply current) over the same samples; nonper how
# far x is from periodic at the drive's period: the rms of x(t + T) - x(t) over the window's
# periods after its first, in % of the fundamental's rms (|I| / sqrt 2). A response that settled to
# the drive's period leaves only the grid's rounding; one that has not settled, or that answers
# with a subharmonic (period doubling), does not, and its ip and iq are no describing function.
# nper >= 2 (nonper needs two periods); with nper even a period-2 response's subharmonic is
# orthogonal to the fundamental and stays out of ip and iq.
proc dineg::bench::df_fundamental {xs means npp k0 nper} {
    set n [expr {$npp * $nper}]
    if {$nper < 2} { error "fundamental: $nper period(s): two at least are needed to see whether the response is periodic" }
    if {$k0 < 0 || $k0 + $n > [llength $xs] || $k0 + $n > [llength $means]} {
        error "fundamental: window of $n samples from $k0 runs past the record ([llength $xs] samples)"
    }
    set w [expr {2 * acos(-1) / $npp}]
    set ip 0.0; set iq 0.0; set m 0.0; set d2 0.0
    for {set j 0} {$j < $n} {incr j} {
        set x [lindex $xs [expr {$k0 + $j}]]
        set ph [expr {$w * ($j % $npp)}]
        set ip [expr {$ip + $x * sin($ph)}]
        set iq [expr {$iq + $x * cos($ph)}]
        set m [expr {$m + [lindex $means [expr {$k0 + $j}]]}]
        if {$j >= $npp} { set d2 [expr {$d2 + ($x - [lindex $xs [expr {$k0 + $j - $npp}]]) ** 2}] }
    }
    set ip [expr {2.0 * $ip / $n}]; set iq [expr {2.0 * $iq / $n}]
    set a [expr {hypot($ip, $iq)}]
    if {$a == 0} { error "fundamental: no component at the drive's frequency in the window from sample $k0" }
    set nonper [expr {100.0 * sqrt($d2 / ($n - $npp)) / ($a / sqrt(2.0))}]
    return [list $ip $iq [expr {$m / $n}] $nonper]
}

# A raw record the deck wrote (header, then time id isupply per line), checked: nsamp rows, every
# value a number, the times the uniform grid of step dt from 0. Returns {ids isups}.
proc dineg::bench::df_raw {file nsamp dt} {
    if {![file readable $file]} { error "describing-function record '$file' is missing" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set ids {}; set isups {}; set ts {}
    set ln 0
    foreach l $lines {
        incr ln
        set t [regexp -all -inline {\S+} $l]
        if {$ln == 1 && ![string is double -strict [lindex $t 0]]} continue
        if {[llength $t] != 3} { error "describing-function record '$file' line $ln: expected time id isupply, got '$l'" }
        foreach v $t {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "describing-function record '$file' line $ln: '$v' is not a number" }
        }
        lassign $t tt i s
        lappend ts $tt; lappend ids $i; lappend isups $s
    }
    if {[llength $ids] != $nsamp} { error "describing-function record '$file': [llength $ids] samples, the run made $nsamp" }
    dineg::fft::check_grid $ts 0.0 $dt "describing-function record '$file'"
    return [list $ids $isups]
}

# Read a table the bench wrote: its header line must be cols; then one row per amplitude, every
# value a number, the amplitudes (first column) positive and increasing. what names the file in
# errors. Returns one list per column.
proc dineg::bench::df_table_read {file cols what} {
    if {![file readable $file]} { error "$what file '$file' is missing" }
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne $cols} { error "$what file '$file': header '[lindex $lines 0]', expected '$cols'" }
    set out [lrepeat [llength $cols] {}]
    set ln 1
    foreach l [lrange $lines 1 end] {
        incr ln
        set t [regexp -all -inline {\S+} $l]
        if {[llength $t] != [llength $cols]} { error "$what file '$file' line $ln: expected $cols, got '$l'" }
        foreach v $t {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "$what file '$file' line $ln: '$v' is not a number" }
        }
        set i 0
        foreach v $t { lset out $i end+1 $v; incr i }
    }
    if {![llength [lindex $out 0]]} { error "$what file '$file' holds no amplitude" }
    df_amps [lindex $out 0] "" "$what file '$file': amplitude"
    return $out
}

# Read a describing-function file (header "amplitude reff ceff isupply", then V ohm F A per line),
# every value checked, R_eff never 0. Returns {amps reffs ceffs isups}.
proc dineg::bench::df_read {file} {
    set out [df_table_read $file {amplitude reff ceff isupply} describing-function]
    foreach r [lindex $out 1] { if {$r == 0} { error "describing-function file '$file': R_eff is 0" } }
    return $out
}

proc dineg::bench::df_write {file amps reffs ceffs isups} {
    set fh [open $file.tmp w]
    puts $fh "amplitude reff ceff isupply"
    foreach a $amps r $reffs c $ceffs s $isups { puts $fh [format "%.6g %.10g %.10g %.10g" $a $r $c $s] }
    close $fh
    file rename -force $file.tmp $file
}

# The periodicity file beside each describing-function file: header "amplitude nonper", then V and
# % (df_fundamental) per amplitude.
proc dineg::bench::df_write_nonper {file amps nps} {
    set fh [open $file.tmp w]
    puts $fh "amplitude nonper"
    foreach a $amps np $nps { puts $fh [format "%.6g %.4g" $a $np] }
    close $fh
    file rename -force $file.tmp $file
}

# A periodicity file (df_write_nonper), checked. Returns {amps nonpers}.
proc dineg::bench::df_nonper_read {file} { return [df_table_read $file {amplitude nonper} periodicity] }

# The highest amplitude up to which every step's response is periodic (nonper at most limit %):
# the range over which the table is a describing function; 0 when the smallest amplitude's is not.
proc dineg::bench::df_periodic_upto {amps nps limit} {
    set upto 0
    foreach a $amps np $nps {
        if {![string is double -strict $np] || $np > $limit} break
        set upto $a
    }
    return $upto
}

# A table of amplitudes and R_eff for the finders below, checked: equal lengths, one row at least,
# amplitudes positive and increasing, R_eff numbers and none 0. what names the caller.
proc dineg::bench::df_table {amps reffs what} {
    if {![llength $amps]} { error "$what: empty table" }
    if {[llength $amps] != [llength $reffs]} { error "$what: [llength $amps] amplitudes and [llength $reffs] R_eff values" }
    df_amps $amps "" "$what: amplitude"
    foreach r $reffs {
        if {![string is double -strict $r] || [regexp -nocase {nan|inf} $r]} { error "$what: R_eff '$r' is not a number" }
        if {$r == 0} { error "$what: R_eff is 0" }
    }
}

# y at amplitude a from a table over amps (increasing, positive), linearly interpolated in A^2
# between the two points around a; a within amps. A^2, because the cell is odd-symmetric (i(-v) =
# -i(v)), so its describing function and its mean supply current are even functions of A whose
# leading change is in A^2: the interpolation is exact for that term.
proc dineg::bench::df_lin {amps ys a} {
    if {$a < [lindex $amps 0] || $a > [lindex $amps end]} { error "amplitude $a V is outside the sweep [lindex $amps 0]..[lindex $amps end] V" }
    for {set i 0} {$i < [llength $amps]} {incr i} {
        set a1 [lindex $amps $i]
        if {$a1 >= $a} {
            if {$a1 == $a || $i == 0} { return [lindex $ys $i] }
            set a0 [lindex $amps $i-1]; set y0 [lindex $ys $i-1]
            return [expr {$y0 + ([lindex $ys $i] - $y0) * ($a * $a - $a0 * $a0) / ($a1 * $a1 - $a0 * $a0)}]
        }
    }
}

# The lowest amplitude where s(A) falls to level or below, s taken at the table's points and
# interpolated linearly in A^2 (df_lin says why); "" when no point falls to it. s(amps[0]) above
# level.
proc dineg::bench::df_first_below {amps ss level} {
    for {set i 1} {$i < [llength $amps]} {incr i} {
        set s1 [lindex $ss $i]
        if {$s1 <= $level} {
            set a0 [lindex $amps $i-1]; set s0 [lindex $ss $i-1]; set a1 [lindex $amps $i]
            return [expr {sqrt($a0 * $a0 + ($level - $s0) / ($s1 - $s0) * ($a1 * $a1 - $a0 * $a0))}]
        }
    }
    return ""
}

# The amplitude an oscillator with parallel tank resistance rp (ohm) settles at: the lowest A where
# -R_eff(A) = rp, the negative conductance -1/R_eff falling to the tank's loss 1/rp. Counted on the
# conductance, which stays finite where R_eff passes through infinity and changes sign, and
# interpolated linearly in A^2. "" when -1/R_eff at the smallest amplitude is not above 1/rp (|R_eff|
# already at or above rp, or R_eff positive: no start); an error naming the sweep's top when it
# stays above 1/rp over the whole sweep.
proc dineg::bench::df_amplitude {amps reffs rp} {
    df_table $amps $reffs "oscillation amplitude"
    if {![string is double -strict $rp] || [regexp -nocase {nan|inf} $rp] || $rp <= 0} { error "oscillation amplitude: tank resistance '$rp' is not a positive number (ohm)" }
    set gs [lmap r $reffs {expr {-1.0 / $r}}]
    set gt [expr {1.0 / $rp}]
    if {[lindex $gs 0] <= $gt} { return "" }
    set a [df_first_below $amps $gs $gt]
    if {$a eq ""} {
        error [format "oscillation amplitude: -R_eff stays below the tank's %.6g ohm up to the sweep's top, %g V peak (%.6g ohm there): the amplitude is beyond the sweep" \
            $rp [lindex $amps end] [expr {-[lindex $reffs end]}]]
    }
    return $a
}

# The amplitude where |R_eff| has risen by pct % over its value at the smallest amplitude: the
# lowest A where R_eff(A0)/R_eff(A), the conductance relative to the smallest amplitude's, falls to
# 1/(1 + pct/100) (counted on the conductance as df_amplitude is, so a sign change of R_eff counts
# as past any compression), interpolated linearly in A^2; "" when the sweep does not reach it.
proc dineg::bench::df_compress {amps reffs pct} {
    df_table $amps $reffs "compression"
    if {![string is double -strict $pct] || [regexp -nocase {nan|inf} $pct] || $pct <= 0} { error "compression: '$pct' is not a positive percentage" }
    set r0 [lindex $reffs 0]
    set ss [lmap r $reffs {expr {double($r0) / $r}}]
    return [df_first_below $amps $ss [expr {1.0 / (1.0 + $pct / 100.0)}]]
}

# ys at x, linearly interpolated on increasing xs (bisection for the segment holding x); x outside
# xs is an error.
proc dineg::bench::lin_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} { error "interpolation: $x is outside [lindex $xs 0]..[lindex $xs end]" }
    set lo 0; set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set x0 [lindex $xs $lo]; set x1 [lindex $xs $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The quasi-static describing function of a DC curve (vs increasing, the differential current is
# at each vd): per amplitude A, R_eff = A / I_p with I_p the sine part of is(A sin theta) over one
# period on npp points (is interpolated linearly in vd). What the transient gives when the cell
# responds instantly; the curve must span +-A. Returns the list of R_eff.
proc dineg::bench::df_quasistatic {vs is amps {npp 256}} {
    if {[llength $vs] != [llength $is] || [llength $vs] < 2} { error "quasi-static: the DC curve's vd and current lists differ in length or hold fewer than 2 points" }
    for {set i 1} {$i < [llength $vs]} {incr i} {
        if {[lindex $vs $i] <= [lindex $vs $i-1]} { error "quasi-static: vd does not increase at [lindex $vs $i]" }
    }
    df_amps $amps "" "quasi-static: amplitude"
    if {-[lindex $amps end] < [lindex $vs 0] || [lindex $amps end] > [lindex $vs end]} {
        error "quasi-static: the DC curve [lindex $vs 0]..[lindex $vs end] V does not span +-[lindex $amps end] V"
    }
    set w [expr {2 * acos(-1) / $npp}]
    set out {}
    foreach a $amps {
        set ip 0.0
        for {set j 0} {$j < $npp} {incr j} {
            set x [lin_at $vs $is [expr {$a * sin($w * $j)}]]
            set ip [expr {$ip + $x * sin($w * $j)}]
        }
        set ip [expr {2.0 * $ip / $npp}]
        if {$ip == 0} { error "quasi-static: no fundamental at $a V" }
        lappend out [expr {$a / $ip}]
    }
    return $out
}

# The deck lines of one code's run at frequency f: alter the drive's frequency, one transient
# over the stair on the grid, the record written to df-c$c-f<f>.raw. k numbers the run's results.
proc dineg::bench::df_run_lines {f k npp total} {
    set dt [expr {1.0 / ($npp * $f)}]
    set tstop [expr {$total / double($f)}]
    set fn [format %g $f]
    return [join [list \
        "  alter Vfr dc=[format %.15g $f]" \
        "  tran [format %.15g $dt] [format %.15g $tstop] 0 [format %.15g $dt]" \
        "  let idt=(i(E2)-i(E1))/2" \
        "  let isup=-i(VDD)" \
        "  linearize idt isup" \
        "  let nsamp=length(time)" \
        "  echo \"@@RES nsamp_f${k}_c\$c \$&nsamp\"" \
        "  wrdata df-c{\$c}-f$fn.raw idt isup" \
        "  destroy all"] \n]
}

# The describing-function inputs of a point's options, checked: the variant's name, the codes
# (each once), the amplitudes (within the supply) and the frequencies (positive, each once as
# %g). Returns {codes amps freqs}.
proc dineg::bench::df_inputs {o} {
    variant_name [dict get $o variant]
    set cs [codes_unique [dict get $o codes]]
    set amps [df_amps [dict get $o amps] [dineg::kit::design vdd]]
    set fs [dict get $o freqs]
    if {![llength $fs]} { error "no frequency given" }
    foreach f $fs {
        if {![string is double -strict $f] || [regexp -nocase {nan|inf} $f] || $f <= 0} { error "frequency '$f' is not a positive number (Hz)" }
    }
    if {[llength [lsort -unique [lmap f $fs {format %g $f}]]] != [llength $fs]} { error "frequency list '$fs' names a frequency twice (as %g)" }
    return [list $cs $amps $fs]
}

proc dineg::bench::df {argv} {
    variable df_swing
    variable df_pct
    variable df_maxnonper
    set o [options [df_defaults] $argv]
    lassign [df_inputs $o] cs amps fs
    foreach {k lo} {npp 16 ramp 1 hold 2 meas 2} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < $lo || $v > 4096} { error "-$k '$v' is not an integer in $lo..4096" }
    }
    dict with o {}
    if {$meas > $hold} { error "-meas $meas periods exceed the -hold of $hold periods" }
    lassign [df_stair $amps $ramp $hold $meas] pwl wins total
    set runs {}; set k 0
    foreach f $fs { lappend runs [df_run_lines $f [incr k] $npp $total] }
    set deck [deck df $o [dict create CODES $cs ENVELOPE $pwl FREQ0 [format %.15g [lindex $fs 0]] \
        RUNS [join $runs \n] RAMP $ramp HOLD $hold MEAS $meas NPP $npp]]
    set dir [file dirname $deck]
    set want {}
    foreach c $cs { for {set k 1} {$k <= [llength $fs]} {incr k} { lappend want nsamp_f${k}_c$c } }
    set res [run $deck $want]
    set nsamp [expr {$total * $npp + 1}]
    set pi2 [expr {2 * acos(-1)}]
    # every run read and checked before any file is written or any figure recorded
    set tabs {}
    foreach c $cs {
        set k 0
        foreach f $fs {
            incr k
            set raw [file join $dir df-c$c-f[format %g $f].raw]
            if {[dict get $res nsamp_f${k}_c$c] != $nsamp} { error "$raw: linearize gave [dict get $res nsamp_f${k}_c$c] samples, the stair needs $nsamp" }
            lassign [df_raw $raw $nsamp [expr {1.0 / ($npp * $f)}]] ids isups
            set reffs {}; set ceffs {}; set sups {}; set nps {}
            foreach a $amps w $wins {
                lassign [df_fundamental $ids $isups $npp [expr {$w * $npp}] $meas] ip iq su np
                if {$ip == 0} { error "$raw: no in-phase fundamental at $a V peak" }
                lappend reffs [expr {$a / $ip}]
                lappend ceffs [expr {$iq / ($pi2 * $f * $a)}]
                lappend sups $su
                lappend nps $np
            }
            dict set tabs $c $f [list $amps $reffs $ceffs $sups $nps]
        }
    }
    set recs {}; set lines {}
    foreach c $cs {
        foreach f $fs {
            lassign [dict get $tabs $c $f] - reffs ceffs sups nps
            set fn [format %g $f]
            df_write [file join $dir df-c$c-f$fn.dat] $amps $reffs $ceffs $sups
            df_write_nonper [file join $dir dfper-c$c-f$fn.dat] $amps $nps
            file delete [file join $dir df-c$c-f$fn.raw]
            set t [ftag $f]
            set aper [df_periodic_upto $amps $nps $df_maxnonper]
            set nv [llength [lmap a $amps {expr {$a <= $aper ? $a : [continue]}}]]
            set a1 [expr {$nv ? [df_compress [lrange $amps 0 $nv-1] [lrange $reffs 0 $nv-1] $df_pct] : ""}]
            set beyond [expr {$a1 eq ""}]
            if {$beyond} { set a1 $aper }
            lappend recs [list reff0_c${c}_$t [lindex $reffs 0]] [list aper_c${c}_$t $aper] \
                [list a1pct_c${c}_$t $a1] [list isup0_c${c}_$t [lindex $sups 0]]
            set isw ""
            if {$df_swing >= [lindex $amps 0] && $df_swing <= [lindex $amps end]} {
                set isw [df_lin $amps $sups $df_swing]
                lappend recs [list isw_c${c}_$t $isw]
            }
            dict set res figures $c $f [dict create reff0 [lindex $reffs 0] ceff0 [lindex $ceffs 0] a1pct $a1 a1pct_beyond $beyond \
                isup0 [lindex $sups 0] isw $isw aper $aper nonper $nps]
            set bad [lmap a $amps np $nps {expr {$np > $df_maxnonper ? [format "%g V (%.3g %%)" $a $np] : [continue]}}]
            lappend lines [format "  code %2d  %5s  R_eff %10sohm  C_eff %6.1f fF at %g mV;  1 %% compression %s;  supply %.2f uA, %s at %g V%s" \
                $c $t [dineg::fmt_ohm [lindex $reffs 0]] [expr {[lindex $ceffs 0] * 1e15}] [expr {[lindex $amps 0] * 1e3}] \
                [expr {!$beyond ? [format "at %.4g V" $a1] : $aper == [lindex $amps end] ? "beyond the sweep's $aper V" : "beyond $aper V, the top of the periodic range"}] [expr {[lindex $sups 0] * 1e6}] \
                [expr {$isw eq "" ? "not swept" : [format "%.2f uA" [expr {$isw * 1e6}]]}] $df_swing \
                [expr {[llength $bad] ? "\n           not periodic at the drive's period (no describing function) at [join $bad {, }]" : ""}]]
        }
    }
    record df $o $recs
    puts "describing function [dict get $o view] [dict get $o corner] [dict get $o temp] C[expr {[dutof $o] eq "top" ? "" : ", core alone"}]:\
        [llength $amps] amplitudes [lindex $amps 0]..[lindex $amps end] V peak, $total periods per run ($ramp ramp + $hold held per step, the last $meas measured, $npp points per period)"
    puts [join $lines \n]
    return $res
}
