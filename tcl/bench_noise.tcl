# Noise bench: the short-circuit differential noise current in_d of the cell at V1/V2 held by
# ideal sources, and the noise voltage it makes through |Z12| (method in benches/noise.spice).
# Records noise (vn at freq, nV/rtHz; spec row noise) and noise_in (in_d at freq, pA/rtHz).
# The deck's AC run gives |Z12| at the same points: vn = in_d * |Z12| is checked here, so a
# .noise whose input referral went astray never leaves a figure behind.

namespace eval dineg::bench {}

# freq: the frequency of the figures; the sweep fstart..fstop at ppd per decade brackets it.
proc dineg::bench::noise_defaults {} { return {code 8 freq 1e6 ppd 10 fstart 1e4 fstop 1e8} }

# Read noise.dat (header, then frequency in_d vn |Z12| per line). Returns {fs ins vns zs}.
proc dineg::bench::noise_read {file npoints} {
    return [freq_table $file noise {frequency in_d vn |Z12|} $npoints 1]
}

proc dineg::bench::noise {argv} {
    set o [options [noise_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    set ppd [dict get $o ppd]
    if {![string is integer -strict $ppd] || $ppd < 1 || $ppd > 1000} { error "points per decade '$ppd' is not an integer in 1..1000" }
    foreach k {freq fstart fstop} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0} { error "-$k '$v' is not a positive frequency (Hz)" }
    }
    set f [dict get $o freq]
    if {$f < [dict get $o fstart] || $f > [dict get $o fstop]} {
        error "noise frequency $f Hz lies outside the sweep [dict get $o fstart]..[dict get $o fstop] Hz"
    }
    set deck [deck noise $o [dict create CODE $code PPD $ppd FSTART [dict get $o fstart] FSTOP [dict get $o fstop]]]
    set res [run $deck {npoints nac}]
    set np [expr {int([dict get $res npoints])}]
    if {[dict get $res nac] != $np} { error "$deck: the AC run made [dict get $res nac] points, the noise run $np" }
    lassign [noise_read [file join [file dirname $deck] noise.dat] $np] fs ins vns zs
    # interpolate the log of each density in log f: exact at a grid point, smooth between
    set at {}
    foreach k {in vn z} ys [list $ins $vns $zs] {
        dict set at $k [expr {exp([ac_at $fs [lmap y $ys {expr {log($y)}}] $f])}]
    }
    set in [dict get $at in]; set vn [dict get $at vn]; set z [dict get $at z]
    # the .noise input referral against in_d * |Z12| from the AC run
    set dev [expr {$vn / ($in * $z) - 1}]
    if {abs($dev) > 1e-3} {
        error "$deck: inoise [format %.4g $vn] V/rtHz differs from onoise * |Z12| = [format %.4g [expr {$in * $z}]] by [format %+.2g [expr {100 * $dev}]]%"
    }
    set noise [expr {$vn * 1e9}]
    set noise_in [expr {$in * 1e12}]
    record noise $o [list [list noise $noise] [list noise_in $noise_in]]
    foreach k {noise noise_in} { dict set res $k [set $k] }
    dict set res z12 $z; dict set res fs $fs; dict set res ins $ins
    puts [format "noise %s %s %s C code %d at %s Hz: in_d %.4f pA/rtHz, |Z12| %sohm, vn %.3f nV/rtHz" \
        [dict get $o view] [dict get $o corner] [dict get $o temp] $code [format %g $f] $noise_in \
        [dineg::fmt_ohm $z] $noise]
    return $res
}
