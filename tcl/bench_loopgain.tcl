# Loop-gain bench: the stability of the npn13G2 reference's two loops, the reference ALONE (ref_dvbe
# with its load, the DAC's reference diode), each loop broken by Tian's method (benches/loopgain.spice).
#   tclsh tcl/flow.tcl loopgain -corner tt -temp 27 [-loop ptat|ctat|both] [-ref <netlist>]
# The PTAT loop runs through OTA1 (output VP, the PTAT branches' PMOS gate line), the CTAT loop
# through OTA2 (output VC, the CTAT PMOS gate line); cells/ref_dvbe/design.md section 5 has the
# method and the designer's tables. Each loop is broken at its OTA's output: the bench writes into the
# run folder a copy of the committed cells/ref_dvbe/ref_dvbe.spice with the OTA's output devices'
# drains moved onto <net>_lgd and Tian's probe (a 0 V source and a shunt current source, ideal,
# in the copy only) between <net>_lgd and the gate line; a netlist without the devices or nets the
# break needs fails by name before anything runs.
# Per loop: loop gain at DC (dB; the lowest frequency, 0.1 Hz, checked flat), unity-gain frequency
# (Hz; the first 0 dB crossing), phase margin (deg; the smallest over every 0 dB crossing), gain
# margin (dB) at the worst phase crossover (phase -180 deg from DC, or -540..) when there is one below
# 10 GHz.
# Records: ref_a0_<loop> (dB), ref_ugf_<loop> (Hz), ref_pm_<loop> (deg) for loop ptat, ctat.
# Gate: phase margin >= 45 deg for every loop measured (loopgain_gate); a miss fails the bench after
# the records are written, naming the loop, corner and temperature.
# The reference block is the device under test whatever -dut says: the point is filed as the top's
# (runs/meas); -law, -cell, -top (the core's I0 law, mutant core/top netlists) do not reach it and
# are refused, as are the views it has none of (pex: not laid out; va: the Verilog-A bias has no
# loops). A single loop (-loop ptat|ctat) is filed under <point>-<loop>, so it never overwrites
# the point's record of both. -ref <netlist>: a mutant reference (a planted fault) in place of the
# committed cell, run in <point>[-<loop>]-mutant and filed as a mutant (runs/meas-mutant), never
# as the cell's figure.

namespace eval dineg::bench {
    # the phase-margin floor (deg)
    variable loopgain_pm_min 45.0
    # Where each loop breaks: the OTA's output net, the devices that drive it (their first node,
    # the drain, moves to <net>_lgd), and what they are, for messages.
    variable loopgain_breaks {
        ptat {net VP drivers {XMN2C XML2} what "OTA1's output"}
        ctat {net VC drivers {XMN4C XML4} what "OTA2's output"}
    }
    # the AC sweep: decade points, start and stop (Hz)
    variable loopgain_sweep {npd 20 fstart 0.1 fstop 10e9}
}

proc dineg::bench::loopgain_defaults {} { return {loop both ref ""} }

# The gate on a phase margin (deg): 1 when it is at least the floor.
proc dineg::bench::loopgain_gate {pm} {
    variable loopgain_pm_min
    if {![string is double -strict $pm]} { error "loopgain: phase margin '$pm' is not a number" }
    return [expr {$pm >= $loopgain_pm_min}]
}

# The loops a -loop value names, in order.
proc dineg::bench::loopgain_loops {loop} {
    switch -- $loop {
        both { return {ptat ctat} }
        ptat - ctat { return [list $loop] }
    }
    error "loopgain: -loop '$loop' is not ptat, ctat or both"
}

# The bench copy of the reference netlist src with the named loops broken: returns its text.
# Every device a break moves must be in the subckt ref_dvbe once with its drain on the loop's net,
# the net must keep a gate side once they are moved, and <net>_lgd must be a new name.
proc dineg::bench::loopgain_copy {src loops} {
    variable loopgain_breaks
    set cell [dineg::netlist::read $src ref_dvbe]
    set devs [dict get $cell devices]
    set fh [open $src]; set lines [split [read $fh] \n]; close $fh
    # every net of the cell, upper case (SPICE names are case-blind)
    set nets [lmap p [dict get $cell pins] {string toupper $p}]
    foreach d $devs { foreach n [dict get $d nodes] { lappend nets [string toupper $n] } }
    set probes {}
    foreach loop $loops {
        set b [dict get $loopgain_breaks $loop]
        set net [string toupper [dict get $b net]]
        set what "the [string toupper $loop] loop's break at $net ([dict get $b what])"
        set new ${net}_lgd
        if {[string toupper $new] in $nets} { error "loopgain: $what: $src already has a net '$new'" }
        if {$net ni $nets} { error "loopgain: $what: $src has no net $net" }
        set moved {}
        foreach x [dict get $b drivers] {
            set hits [lmap d $devs {expr {[string equal -nocase X[dict get $d name] $x] ? $d : [continue]}}]
            if {[llength $hits] == 0} { error "loopgain: $what needs device $x in $src: it is not there" }
            if {[llength $hits] > 1} { error "loopgain: $what: device $x appears [llength $hits] times in $src" }
            set drain [lindex [dict get [lindex $hits 0] nodes] 0]
            if {[string toupper $drain] ne $net} {
                error "loopgain: $what needs the drain of $x on net $net; $src has it on '$drain'"
            }
            lappend moved [string toupper $x]
        }
        # the gate side: some terminal other than the moved drains is still on the net
        set left 0
        foreach d $devs {
            set k 0
            foreach n [dict get $d nodes] {
                if {[string toupper $n] eq $net && !($k == 0 && [string toupper X[dict get $d name]] in $moved)} { incr left }
                incr k
            }
        }
        if {!$left} { error "loopgain: $what: net $net has nothing left on it once [join $moved {, }] move off it" }
        # move the drains in the text: the first node of each device's own line
        set in 0; set done {}
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            set t [regexp -all -inline {\S+} $l]
            set k [string tolower [lindex $t 0]]
            if {$k eq ".subckt"} { set in [string equal -nocase [lindex $t 1] ref_dvbe]; continue }
            if {$k eq ".ends"} { set in 0; continue }
            if {!$in || [string toupper [lindex $t 0]] ni $moved} continue
            if {[llength $t] < 2 || [string index [lindex $t 1] 0] eq "+"} {
                error "loopgain: $what: the line of [lindex $t 0] in $src does not carry its drain"
            }
            regsub {^(\s*\S+\s+)\S+} $l "\\1$new" l
            lset lines $i $l
            lappend done [string toupper [lindex $t 0]]
        }
        if {[lsort $done] ne [lsort $moved]} { error "loopgain: $what: moved [join $done {, }] of [join $moved {, }] in $src" }
        set L [string toupper $loop]
        lappend probes "* loop-gain probe (bench copy only): the $L loop broken at $net, [dict get $b what] ([join $moved {, }]) on $new" \
            "VLG$L $new $net dc 0 ac 0" "ILG$L VSS $net dc 0 ac 0"
    }
    # the probes go in before the subckt's .ends
    set out {}; set in 0; set put 0
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $t 0]]
        if {$k eq ".subckt"} { set in [string equal -nocase [lindex $t 1] ref_dvbe] }
        if {$k eq ".ends" && $in} { lappend out {*}$probes; set in 0; set put 1 }
        lappend out $l
    }
    if {!$put} { error "loopgain: $src: no .ends closes subckt ref_dvbe" }
    return "* BENCH COPY written by tcl/bench_loopgain.tcl from $src: loop-gain probes inserted; not the cell\n[join $out \n]"
}

# The control lines of one loop's two AC runs; k is the number of the first AC plot (ac<k>).
proc dineg::bench::loopgain_analysis {loop k} {
    variable loopgain_breaks; variable loopgain_sweep
    set net [string tolower [dict get $loopgain_breaks $loop net]]
    set v v.xref.vlg$loop; set i i.xref.ilg$loop
    set ac "ac dec [dict get $loopgain_sweep npd] [dict get $loopgain_sweep fstart] [dict get $loopgain_sweep fstop]"
    return [join [list "* the [string toupper $loop] loop, broken at $net" \
        "alter $v acmag=1" "alter $i acmag=0" $ac \
        "let lgx=v(xref.$net)" "let lgz=v(xref.${net}_lgd)" \
        "alter $v acmag=0" "alter $i acmag=1" $ac \
        "let lgi=i($v)" "let lgtv=-ac$k.lgz/ac$k.lgx" "let lgti=-lgi/(1+lgi)" \
        "let lgt=(lgtv*lgti-1)/(lgtv+lgti+2)" "let lgmag=vdb(lgt)" "let lgph=180/pi*cph(lgt)" \
        "wrdata loop_$loop.dat lgmag lgph" "alter $i acmag=0" \
        "let lgn=length(lgmag)" "echo \"@@RES npoints_$loop \$&lgn\""] \n]
}

# The figures of a loop gain sampled at increasing frequencies fs (Hz), magnitude mags (dB) and
# phase phs (deg, continuous): what names the loop in errors. Returns {a0 <dB> ugf <Hz> pm <deg>
# gm <dB or ""> fgm <Hz or "">}: a0 at the first frequency (which must be on the flat part: within
# 0.1 dB of the value a decade up, phase within 10 deg of 0, i.e. negative feedback), ugf the first
# 0 dB crossing (log-interpolated), pm 180 deg plus the phase (relative to DC) at the worst of the 0
# dB crossings, gm minus the gain at the worst crossing of -180 deg (or -540, -900: the phase of
# this reference is not monotonic, a complex zero pair near the PTAT loop's phase crossover turns it
# back up), fgm where that is.
proc dineg::bench::loopgain_figures {fs mags phs what} {
    set n [llength $fs]
    if {$n < 10 || [llength $mags] != $n || [llength $phs] != $n} { error "loopgain: $what: $n frequencies, [llength $mags] gains, [llength $phs] phases" }
    set a0 [lindex $mags 0]
    set shift [expr {360.0 * round([lindex $phs 0] / 360.0)}]
    set ph [lmap p $phs {expr {$p - $shift}}]
    set k10 0
    while {$k10 < $n - 1 && [lindex $fs $k10] < 10 * [lindex $fs 0] * 0.999} { incr k10 }
    if {abs([lindex $mags $k10] - $a0) > 0.1} {
        error [format "loopgain: %s: the gain is not flat at %g Hz (%.2f dB, %.2f dB at %g Hz): no DC value" $what [lindex $fs 0] $a0 [lindex $mags $k10] [lindex $fs $k10]]
    }
    if {abs([lindex $ph 0]) > 10} {
        error [format "loopgain: %s: the loop gain's phase at %g Hz is %.1f deg, not 0: the break does not see negative feedback" $what [lindex $fs 0] [lindex $ph 0]]
    }
    if {$a0 <= 0} { error [format "loopgain: %s: the loop gain at DC is %.2f dB: no unity-gain crossing" $what $a0] }
    set ugf ""; set pm ""; set gm ""; set fgm ""
    for {set k 1} {$k < $n} {incr k} {
        set m0 [lindex $mags $k-1]; set m1 [lindex $mags $k]
        set f0 [lindex $fs $k-1]; set f1 [lindex $fs $k]
        set p0 [lindex $ph $k-1]; set p1 [lindex $ph $k]
        if {($m0 > 0) != ($m1 > 0)} {
            set u [expr {$m0 / ($m0 - $m1)}]
            set f [expr {exp(log($f0) + $u * (log($f1) - log($f0)))}]
            set m [expr {180.0 + $p0 + $u * ($p1 - $p0)}]
            if {$ugf eq ""} { set ugf $f }
            if {$pm eq "" || $m < $pm} { set pm $m }
        }
        # every crossing of an odd multiple of -180 deg, either way; the gain margin is the least
        foreach c {-180.0 -540.0 -900.0} {
            if {$p0 == $p1 || ($p0 > $c) == ($p1 > $c)} continue
            set u [expr {($c - $p0) / ($p1 - $p0)}]
            set g [expr {-($m0 + $u * ($m1 - $m0))}]
            if {$gm eq "" || $g < $gm} {
                set gm $g
                set fgm [expr {exp(log($f0) + $u * (log($f1) - log($f0)))}]
            }
        }
    }
    if {$ugf eq ""} { error [format "loopgain: %s: the loop gain never falls to 0 dB up to %g Hz" $what [lindex $fs end]] }
    return [dict create a0 $a0 ugf $ugf pm $pm gm $gm fgm $fgm]
}

proc dineg::bench::loopgain {argv} {
    variable loopgain_pm_min; variable loopgain_sweep
    set o [options [loopgain_defaults] $argv]
    set view [dict get $o view]
    if {$view eq "pex"} { error "loopgain: view 'pex': the reference is not laid out, it has no extracted view (use -view sch)" }
    if {$view eq "va"} { error "loopgain: view 'va': the Verilog-A bias (cells/dineg_top/dineg_bias.va) has no loops to break (use -view sch)" }
    if {[law $o] ne "ref"} { error "loopgain: -law '[law $o]' sets the core's ideal I0; the reference block has none" }
    foreach k {cell top} {
        if {[dict get $o $k] ne ""} { error "loopgain: -$k (a mutant [expr {$k eq "cell" ? "core" : "top"}] netlist) does not reach the reference block" }
    }
    set loops [loopgain_loops [dict get $o loop]]
    # the reference block is the device under test whatever -dut says; filed as the top's point
    dict set o dut top
    set variant [expr {[dict get $o loop] ne "both" ? [dict get $o loop] : ""}]
    set src [dineg::top::block_file ref_dvbe]
    if {[dict get $o ref] ne ""} {
        set src [file normalize [dict get $o ref]]
        if {![file readable $src]} { error "loopgain: reference netlist '$src' (-ref) is not readable" }
        # a mutant: its own run folder, and its records filed as a mutant's (bench::measfile)
        set variant [join [concat $variant mutant] -]
    }
    dict set o variant $variant
    set corner [dict get $o corner]; set temp [dict get $o temp]
    set at "$corner $temp C"
    # the DAC's reference diode, before anything is written
    set load ""
    foreach d [dict get [dineg::netlist::read [dineg::top::block_file idac4] idac4] devices] {
        if {[dict get $d name] eq "MR"} { set load $d }
    }
    if {$load eq ""} { error "loopgain: [dineg::top::block_file idac4] has no reference diode XMR to load the reference with" }
    # the broken copy: a netlist without what a break needs stops here
    set copy [loopgain_copy $src $loops]
    set rundir [dineg::runs [tag loopgain $o]]
    file delete -force $rundir
    file mkdir $rundir
    # an earlier run's record of this point must not outlive a run that fails on it
    file delete -force [measfile loopgain $o]
    set cell [file join $rundir ref_dvbe_lg.spice]
    set fh [open $cell w]; puts -nonewline $fh $copy; close $fh
    set fh [open [dineg::kit::path libs.tech/ngspice/.spiceinit]]; set init [read $fh]; close $fh
    set fh [open [file join $rundir .spiceinit] w]; puts -nonewline $fh $init; close $fh
    set blocks {}; set k 1
    foreach loop $loops { lappend blocks [loopgain_analysis $loop $k]; incr k 2 }
    set ref "Xref [dineg::wire [dineg::subckt_pins $src ref_dvbe] {IREF IREF VDD VDD VSS 0}] ref_dvbe"
    set text [dineg::sim::fill [dineg::path benches loopgain.spice] [dict create \
        CORNERLIBS [dineg::kit::corner_libs $corner] CELL $cell TEMP $temp VDD [dineg::kit::design vdd] REF $ref \
        LOADW [dineg::netlist::um [dict get $load w]]u LOADL [dineg::netlist::um [dict get $load l]]u \
        LOOPS [join $blocks \n]]]
    set deck [file join $rundir loopgain.sp]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    set res [run $deck [concat {i_ref v_iref} [lmap l $loops {string cat npoints_ $l}]]]
    set iref [dict get $res i_ref]
    # the op must be the running reference, not its zero-current state
    if {$iref < 0.1e-6} { error [format "loopgain: at %s the reference is off: I_REF %.3g A into the DAC diode (log: %s/ngspice.log)" $at $iref $rundir] }
    set figs {}; set recs {}; set bad {}
    foreach loop $loops {
        set L [string toupper $loop]
        lassign [freq_table [file join $rundir loop_$loop.dat] "loop gain ($L)" {freq mag ph} [dict get $res npoints_$loop]] fs ms ps
        set f [loopgain_figures $fs $ms $ps "the $L loop at $at"]
        dict set figs $loop $f
        lappend recs [list ref_a0_$loop [dict get $f a0]] [list ref_ugf_$loop [dict get $f ugf]] [list ref_pm_$loop [dict get $f pm]]
        if {![loopgain_gate [dict get $f pm]]} { lappend bad [format "the %s loop's phase margin is %.1f deg at %s (floor %g deg)" $L [dict get $f pm] $at $loopgain_pm_min] }
    }
    record loopgain $o $recs
    set rep {}
    foreach loop $loops {
        set f [dict get $figs $loop]
        set g [expr {[dict get $f gm] eq "" ? "no phase crossover below [format %g [dict get $loopgain_sweep fstop]] Hz" : \
            [format "GM %.1f dB at %.3g MHz" [dict get $f gm] [expr {[dict get $f fgm] / 1e6}]]}]
        lappend rep [format "  %s: A0 %.2f dB, UGF %.1f kHz, PM %.1f deg, %s" [string toupper $loop] \
            [dict get $f a0] [expr {[dict get $f ugf] / 1e3}] [dict get $f pm] $g]
    }
    puts [format "loop gain %s %s %s C, ref_dvbe with the DAC diode (I_REF %.4f uA, V(IREF) %.3f V):\n%s" \
        [dict get $o view] $corner $temp [expr {$iref * 1e6}] [dict get $res v_iref] [join $rep \n]]
    if {[llength $bad]} { error "loopgain: [join $bad {; }]" }
    return $figs
}
