# fft.tcl: a radix-2 FFT in plain Tcl and the coherent THD the thd bench reports.
# Coherent means the record holds an integer number of periods of the fundamental, so each
# harmonic h falls exactly on bin h*nper and no window is needed: the harmonic amplitudes are
# read straight from their bins. Whether the record really is coherent is measured, not
# assumed: the energy outside the harmonic bins (leakage) is returned, and above a limit the
# record is rejected, since a non-integer number of periods smears the fundamental over its
# neighbours and the harmonics read from their bins are then wrong.

namespace eval dineg::fft {
    # leakage above which a record is not coherent, relative to the fundamental. A coherent
    # transient on a fine grid leaves far less (interpolation error only); a window half a period
    # off leaves tens of %. 1e-3 is a tenth of the 1 % THD limit, so a record that passes has
    # at most a tenth of the limit misplaced off the harmonic bins.
    variable maxleak 1e-3
}

# Is n a power of 2 (and at least 2)?
proc dineg::fft::pow2 {n} {
    return [expr {$n >= 2 && ($n & ($n - 1)) == 0}]
}

# In-place iterative radix-2 decimation-in-time FFT. re, im: lists of equal power-of-2
# length. Returns {re im} of X_k = sum_n x_n exp(-2 pi i k n / N).
proc dineg::fft::fft {re {im ""}} {
    set n [llength $re]
    if {![pow2 $n]} { error "FFT length $n is not a power of 2" }
    if {$im eq ""} { set im [lrepeat $n 0.0] }
    if {[llength $im] != $n} { error "FFT: real and imaginary parts differ in length ([llength $re] and [llength $im])" }
    # bit-reversal permutation
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        incr j $k
    }
    # twiddles once, from the full circle, so no error accumulates by recurrence
    set pi [expr {acos(-1.0)}]
    set half [expr {$n / 2}]
    set wr {}; set wi {}
    for {set k 0} {$k < $half} {incr k} {
        lappend wr [expr {cos(2.0 * $pi * $k / $n)}]
        lappend wi [expr {-sin(2.0 * $pi * $k / $n)}]
    }
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set h [expr {$len / 2}]
        set stride [expr {$n / $len}]
        for {set s 0} {$s < $n} {incr s $len} {
            for {set k 0} {$k < $h} {incr k} {
                set a [expr {$s + $k}]; set b [expr {$a + $h}]
                set c [lindex $wr [expr {$k * $stride}]]; set d [lindex $wi [expr {$k * $stride}]]
                set br [lindex $re $b]; set bi [lindex $im $b]
                set tr [expr {$br * $c - $bi * $d}]
                set ti [expr {$br * $d + $bi * $c}]
                set ar [lindex $re $a]; set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]; lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]; lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# THD of a coherent record. samples: the values over exactly nper periods; the fundamental
# is at bin nper, harmonic h at bin h*nper; THD over harmonics 2..hmax.
# Returns a dict: thd (% of the fundamental), a1 (amplitude of the fundamental), amp (list of
# amplitudes of harmonics 1..hmax), hd (list of % of the fundamental, harmonics 2..hmax),
# leak (rms of every bin that is no harmonic of the fundamental nor DC, over a1).
# name: what the samples are, for the error messages.
proc dineg::fft::thd {samples nper {hmax 9} {name "samples"}} {
    variable maxleak
    set n [llength $samples]
    if {!$n} { error "$name: no samples" }
    if {![string is integer -strict $nper] || $nper < 1} { error "$name: number of periods '$nper' is not a positive integer" }
    if {![string is integer -strict $hmax] || $hmax < 2} { error "$name: highest harmonic '$hmax' is not an integer of 2 or more" }
    if {![pow2 $n]} { error "$name: sample count $n is not a power of 2" }
    # harmonic hmax must lie below Nyquist (bin N/2 holds cos only, and folds)
    if {$n <= 2 * $hmax * $nper} {
        error "$name: $n samples are too few for harmonic $hmax of $nper periods (need more than [expr {2 * $hmax * $nper}])"
    }
    set i 0
    foreach v $samples {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "$name: sample $i '$v' is not a number"
        }
        incr i
    }
    lassign [fft $samples] re im
    set half [expr {$n / 2}]
    # one-sided amplitude of bin k (0 < k < N/2): 2|X_k|/N
    set amp {}
    for {set h 1} {$h <= $hmax} {incr h} {
        set k [expr {$h * $nper}]
        lappend amp [expr {2.0 * hypot([lindex $re $k], [lindex $im $k]) / $n}]
    }
    set a1 [lindex $amp 0]
    if {$a1 <= 0} { error "$name: no fundamental at bin $nper" }
    set s 0.0; set hd {}
    foreach a [lrange $amp 1 end] {
        set s [expr {$s + $a * $a}]
        lappend hd [expr {100.0 * $a / $a1}]
    }
    # leakage: every bin off the harmonic comb; bins on it above hmax are harmonics too
    set l 0.0
    for {set k 1} {$k < $half} {incr k} {
        if {$k % $nper == 0} continue
        set m [expr {2.0 * hypot([lindex $re $k], [lindex $im $k]) / $n}]
        set l [expr {$l + $m * $m}]
    }
    set leak [expr {sqrt($l) / $a1}]
    return [dict create thd [expr {100.0 * sqrt($s) / $a1}] a1 $a1 amp $amp hd $hd leak $leak \
        coherent [expr {$leak <= $maxleak}]]
}

# The same, but a record that is not coherent is an error rather than a flag.
proc dineg::fft::thd_coherent {samples nper {hmax 9} {name "samples"}} {
    variable maxleak
    set r [thd $samples $nper $hmax $name]
    if {![dict get $r coherent]} {
        error [format "%s: not coherent: %.3g of the fundamental lies off the harmonic bins (limit %g); the record is not %d whole periods" \
            $name [dict get $r leak] $maxleak $nper]
    }
    return $r
}

# A waveform file as ngspice wrdata writes it: lines "time value". Returns {times values}.
# Empty files, lines of another shape and non-numbers are errors naming the file and line.
proc dineg::fft::read_wave {file} {
    if {![file readable $file]} { error "waveform file '$file' is missing or not readable" }
    set fh [open $file]; set text [read $fh]; close $fh
    set ts {}; set vs {}; set ln 0
    foreach l [split $text \n] {
        incr ln
        if {[string trim $l] eq ""} continue
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] != 2} { error "waveform file '$file' line $ln: [llength $f] fields, expected 2 (time value): '$l'" }
        foreach x $f {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "waveform file '$file' line $ln: '$x' is not a number"
            }
        }
        lappend ts [lindex $f 0]; lappend vs [lindex $f 1]
    }
    if {![llength $ts]} { error "waveform file '$file' is empty" }
    return [list $ts $vs]
}

# Check that times are a uniform grid of step dt starting at t0, within 1e-6 of a step.
proc dineg::fft::check_grid {times t0 dt name} {
    set i 0
    foreach t $times {
        if {abs($t - ($t0 + $i * $dt)) > 1e-6 * $dt} {
            error [format "%s: sample %d at t=%.9g is off the uniform grid (expected %.9g, step %.6g)" $name $i $t [expr {$t0 + $i * $dt}] $dt]
        }
        incr i
    }
}
