# Start-up bench: the top cell's I0 at one code after a supply ramp, 0 -> VDD in -tramp seconds
# (benches/startup.spice). The time until I0 stays within 1 % of its settled value, counted from
# the start of the ramp, is the reference's start-up time; the settled value is the operating
# point at full supply, and the waveform's last sample must land on it (within 1 %): a reference
# that stays off, or settles elsewhere, fails the bench.
#   tclsh tcl/flow.tcl startup -corner tt -temp 27 [-tramp 1e-6] [-code 8]
# Records: ref_startup (us, the spec's stretch row) for the ramp of 1 us, startup_<tramp in us>us
# for any other ramp (e.g. startup_100us), i0_final (uA). Files: i0.dat (time, I0, VDD) in the
# run folder, for the datasheet plot.
# Time resolution: the figure is read on the transient's own time points, at most tstep apart
# (min(tramp/200, window/4000): 5 ns for the 1 us ramp, 35 ns for the 100 us ramp of the test).
# Only the settling needs that grid: the run is two transients in one ngspice process, both from
# the same zero state, a fine one (largest step tstep) over the ramp and startup_fine after it,
# which holds the figure, and a coarse one (largest step startup_coarse x tstep) over the whole
# window, whose points after the fine one's end complete i0.dat and must stay in the band to the
# end. ngspice cannot lengthen its largest step within one transient (breakpoints every tstep
# would cut each step to a tenth after every breakpoint: 7198 points where the fine grid takes
# 4211). The figure is the one a fine run over the whole window gives, as long as the fine
# transient has settled before its end and the coarse one stays in the band after it; when
# either fails, the point runs again fine over the whole window (the Release 2 deck).

namespace eval dineg::bench {
    # the ramp the spec row is measured with (s), and the settle band
    variable startup_ramp 1e-6
    variable startup_band 0.01
    # the fine transient's length after the ramp (s): I0 settles within 2.5 us of the ramp's end
    # at every named corner and temperature (3.50 us from the ramp's start at worst, fs -40 C),
    # within 2.7 us at every corner triple; the largest step of the coarse transient, in fine steps
    variable startup_fine 7e-6
    variable startup_coarse 20
}

proc dineg::bench::startup_defaults {} { return {code 8 tramp 1e-6 tsettle 20e-6} }

# The settle time of a waveform: the first time from which every later sample stays within
# band x final of final. ts, is: times and values. Returns -1 when even the last sample is outside.
proc dineg::bench::settle_time {ts is final band} {
    set tol [expr {abs($final) * $band}]
    set t -1
    for {set k [expr {[llength $is] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $is $k] - $final) > $tol} { break }
        set t [lindex $ts $k]
    }
    return $t
}

# The judgement of one waveform: the settled value (the op at full supply) must be positive and
# the last sample within the band of it, else the reference did not start (at, the point's name
# for the message). Returns the settle time (s) from the start of the ramp.
proc dineg::bench::startup_judge {ts is final at} {
    variable startup_band
    if {![llength $is] || [llength $ts] != [llength $is]} { error "startup: the waveform at $at is empty or ragged" }
    if {$final <= 0} { error "startup: the settled I0 at full supply is [format %.3g $final] A: the reference is off at $at" }
    set last [lindex $is end]
    if {abs($last / $final - 1) > $startup_band} {
        error [format "startup: at %s the reference did not start: I0 is %.4g uA at %.3g us, the settled value %.4g uA" \
            $at [expr {$last * 1e6}] [expr {[lindex $ts end] * 1e6}] [expr {$final * 1e6}]]
    }
    return [settle_time $ts $is $final $startup_band]
}

# The control lines of the transients: per transient {tstep tstop tmax file name}, each from the
# zero state (the operating point at VDD = 0), I0 and VDD written to file, its point count echoed
# as npoints[_<name>].
proc dineg::bench::startup_trans {trans} {
    set o {}
    foreach tr $trans {
        lassign $tr step stop tmax file name
        lappend o "tran [format %.6g $step] [format %.9g $stop] 0 [format %.6g $tmax]" "let i0t=i(v.xdut.vpi0)" \
            "wrdata $file i0t v(VDD)" "let npts=length(time)" "echo \"@@RES npoints[expr {$name eq "" ? "" : "_$name"}] \$&npts\""
    }
    return [join $o \n]
}

# i0.dat of a two-transient run in dir: the fine transient's points up to its end tfine, then the
# coarse one's after it. Written only when the fine transient has settled (its last point within
# the band of final, the op) and the coarse one stays in the band after tfine: then the settle
# time of i0.dat is the fine transient's, the one a fine run over the whole window gives. Returns
# {1 ""} or {0 <why not>}.
proc dineg::bench::startup_join {dir tfine final} {
    variable startup_band
    lassign [freq_table [file join $dir i0_fine.dat] "start-up waveform (fine)" {time i0 time2 vdd}] ft fi - fv
    lassign [freq_table [file join $dir i0_coarse.dat] "start-up waveform (coarse)" {time i0 time2 vdd}] ct ci - cv
    if {$final <= 0} { return [list 0 "the settled I0 is [format %.3g $final] A"] }
    if {abs([lindex $ft end] - $tfine) > 1e-6 * $tfine} { return [list 0 [format "the fine transient stopped at %.4g us" [expr {[lindex $ft end] * 1e6}]]] }
    if {[settle_time $ft $fi $final $startup_band] < 0} {
        return [list 0 [format "I0 has not settled at the fine transient's end (%.4g us)" [expr {$tfine * 1e6}]]]
    }
    set rows {}
    foreach t $ft i $fi v $fv { lappend rows [format " %.10e  %.10e  %.10e  %.10e " $t $i $t $v] }
    set n 0
    foreach t $ct i $ci v $cv {
        if {$t <= $tfine * (1 + 1e-9)} continue
        if {abs($i - $final) > abs($final) * $startup_band} {
            return [list 0 [format "the coarse transient leaves the band at %.4g us, after the fine one's end" [expr {$t * 1e6}]]]
        }
        lappend rows [format " %.10e  %.10e  %.10e  %.10e " $t $i $t $v]
        incr n
    }
    if {!$n} { return [list 0 "the coarse transient has no point after the fine one's end"] }
    set fh [open [file join $dir i0.dat] w]; puts $fh [join $rows \n]; close $fh
    return [list 1 ""]
}

# the bit sources of a code at start-up: a set bit follows VDD, a clear one is grounded
proc dineg::bench::startup_bits {code} {
    set o {}
    for {set i 0} {$i < 4} {incr i} {
        if {($code >> $i) & 1} { lappend o "EB$i B$i 0 VDD 0 1" } else { lappend o "VB$i B$i 0 0" }
    }
    return [join $o \n]
}

proc dineg::bench::startup {argv} {
    variable startup_ramp; variable startup_band; variable startup_fine; variable startup_coarse
    set o [options [startup_defaults] $argv]
    if {[dutof $o] ne "top"} { error "startup: the start-up of the reference needs the top cell (-dut top)" }
    if {[dict get $o view] eq "va"} { error "startup: the Verilog-A view has no start-up to show (use -view sch or pex)" }
    set code [dineg::kit::code [dict get $o code]]
    if {$code == 0} { error "startup: code 0 sinks no I0 to watch; give a code in 1..15" }
    foreach k {tramp tsettle} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0 || $v > 1e-3} { error "startup: -$k '$v' is not a time in (0, 1 ms]" }
    }
    set tramp [dict get $o tramp]
    set tstop [expr {$tramp + [dict get $o tsettle]}]
    # a count bounds the run: 4000 steps over the ramp and the settling window at most
    set tstep [expr {min($tramp / 200.0, $tstop / 4000.0)}]
    set tag [expr {abs($tramp - $startup_ramp) < 1e-12 ? "ref_startup" : "startup_[format %g [expr {$tramp * 1e6}]]us"}]
    if {$tag ne "ref_startup"} { dict set o variant ramp[format %g [expr {$tramp * 1e6}]]us }
    set tfine [expr {min($tstop, $tramp + $startup_fine)}]
    set fields [dict create CODE $code BITS [startup_bits $code] TRAMP $tramp \
        VCMFRAC [expr {[dineg::kit::design vcm] / [dineg::kit::design vdd]}]]
    set at "[dict get $o corner] [dict get $o temp] C"
    set res ""
    # the split only where the fine part is the lesser half of the window (the 1 us ramp: 8 of
    # 21 us; the 100 us ramp's 107 of 140 us would save little)
    if {$tfine < $tstop / 2} {
        # the fine transient over the settling, the coarse one over the whole window; a coarse
        # transient that ngspice cannot finish (seen: the slow ramp at -40 C, "timestep too
        # small" with the larger step) falls back as a failed join does
        set deck [deck startup $o [dict merge $fields [dict create TRANS [startup_trans [list \
            [list $tstep $tfine $tstep i0_fine.dat fine] [list $tstep $tstop [expr {$startup_coarse * $tstep}] i0_coarse.dat coarse]]]]]]
        if {[catch {run $deck {i0_dc npoints_fine npoints_coarse}} res]} {
            set ok 0; set why "the two transients did not run ([lindex [split $res \n] 0])"
        } else {
            lassign [startup_join [file dirname $deck] $tfine [dict get $res i0_dc]] ok why
        }
        if {!$ok} {
            puts "start-up $at: $why: run again fine over the whole window"
            set res ""
        }
    }
    if {$res eq ""} {
        set deck [deck startup $o [dict merge $fields [dict create TRANS [startup_trans [list [list $tstep $tstop $tstep i0.dat ""]]]]]]
        set res [run $deck {i0_dc npoints}]
    }
    set dir [file dirname $deck]
    lassign [freq_table [file join $dir i0.dat] "start-up waveform" {time i0 time2 vdd}] ts is - vs
    set t [startup_judge $ts $is [dict get $res i0_dc] $at]
    set final [dict get $res i0_dc]
    set us [expr {$t * 1e6}]
    record startup $o [list [list $tag $us] [list i0_final [expr {$final * 1e6}]]]
    puts [format "start-up %s %s %s C, code %d, VDD ramp %g us: I0 within 1 %% of %.4f uA after %.3f us (from the ramp start)" \
        [dict get $o view] [dict get $o corner] [dict get $o temp] $code [expr {$tramp * 1e6}] [expr {$final * 1e6}] $us]
    return [dict create settle $us final $final]
}
