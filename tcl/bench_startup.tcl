# Start-up bench: the top cell's I0 at one code after a supply ramp, 0 -> VDD in -tramp seconds
# (benches/startup.spice). The time until I0 stays within 1 % of its settled value, counted from
# the start of the ramp, is the reference's start-up time; the settled value is the operating
# point at full supply, and the waveform's last sample must land on it (within 1 %): a reference
# that stays off, or settles elsewhere, fails the bench.
#   tclsh tcl/flow.tcl startup -corner tt -temp 27 [-tramp 1e-6] [-code 8]
# Records: ref_startup (us, the spec's stretch row) for the ramp of 1 us, startup_<tramp in us>us
# for any other ramp (e.g. startup_100us), i0_final (uA). Files: i0.dat (time, I0, VDD) in the
# run folder, for the datasheet plot.

namespace eval dineg::bench {
    # the ramp the spec row is measured with (s), and the settle band
    variable startup_ramp 1e-6
    variable startup_band 0.01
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

# the bit sources of a code at start-up: a set bit follows VDD, a clear one is grounded
proc dineg::bench::startup_bits {code} {
    set o {}
    for {set i 0} {$i < 4} {incr i} {
        if {($code >> $i) & 1} { lappend o "EB$i B$i 0 VDD 0 1" } else { lappend o "VB$i B$i 0 0" }
    }
    return [join $o \n]
}

proc dineg::bench::startup {argv} {
    variable startup_ramp; variable startup_band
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
    set deck [deck startup $o [dict create CODE $code BITS [startup_bits $code] TRAMP $tramp TSTOP $tstop \
        TSTEP $tstep VCMFRAC [expr {[dineg::kit::design vcm] / [dineg::kit::design vdd]}] WAVE i0.dat]]
    set res [run $deck {i0_dc npoints}]
    set dir [file dirname $deck]
    lassign [freq_table [file join $dir i0.dat] "start-up waveform" {time i0 time2 vdd}] ts is - vs
    set t [startup_judge $ts $is [dict get $res i0_dc] "[dict get $o corner] [dict get $o temp] C"]
    set final [dict get $res i0_dc]
    set us [expr {$t * 1e6}]
    record startup $o [list [list $tag $us] [list i0_final [expr {$final * 1e6}]]]
    puts [format "start-up %s %s %s C, code %d, VDD ramp %g us: I0 within 1 %% of %.4f uA after %.3f us (from the ramp start)" \
        [dict get $o view] [dict get $o corner] [dict get $o temp] $code [expr {$tramp * 1e6}] [expr {$final * 1e6}] $us]
    return [dict create settle $us final $final]
}
