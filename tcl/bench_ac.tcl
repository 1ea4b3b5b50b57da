# AC impedance bench: Z12 = 1/Y12, Y12 = id/vd with id = (i1 - i2)/2, from 10 kHz to 10 GHz.
# Records z12_100k (Re Z12 at 100 kHz, ohm, signed), bw_z12 (-3 dB bandwidth of |Z12| against its
# 100 kHz value, MHz) and z12_peak_db (max |Z12| over the 100 kHz value, dB, 0 if none).
# The edge and the peaking are found here in Tcl from the z12.dat the deck writes, so the finder
# (ac_edge) is one proc that the tests drive with synthetic curves as well.
# In the schematic view the deck also prints the op points of every MOS device and every kit
# resistor of the cell it simulates (the core, or a design-study candidate given with -cell: the
# device list is read from that file, never assumed) into op.tsv in the run folder, for the hand
# check of the bandwidth and of the noise (tests/test_6_ac_noise.tcl). The extracted view has
# other device names and the behavioural view none: no probes there.

namespace eval dineg::bench {
    variable ac_quantities {ids gm gmb gds vth vds vgs vdss cgg cgs cgd cgb cdd cdg cdb cbg cbd cbs cgsol cgdol cjs cjd sid lp_fnt}
    # the kit resistors (r3_cmc inside the kit subcircuit, instance NR1) and what is printed of
    # each: r = r_dc, the whole resistance at the op point (body 1/geff plus both end (contact)
    # resistances, at the point's temperature and corner); rbody = r_ac, the body's small-signal
    # resistance alone (the r3_cmc OPinfo block leaves the ends out of it); v, the voltage across
    # it. With no DC current through the resistor (v ~ 0) r_dc is its small-signal resistance.
    variable ac_res_models {rhigh rppd rsil}
    variable ac_res_quantities {r r_dc rbody r_ac v v}
    # the reference frequency of the low-frequency impedance and of the -3 dB edge
    variable ac_fref 1e5
    # The extracted view against the schematic at the same point: a sign-off gate of the layout
    # (the spec row holds the extracted bandwidth alone). The layout adds capacitance and
    # resistance to every net, so the extracted -3 dB edge lies below the schematic's (bw_hi), and
    # by no more than 30 % (bw_lo: beyond that the wiring, not the devices, sets the follower
    # loop's poles); its |Z12| peaking, the follower loop's damping, rises by at most 2 dB over the
    # schematic's (peak_rise) and stays within 3 dB (peak_max, about a 40 degree phase margin of a
    # second-order loop). Measured with the extraction that keeps every coupling (tcl/extract.tcl):
    # extracted/schematic 0.80 at every named corner, peaking +1.5..+1.6 dB, 2.2 dB at most (ff 125 C).
    variable ac_pex_limits {bw_lo 0.70 bw_hi 1.00 peak_rise 2.0 peak_max 3.0}
}

# The extracted view's |Z12| against the schematic's at one point: sch, pex dicts with bw_z12 (MHz)
# and z12_peak_db. Returns {ratio rise failures}: the bandwidth ratio pex/sch, the peaking rise
# (dB) and what breaks ac_pex_limits, each failure naming the point.
proc dineg::bench::ac_pex_gate {point sch pex} {
    variable ac_pex_limits
    dict with ac_pex_limits {}
    foreach v {sch pex} {
        foreach k {bw_z12 z12_peak_db} {
            set x [dict get [set $v] $k]
            if {![string is double -strict $x]} { error "$point: $v $k '$x' is not a number" }
        }
    }
    set bs [dict get $sch bw_z12]; set bp [dict get $pex bw_z12]
    if {$bs <= 0} { error "$point: schematic bandwidth $bs MHz is not positive" }
    set ratio [expr {double($bp) / $bs}]
    set rise [expr {[dict get $pex z12_peak_db] - [dict get $sch z12_peak_db]}]
    set bad {}
    if {!($ratio >= $bw_lo)} { lappend bad [format "%s: extracted bandwidth %.1f MHz is %.3f of the schematic's %.1f MHz (at least %.2f)" $point $bp $ratio $bs $bw_lo] }
    if {!($ratio <= $bw_hi)} { lappend bad [format "%s: extracted bandwidth %.1f MHz is %.3f of the schematic's %.1f MHz (at most %.2f: the layout adds capacitance)" $point $bp $ratio $bs $bw_hi] }
    if {!($rise <= $peak_rise)} { lappend bad [format "%s: extracted peaking %.2f dB is %.2f dB over the schematic's %.2f dB (at most %.1f dB)" $point [dict get $pex z12_peak_db] $rise [dict get $sch z12_peak_db] $peak_rise] }
    if {!([dict get $pex z12_peak_db] <= $peak_max)} { lappend bad [format "%s: extracted peaking %.2f dB (at most %.1f dB)" $point [dict get $pex z12_peak_db] $peak_max] }
    return [list $ratio $rise $bad]
}

# ppd: points per decade (the brief asks for at least 20); fstart/fstop: the sweep (10 kHz..10 GHz).
proc dineg::bench::ac_defaults {} { return {code 8 ppd 40 fstart 1e4 fstop 1e10} }

# The MOS devices of a schematic cell file: a list of {dev pol model}, dev the instance name
# without its X (M1), pol n or p from the kit model name (sg13_lv_nmos, sg13_hv_pmos, ..);
# devices of other models (resistors, capacitors) have no op probes and are left out.
proc dineg::bench::ac_devices {file} {
    set out {}
    foreach d [dict get [dineg::netlist::read $file negres_core] devices] {
        set m [string tolower [dict get $d model]]
        if {[regexp {^sg13_\w+_([np])mos$} $m -> pol]} { lappend out [list [dict get $d name] $pol $m] }
    }
    if {![llength $out]} { error "$file: no MOS device in subckt negres_core to probe" }
    return $out
}

# The kit resistors of a schematic cell file: a list of {dev model} (model rhigh, rppd or rsil);
# empty when the cell has none.
proc dineg::bench::ac_resistors {file} {
    variable ac_res_models
    set out {}
    foreach d [dict get [dineg::netlist::read $file negres_core] devices] {
        set m [string tolower [dict get $d model]]
        if {$m in $ac_res_models} { lappend out [list [dict get $d name] $m] }
    }
    return $out
}

# The model instance inside the kit subcircuit of a device of the schematic: the PSP instance
# N<model> inside a MOS subckt <model>, the r3_cmc instance NR1 inside a resistor subckt.
# pfx: the core's instance path in the deck (corepath).
proc dineg::bench::ac_inst {dev model {pfx xdut}} {
    variable ac_res_models
    if {[string tolower $model] in $ac_res_models} { return "n.$pfx.x[string tolower $dev].nr1" }
    return "n.$pfx.x[string tolower $dev].n[string tolower $model]"
}

# Op-point probe lines for the deck (sch view only: the extracted and behavioural views have
# other device names or none) and the result keys they print: op_<dev>_<quantity> for every
# MOS device of the simulated cell file, and op_<dev>_pol (+1 NMOS, -1 PMOS) so a reader of
# op.tsv knows each device's polarity without the netlist; op_<dev>_r, _rbody, _v for every kit
# resistor (ac_res_quantities).
proc dineg::bench::ac_probes {view {cell ""} {pfx xdut}} {
    variable ac_quantities
    variable ac_res_quantities
    if {$view ne "sch"} { return [list "" {}] }
    set lines {}; set keys {}
    set file [cellfile sch $cell]
    foreach d [ac_resistors $file] {
        lassign $d dev model
        foreach {k q} $ac_res_quantities {
            set k op_[string tolower $dev]_$k
            lappend lines "echo \"@@RES $k \$&@[ac_inst $dev $model $pfx]\[$q\]\""
            lappend keys $k
        }
    }
    foreach d [ac_devices $file] {
        lassign $d dev pol model
        set k op_[string tolower $dev]_pol
        lappend lines "echo \"@@RES $k [expr {$pol eq "n" ? 1 : -1}]\""
        lappend keys $k
        foreach q $ac_quantities {
            set k op_[string tolower $dev]_$q
            lappend lines "echo \"@@RES $k \$&@[ac_inst $dev $model $pfx]\[$q\]\""
            lappend keys $k
        }
    }
    return [list [join $lines \n] $keys]
}

# Checked sweep options: {ppd fstart fstop}.
proc dineg::bench::ac_sweep_opts {o} {
    variable ac_fref
    set ppd [dict get $o ppd]
    if {![string is integer -strict $ppd] || $ppd < 20 || $ppd > 1000} {
        error "points per decade '$ppd' is not an integer in 20..1000"
    }
    foreach k {fstart fstop} {
        set v [dict get $o $k]
        if {![string is double -strict $v] || $v <= 0} { error "-$k '$v' is not a positive frequency (Hz)" }
    }
    # Z12 is referred to its 100 kHz value, which the sweep must bracket
    if {[dict get $o fstart] > $ac_fref || [dict get $o fstop] <= $ac_fref} {
        error "sweep [dict get $o fstart]..[dict get $o fstop] Hz does not span the reference frequency $ac_fref Hz"
    }
    return [list $ppd [dict get $o fstart] [dict get $o fstop]]
}

# Read z12.dat (header, then frequency |Z12| phase per line). Returns {fs mags phs}.
proc dineg::bench::ac_read {file {npoints ""}} {
    set cols [freq_table $file Z12 {frequency |Z12| phase} $npoints]
    if {[llength [lindex $cols 0]] < 2} { error "Z12 file '$file' holds fewer than 2 points" }
    return $cols
}

# Linear interpolation in log f of y at frequency f (f inside the sweep).
proc dineg::bench::ac_at {fs ys f} {
    if {$f < [lindex $fs 0] || $f > [lindex $fs end]} { error "frequency $f Hz is outside the sweep [lindex $fs 0]..[lindex $fs end] Hz" }
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set f1 [lindex $fs $i]
        if {$f1 >= $f} {
            set f0 [lindex $fs $i-1]; set y0 [lindex $ys $i-1]; set y1 [lindex $ys $i]
            if {$f1 == $f} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * log($f / $f0) / log($f1 / $f0)}]
        }
    }
    return [lindex $ys end]
}

# The -3 dB edge of a magnitude curve against its value at fref, and its peaking.
# Returns a dict: ref (|Z| at fref), f3db (Hz, or "" when the curve never falls 3 dB below ref
# after fref: beyond = 1), peak_db (max |Z| over ref in dB, 0 when the curve never rises above
# it), fpeak. The edge is the FIRST downward crossing of ref/sqrt(2) above fref, interpolated
# linearly in dB against log f, so a peak before the fall is stepped over, never taken.
proc dineg::bench::ac_edge {fs mags fref} {
    set n [llength $fs]
    if {$n != [llength $mags] || $n < 2} { error "-3 dB edge: frequency and magnitude lists differ in length or hold fewer than 2 points" }
    foreach m $mags { if {![string is double -strict $m] || $m <= 0} { error "-3 dB edge: magnitude '$m' is not a positive number" } }
    set ref [ac_at $fs $mags $fref]
    set target [expr {20 * log10($ref) - 20 * log10(sqrt(2.0))}]
    set f3 ""
    # start from the first point above fref, with the value at fref as the previous point
    set fp $fref; set dp [expr {20 * log10($ref)}]
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex $fs $i]
        if {$f <= $fref} continue
        set d [expr {20 * log10([lindex $mags $i])}]
        if {$dp >= $target && $d < $target} {
            set f3 [expr {exp(log($fp) + ($target - $dp) / ($d - $dp) * (log($f) - log($fp)))}]
            break
        }
        set fp $f; set dp $d
    }
    set mx $ref; set fpk $fref
    foreach f $fs m $mags { if {$f > $fref && $m > $mx} { set mx $m; set fpk $f } }
    set pk [expr {$mx > $ref ? 20 * log10($mx / $ref) : 0.0}]
    return [dict create ref $ref f3db $f3 beyond [expr {$f3 eq ""}] peak_db $pk fpeak $fpk]
}

proc dineg::bench::ac {argv} {
    variable ac_fref
    set o [options [ac_defaults] $argv]
    set code [dineg::kit::code [dict get $o code]]
    lassign [ac_sweep_opts $o] ppd fstart fstop
    set view [dict get $o view]
    lassign [ac_probes $view [dict get $o cell] [corepath $o]] probes opkeys
    set deck [deck ac $o [dict create CODE $code PPD $ppd FSTART $fstart FSTOP $fstop OPS $probes]]
    set rundir [file dirname $deck]
    set res [run $deck [concat {z12re_100k z12im_100k npoints} $opkeys]]
    lassign [ac_read [file join $rundir z12.dat] [expr {int([dict get $res npoints])}]] fs ms ps
    set e [ac_edge $fs $ms $ac_fref]
    if {[dict get $e beyond]} {
        error "ac [tag ac $o]: |Z12| does not fall 3 dB below its 100 kHz value up to [format %g $fstop] Hz: the bandwidth is beyond the sweep, no figure recorded"
    }
    set z100 [dict get $res z12re_100k]
    set bw [expr {[dict get $e f3db] / 1e6}]
    set pk [dict get $e peak_db]
    if {[llength $opkeys]} {
        set fh [open [file join $rundir op.tsv] w]
        foreach k $opkeys { puts $fh "$k\t[dict get $res $k]" }
        close $fh
    }
    record ac $o [list [list z12_100k $z100] [list bw_z12 $bw] [list z12_peak_db $pk]]
    dict set res z12_100k $z100; dict set res bw_z12 $bw; dict set res z12_peak_db $pk
    dict set res fpeak [dict get $e fpeak]
    puts [format "AC %s %s %s C code %d: Re Z12(100k) %sohm (Im %+.1f), |Z12| -3 dB %.2f MHz, peaking %.2f dB at %s Hz (%d points)" \
        $view [dict get $o corner] [dict get $o temp] $code [dineg::fmt_ohm $z100] [dict get $res z12im_100k] \
        $bw $pk [format %.3g [dict get $e fpeak]] [llength $fs]]
    return $res
}

# After a sweep over both views: the extracted view against the schematic at every point both have
# (ac_pex_gate), the worst bandwidth ratio and peaking rise and where, and any point that breaks a
# limit. A sweep of one view prints nothing.
proc dineg::bench::ac_summary {views corners temps {bargs ""}} {
    if {"sch" ni $views || "pex" ni $views} { return "" }
    set rows [ac_pex_rows [dineg::runs meas] $corners $temps]
    return [join [dict get $rows text] \n]
}

# The gate over points: meas dir, corners x temps. Returns a dict: text (lines), worst_ratio
# {ratio point}, worst_rise {rise point}, bad (failures), missing (points without both records).
proc dineg::bench::ac_pex_rows {dir corners temps} {
    set text [list "extracted against schematic, |Z12| at code 8 (bandwidth ratio at least [dict get $dineg::bench::ac_pex_limits bw_lo], below [dict get $dineg::bench::ac_pex_limits bw_hi]; peaking rise at most [dict get $dineg::bench::ac_pex_limits peak_rise] dB, peaking at most [dict get $dineg::bench::ac_pex_limits peak_max] dB):"]
    set wr ""; set wk ""; set bad {}; set missing {}
    foreach c $corners {
        foreach t $temps {
            set p "$c/$t"
            set m {}
            foreach v {sch pex} {
                set f [file join $dir ac-$v-$c-$t.tsv]
                if {![file readable $f]} { lappend missing "$p $v"; continue }
                set fh [open $f]; set x [read $fh]; close $fh
                set d {}
                foreach l [split [string trim $x] \n] { dict set d [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
                foreach k {bw_z12 z12_peak_db} { if {![dict exists $d $k]} { error "$f has no record $k" } }
                dict set m $v $d
            }
            if {[dict size $m] < 2} continue
            lassign [ac_pex_gate $p [dict get $m sch] [dict get $m pex]] ratio rise b
            lappend text [format "  %-10s sch %6.1f MHz %5.2f dB   pex %6.1f MHz %5.2f dB   ratio %.3f  rise %+.2f dB%s" $p \
                [dict get $m sch bw_z12] [dict get $m sch z12_peak_db] [dict get $m pex bw_z12] [dict get $m pex z12_peak_db] \
                $ratio $rise [expr {[llength $b] ? "  FAIL" : ""}]]
            if {$wr eq "" || $ratio < [lindex $wr 0]} { set wr [list $ratio $p] }
            if {$wk eq "" || $rise > [lindex $wk 0]} { set wk [list $rise $p] }
            lappend bad {*}$b
        }
    }
    if {$wr ne ""} {
        lappend text [format "  worst: ratio %.3f at %s, peaking rise %+.2f dB at %s; %s" {*}$wr {*}$wk \
            [expr {[llength $bad] ? "[llength $bad] failure(s)" : "every point within the limits"}]]
    }
    return [dict create text $text worst_ratio $wr worst_rise $wk bad $bad missing $missing]
}
