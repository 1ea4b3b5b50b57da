# Y12 bench: the differential admittance Y12 = id/vd (id = (i1 - i2)/2, vd = V1 - V2) against
# frequency, per DAC code, from one deck per point (benches/yac.spice) that loops over the codes
# with a fresh op each, and the DC current each port sources at vd = 0.
#   tclsh tcl/flow.tcl yac -view sch -corner tt -temp 27 [-codes {1 2 .. 15}] [-ppd 40] [-variant name]
# Writes, in its run folder runs/yac-<view>-<corner>-<temp>[-variant] (yac_dir), one file per code
# y12-c<code>.dat: the header "frequency re_y12 im_y12", then Hz, S, S from 100 kHz to 2 GHz. The
# files are written only after every code's sweep was read and checked, so a run that fails leaves
# none that looks valid.
# Records per code c (runs/meas/yac-<...>.tsv):
#   gneg_c<c>_<F>, ccell_c<c>_<F>  -Re Y12 (S) and Im Y12/(2 pi f) (F) at F = 1M 10M 20M 50M 100M
#                                  200M (the tag is the frequency in MHz, ftag), interpolated
#                                  linearly in log f. An LC tank of parallel resistance Rp starts at
#                                  f when Rp > Rp_min = 1/gneg; gneg <= 0 means the cell is lossy there
#   f2x_c<c>    (MHz) the lowest frequency where Rp_min = -1/Re Y12 has doubled from its 100 kHz
#               value, counted on the negative conductance -Re Y12 falling to half its 100 kHz value
#               (finite where Re Y12 passes through zero, where Rp_min jumps from +inf to negative;
#               the conductance passes half before it reaches zero, so f2x <= fzero)
#   fzero_c<c>  (MHz) the lowest frequency where Re Y12 reaches zero: the cell turns lossy
#               Both interpolated linearly in log f between the sweep's points. Not reached within
#               the sweep: the sweep's top (2000 MHz) is recorded, a lower bound, and the printed
#               line says "beyond". A code whose Re Y12 is already >= 0 at 100 kHz (not a negative
#               resistor there) records both at the sweep's bottom, 0.1 MHz.
#   yac_i1_c<c>, yac_i2_c<c>  (A) the DC current the cell sources out of V1 and out of V2 at the op
#               (V1 = V2 = Vcm): the common-mode current the user's bias must sink
#   yac_r12_c<c>  (ohm) 1/Re Y12 at 100 kHz, the cross-check against the I-V bench's R12 (named apart
#               from the iv bench's r12_c<c>, another record of the same point)
# Cost at tt 27 C, all 15 codes: about 7 s on one core, half of it the op per code that gives the
# port currents (the ac analysis solves the same op again: both start from zero under noopiter).

namespace eval dineg::bench {
    # the sweep: 100 kHz, the reference of R12 and of f2x, to 2 GHz
    variable yac_fstart 1e5
    variable yac_fstop 2e9
    # the frequencies the records name (Hz)
    variable yac_freqs {1e6 1e7 2e7 5e7 1e8 2e8}
}

proc dineg::bench::yac_defaults {} {
    return {codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} ppd 40 variant ""}
}

# The record tag of a frequency f (Hz): its value in MHz as %g and M (1M, 20M, 0.5M, 2000M).
proc dineg::bench::ftag {f} {
    if {![string is double -strict $f] || $f <= 0} { error "frequency '$f' is not a positive number (Hz)" }
    return [format %gM [expr {$f / 1e6}]]
}

# A bench's variant name, checked: it becomes part of a folder and record file name.
proc dineg::bench::variant_name {v} {
    if {$v ne "" && ![regexp {^[A-Za-z0-9_]+$} $v]} {
        error "variant '$v' is not a name of letters, digits and _"
    }
    return $v
}

# A list of codes, each checked, none twice.
proc dineg::bench::codes_unique {codes} {
    set cs [codes $codes]
    if {[llength [lsort -unique -integer $cs]] != [llength $cs]} { error "code list '$codes' names a code twice" }
    return $cs
}

# A point's options as tag wants them: the options parser's, or a dict of view corner temp
# [variant] [dut] [law] built by a caller (the oscillator bench), the rest the defaults.
proc dineg::bench::point_opts {o} {
    foreach k {view corner temp} { if {![dict exists $o $k]} { error "point '$o' names no $k" } }
    return [dict merge {dut top law ref variant ""} $o]
}

# The run folder of a point of the Y12 bench (o: see point_opts), and the file of one code there.
proc dineg::bench::yac_dir {o} { return [dineg::runs [tag yac [point_opts $o]]] }
proc dineg::bench::yac_file {o code} { return [file join [yac_dir $o] y12-c[dineg::kit::code $code].dat] }

# Read an admittance file of an ac sweep (header cols, then Hz S S; what names it in errors: Y12,
# Ycm; npoints: the count the run made, when known). Every value is checked (freq_table), the
# frequencies positive and increasing, two points at least. Returns {fs res ims}.
proc dineg::bench::admittance_read {file what cols {npoints ""}} {
    set cols [freq_table $file $what $cols $npoints]
    set fs [lindex $cols 0]
    if {[llength $fs] < 2} { error "$what file '$file' holds fewer than 2 points" }
    if {[lindex $fs 0] <= 0} { error "$what file '$file': frequency [lindex $fs 0] is not positive" }
    return $cols
}

# Read a Y12 file (header "frequency re_y12 im_y12"): admittance_read's {fs res ims}.
proc dineg::bench::yac_read {file {npoints ""}} { return [admittance_read $file Y12 {frequency re_y12 im_y12} $npoints] }

# -Re Y12 and Im Y12/(2 pi f) at f from the lists of a Y12 file, each linearly interpolated in
# log f; f outside the sweep is an error. Returns a dict {gneg S ccell F}.
proc dineg::bench::yac_interp {fs res ims f} {
    if {![string is double -strict $f] || $f <= 0} { error "frequency '$f' is not a positive number (Hz)" }
    set pi2 [expr {2 * acos(-1)}]
    set cs [lmap x $fs y $ims {expr {$y / ($pi2 * $x)}}]
    return [dict create gneg [expr {-[ac_at $fs $res $f]}] ccell [ac_at $fs $cs $f]]
}

# -Re Y12 (S) and the cell's capacitance Im Y12/(2 pi f) (F) at frequency f (Hz) from a Y12 file.
proc dineg::bench::yac_at {file f} {
    if {![string is double -strict $f] || $f <= 0} { error "frequency '$f' is not a positive number (Hz)" }
    lassign [yac_read $file] fs res ims
    if {$f < [lindex $fs 0] || $f > [lindex $fs end]} {
        error "Y12 file '$file': $f Hz is outside its sweep [format %g [lindex $fs 0]]..[format %g [lindex $fs end]] Hz"
    }
    return [yac_interp $fs $res $ims $f]
}

# The lowest frequency where ys falls to level or below, linearly interpolated in log f between
# the two points around it: fs[0] when ys[0] already is at or below level, "" when no point of the
# sweep is. fs increasing and positive, ys numbers, of the same length.
proc dineg::bench::yac_cross {fs ys level} {
    if {[llength $fs] != [llength $ys] || ![llength $fs]} { error "crossing: frequency and value lists differ in length or are empty" }
    foreach v [concat $fs $ys [list $level]] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "crossing: '$v' is not a number" }
    }
    if {[lindex $ys 0] <= $level} { return [lindex $fs 0] }
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set y1 [lindex $ys $i]
        if {$y1 <= $level} {
            set f0 [lindex $fs $i-1]; set f1 [lindex $fs $i]; set y0 [lindex $ys $i-1]
            if {$f1 <= $f0 || $f0 <= 0} { error "crossing: frequencies $f0, $f1 do not increase" }
            return [expr {exp(log($f0) + ($level - $y0) / ($y1 - $y0) * (log($f1) - log($f0)))}]
        }
    }
    return ""
}

# The figures of one code's sweep (fs res ims, fs[0] the 100 kHz reference): a dict
#   r12 (ohm), g0 (-Re Y12 at the reference, S), f2x, fzero (Hz, the convention above), f2x_beyond,
#   fzero_beyond (1 when not reached within the sweep: the value is then the sweep's top),
#   at: per frequency of yac_freqs, {gneg ccell}.
proc dineg::bench::yac_figures {fs res ims} {
    variable yac_freqs
    set re0 [lindex $res 0]
    if {$re0 == 0} { error "Re Y12 at [format %g [lindex $fs 0]] Hz is exactly 0: R12 is infinite" }
    set g0 [expr {-$re0}]
    set gs [lmap r $res {expr {-$r}}]
    set out [dict create r12 [expr {1.0 / $re0}] g0 $g0]
    if {$g0 > 0} {
        set fz [yac_cross $fs $gs 0.0]
        set f2 [yac_cross $fs $gs [expr {$g0 / 2.0}]]
    } else {
        set fz [lindex $fs 0]; set f2 [lindex $fs 0]
    }
    foreach k {f2x fzero} v [list $f2 $fz] {
        dict set out ${k}_beyond [expr {$v eq ""}]
        dict set out $k [expr {$v eq "" ? [lindex $fs end] : $v}]
    }
    foreach f $yac_freqs { dict set out at $f [yac_interp $fs $res $ims $f] }
    return $out
}

# Write a Y12 file from checked lists.
proc dineg::bench::yac_write {file fs res ims} {
    set fh [open $file.tmp w]
    puts $fh "frequency re_y12 im_y12"
    foreach f $fs r $res i $ims { puts $fh [format "%.10g %.10g %.10g" $f $r $i] }
    close $fh
    file rename -force $file.tmp $file
}

proc dineg::bench::yac {argv} {
    variable yac_fstart
    variable yac_fstop
    variable yac_freqs
    set o [options [yac_defaults] $argv]
    variant_name [dict get $o variant]
    set cs [codes_unique [dict get $o codes]]
    set ppd [dict get $o ppd]
    if {![string is integer -strict $ppd] || $ppd < 20 || $ppd > 1000} { error "points per decade '$ppd' is not an integer in 20..1000" }
    set deck [deck yac $o [dict create CODES $cs PPD $ppd FSTART $yac_fstart FSTOP $yac_fstop]]
    set dir [file dirname $deck]
    set want {}
    foreach c $cs { lappend want icm1_c$c icm2_c$c npoints_c$c }
    set res [run $deck $want]
    # every code read and checked before any file is written or any figure recorded
    set tabs {}; set figs {}
    foreach c $cs {
        set raw [file join $dir y12-c$c.raw]
        set t [yac_read $raw [expr {int([dict get $res npoints_c$c])}]]
        lassign $t fs
        if {abs([lindex $fs 0] / $yac_fstart - 1) > 1e-6 || abs([lindex $fs end] / $yac_fstop - 1) > 1e-6} {
            error "Y12 file '$raw': sweep [lindex $fs 0]..[lindex $fs end] Hz, the deck asked for $yac_fstart..$yac_fstop Hz"
        }
        dict set tabs $c $t
        dict set figs $c [yac_figures {*}$t]
    }
    set recs {}
    foreach c $cs {
        yac_write [file join $dir y12-c$c.dat] {*}[dict get $tabs $c]
        file delete [file join $dir y12-c$c.raw]
        set g [dict get $figs $c]
        foreach f $yac_freqs {
            lappend recs [list gneg_c${c}_[ftag $f] [dict get $g at $f gneg]] [list ccell_c${c}_[ftag $f] [dict get $g at $f ccell]]
        }
        lappend recs [list f2x_c$c [expr {[dict get $g f2x] / 1e6}]] [list fzero_c$c [expr {[dict get $g fzero] / 1e6}]] \
            [list yac_i1_c$c [dict get $res icm1_c$c]] [list yac_i2_c$c [dict get $res icm2_c$c]] [list yac_r12_c$c [dict get $g r12]]
        dict set res figures $c $g
    }
    record yac $o $recs
    set top [format %g [expr {[lindex [dict get $tabs [lindex $cs 0]] 0 end] / 1e6}]]
    puts "Y12 [dict get $o view] [dict get $o corner] [dict get $o temp] C[expr {[dutof $o] eq "top" ? "" : ", core alone"}]\
        ([llength [lindex [dict get $tabs [lindex $cs 0]] 0]] points, 0.1..$top MHz): -Re Y12 (uS) / C (fF) at [join [lmap f $yac_freqs {ftag $f}] {, }]"
    foreach c $cs {
        set g [dict get $figs $c]
        set fx {}
        foreach k {f2x fzero} {
            set v [expr {[dict get $g $k] / 1e6}]
            lappend fx [expr {[dict get $g ${k}_beyond] ? "beyond $top MHz" : [format "%.4g MHz" $v]}]
        }
        puts [format "  code %2d  R12(100k) %10sohm  f2x %s  fzero %s  sources %+.4f uA at V1, %+.4f uA at V2%s" $c \
            [dineg::fmt_ohm [dict get $g r12]] {*}$fx [expr {[dict get $res icm1_c$c] * 1e6}] [expr {[dict get $res icm2_c$c] * 1e6}] \
            [expr {[dict get $g g0] > 0 ? "" : "  (not a negative resistor at 100 kHz)"}]]
        puts "           [join [lmap f $yac_freqs {format %.2f/%.1f [expr {[dict get $g at $f gneg] * 1e6}] [expr {[dict get $g at $f ccell] * 1e15}]}] {  }]"
    }
    return $res
}
