# Transient THD bench: THD of the differential current id = (i1 - i2)/2 at 250 mVpp
# differential and 1 MHz, from a coherent FFT computed in Tcl (tcl/fft.tcl) on the waveform
# the deck writes. Records thd, hd2 and hd3 (% of the fundamental). ngspice `fourier` on the
# same waveform in the same run gives thd_fourier, returned and printed beside it for the
# independent check (tests/test_5_thd.tcl holds the two together).

namespace eval dineg::bench {}

# vpp: differential peak-to-peak; nper: analysed periods; nsettle: periods dropped first;
# npp: samples per period. nper*npp must be a power of 2 (the radix-2 FFT).
# One period settles it and two are analysed: thd, hd2 and hd3 came out as after 3 settling and 8
# analysed periods (Release 2's settings) to 7 digits at all 15 corner x temperature points and
# at the extracted tt 27 C point, and the FFT against fourier check (tests/test_5_thd.tcl) holds
# at its points. No settling period changed THD by 3 % (ss 125 C); 512 samples per period (a 2 ns
# step) by 0.12 % (ff 27 C). Two periods are the fewest that leave the coherence gate a meaning:
# with one, every bin is a harmonic and nothing can leak.
proc dineg::bench::thd_defaults {} {
    return {code 8 vpp 0.25 freq 1e6 nper 2 nsettle 1 npp 1024}
}

proc dineg::bench::thd {argv} {
    set o [options [thd_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    foreach {k what} {vpp "differential amplitude (V peak-to-peak)" freq "frequency (Hz)"} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0} { error "$what '$v' is not a positive number" }
    }
    # beyond the supply the sources would drive the pins outside the rails
    if {[dict get $o vpp] > 2 * [dineg::kit::design vdd]} { error "differential amplitude '[dict get $o vpp]' Vpp exceeds twice the supply" }
    foreach k {nper nsettle npp} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < ($k eq "nsettle" ? 0 : 1)} { error "-$k '$v' is not [expr {$k eq "nsettle" ? "a whole number of periods" : "a positive integer"}]" }
    }
    set nper [dict get $o nper]; set npp [dict get $o npp]
    set nsamp [expr {$nper * $npp}]
    if {![dineg::fft::pow2 $nsamp]} { error "-nper $nper x -npp $npp = $nsamp samples is not a power of 2" }
    set f [dict get $o freq]
    set tstep [expr {1.0 / ($npp * $f)}]
    set tstart [expr {[dict get $o nsettle] / $f}]
    set tstop [expr {$tstart + $nper / $f - $tstep}]
    set wave thd-wave.txt
    set deck [deck thd $o [dict create CODE $code VPK [expr {[dict get $o vpp] / 2.0}] FREQ $f \
        NPER $nper NSETTLE [dict get $o nsettle] NPP $npp NSAMP $nsamp WAVE $wave \
        TSTEP [format %.15g $tstep] TSTART [format %.15g $tstart] TSTOP [format %.15g $tstop]]]
    # harmonics 2..9, as the spec row names them; the deck asks fourier for the same nine
    set hmax 9
    set want {nsamp thd_fourier}
    for {set h 1} {$h <= $hmax} {incr h} { lappend want fmag$h }
    set res [run $deck $want]
    set file [file join [file dirname $deck] $wave]
    if {[dict get $res nsamp] != $nsamp} {
        error "$deck: linearize gave [dict get $res nsamp] samples, expected $nsamp"
    }
    lassign [dineg::fft::read_wave $file] ts vs
    if {[llength $vs] != $nsamp} { error "waveform file '$file': [llength $vs] samples, expected $nsamp" }
    # the FFT is coherent only if the record is the uniform grid of exactly nper periods
    dineg::fft::check_grid $ts $tstart $tstep "waveform file '$file'"
    set r [dineg::fft::thd_coherent $vs $nper $hmax "waveform file '$file'"]
    lassign [dict get $r hd] hd2 hd3
    set thd [dict get $r thd]
    record thd $o [list [list thd $thd] [list hd2 $hd2] [list hd3 $hd3]]
    dict set res thd $thd; dict set res hd2 $hd2; dict set res hd3 $hd3
    dict set res a1 [dict get $r a1]; dict set res leak [dict get $r leak]; dict set res wave $file
    # fourier's harmonics in % of its fundamental, for the check against the FFT's
    set f1 [dict get $res fmag1]
    dict set res hd_fourier [lmap h {2 3 4 5 6 7 8 9} {expr {100.0 * [dict get $res fmag$h] / $f1}}]
    dict set res hd [dict get $r hd]
    set tf [dict get $res thd_fourier]
    puts [format "THD %s %s %s C: code %d, %g mVpp, %g MHz: THD %.5f %%  (HD2 %.5f %%, HD3 %.5f %%), fundamental %.4f uA, leakage %.2g" \
        [dict get $o view] [dict get $o corner] [dict get $o temp] $code [expr {[dict get $o vpp] * 1e3}] \
        [expr {$f / 1e6}] $thd $hd2 $hd3 [expr {[dict get $r a1] * 1e6}] [dict get $r leak]]
    puts [format "  ngspice fourier on the same waveform: THD %.5f %% (%+.3f %% relative), HD3 %.5f %%" $tf [expr {($thd / $tf - 1) * 100}] [lindex [dict get $res hd_fourier] 1]]
    return $res
}
