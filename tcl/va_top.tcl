# va_top.tcl: the Verilog-A view of the top cell dineg_top. The core is negres_core_va
# (cells/negres_core/negres_core.va, parameters va_params.tsv, tcl/va.tcl), the reference and
# the DAC together are dineg_bias_va (cells/dineg_top/dineg_bias.va), whose per-corner
# parameters are fitted from the transistor top by `make biasparams` (tclsh tcl/flow.tcl
# biasparams) into cells/dineg_top/bias_params.tsv, committed and never edited by hand.
#
# dineg::va::top_dut (tcl/bench.tcl calls it for -dut top -view va) compiles both models (once
# per run root and source content, dineg::va::osdi in tcl/va.tcl), writes both cards into the run
# folder and a wrapper subckt dineg_top with the pins of the top and
# the probes of the transistor top's probed copy (tcl/top.tcl): vpi0 between the core's IBIAS
# and the bias's (I0, out of the core into the DAC), vpxcore, vpxref, vpxdac on each block's
# VDD. The bias model runs as two instances (part=1 the reference's supply, part=2 the DAC), so
# the supply split reads as on the transistors.
#
# Corners: the bias card is the exact triple's row (bias_params.tsv has one for each of the 45
# triples of tcl/kit.tcl: the reference and the DAC move with all three kit files, I_LSB with the
# rppd section most of all, so no triple borrows another's row); the core's card is the named
# corner with the same MOS section (va_params.tsv has the named corners only: ss_bcs_wcs takes
# ss's). A scratch fit of some triples (tclsh tcl/flow.tcl biasparams -corners .. -out <file>) is
# read with DINEG_BIAS_PARAMS=<file>.

namespace eval dineg::va::bias {
    variable module dineg_bias_va
    # the fitted columns of bias_params.tsv after corner: the law (ilsb at 27 C in A, alpha),
    # its residual at the three temperatures, the supply currents (A) at the three temperatures
    variable cols {ilsb alpha kc_lo kc_mid kc_hi iqref_lo iqref_mid iqref_hi iqdac_lo iqdac_mid iqdac_hi}
    # informative: worst I0 error of the pure law (kc = 1) and of the model over the fitted
    # points (%)
    variable info {fit_law_maxerr fit_maxerr}
    variable positive {ilsb kc_lo kc_mid kc_hi}
    variable nonneg {iqref_lo iqref_mid iqref_hi iqdac_lo iqdac_mid iqdac_hi}
    # the codes and temperatures the fit takes from the transistor top (iv bench)
    variable codes {1 8 15}
    variable temps {-40 27 125}
    # the netlists the fit depends on (their digests go into the file's header)
    variable sources {cells/dineg_top/dineg_top.spice cells/ref_dvbe/ref_dvbe.spice cells/idac4/idac4.spice}
}

# The committed parameter file, or the one DINEG_BIAS_PARAMS names (a scratch fit, e.g. a
# corner triple that is not committed).
proc dineg::va::bias::paramfile {} {
    if {[info exists ::env(DINEG_BIAS_PARAMS)] && $::env(DINEG_BIAS_PARAMS) ne ""} {
        return [file normalize $::env(DINEG_BIAS_PARAMS)]
    }
    return [dineg::path cells dineg_top bias_params.tsv]
}

# Read bias_params.tsv: dict corner -> row dict. A malformed line is an error naming it.
proc dineg::va::bias::params {{file ""}} {
    variable cols; variable info; variable positive; variable nonneg
    if {$file eq ""} { set file [paramfile] }
    if {![file readable $file]} { error "bias view: parameter file $file is missing (run 'make biasparams')" }
    set out {}
    foreach nr [dineg::va::table_rows $file [concat corner $cols $info] corner $positive $nonneg] {
        lassign $nr n r
        set c [dict get $r corner]
        if {[catch {dineg::kit::corner $c} canon]} { error "$file:$n: $canon" }
        if {$canon ne $c} { error "$file:$n: corner '$c' is written '$canon' (one name per corner)" }
        if {abs([dict get $r alpha]) > $dineg::law::amax} { error "$file:$n: alpha [dict get $r alpha] is out of the model's range (-$dineg::law::amax..$dineg::law::amax)" }
        if {[dict exists $out $c]} { error "$file:$n: a second row for corner $c" }
        dict set out $c $r
    }
    return $out
}

# The parameter row of one corner (canonical name), or an error naming it and the remedy.
proc dineg::va::bias::row {corner {file ""}} {
    if {$file eq ""} { set file [paramfile] }
    set all [params $file]
    if {![dict exists $all $corner]} {
        set n [dict size $all]
        error "bias view: corner '$corner' has no row in $file ($n of the [llength [dineg::kit::all_corners]] triples have one): run 'make biasparams' (tclsh tcl/flow.tcl biasparams, every triple; -corners $corner -out <file> for this one, read with DINEG_BIAS_PARAMS=<file>)"
    }
    return [dict get $all $corner]
}

# The model's I_LSB at t C for a row (the same expressions as dineg_bias.va): the law of
# tcl/law.tcl times the residual kc, piecewise-linear between the fit's temperatures.
proc dineg::va::bias::kc {r t} {
    variable temps
    lassign $temps ta tb tc
    set t [expr {double($t)}]
    if {$t <= $ta} { return [dict get $r kc_lo] }
    if {$t <= $tb} { return [expr {[dict get $r kc_lo] + ([dict get $r kc_mid] - [dict get $r kc_lo]) * ($t - $ta) / ($tb - $ta)}] }
    if {$t <= $tc} { return [expr {[dict get $r kc_mid] + ([dict get $r kc_hi] - [dict get $r kc_mid]) * ($t - $tb) / ($tc - $tb)}] }
    return [dict get $r kc_hi]
}
proc dineg::va::bias::ilsb {r t} {
    return [expr {[dict get $r ilsb] * [dineg::law::mix [dict get $r alpha] $t] * [kc $r $t]}]
}

# The .model card of one corner: the fitted row and the law's shape constants of tcl/law.tcl.
proc dineg::va::bias::card {corner {file ""}} {
    variable cols; variable temps; variable module
    set r [row $corner $file]
    set kv [list t_lo=[lindex $temps 0] t_mid=[lindex $temps 1] t_hi=[lindex $temps 2]]
    foreach k $cols { lappend kv $k=[dict get $r $k] }
    foreach k {t0k vbe0 vbe_s1 vbe_s2 dvbe_tc1 rtc1 rtc2} { lappend kv $k=[set dineg::law::$k] }
    set o ".model nbva_$corner $module"
    foreach x $kv { append o "\n+ $x" }
    return $o\n
}

# The fit of one corner. pts: list of {temp code i0 (A)}; iq: dict temp -> {iqref iqdac} (A).
# I0/code = a C(T) + b (P(T) - C(T)) is linear in a = ilsb, b = ilsb alpha: least squares on
# the relative error over every point; kc at each temperature is the mean residual of its
# codes. Returns the row dict (corner not set).
proc dineg::va::bias::fit {pts iq} {
    variable temps
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    foreach p $pts {
        lassign $p t c i
        if {$c < 1 || !($i > 0)} { error "bias fit: I0 $i A at code $c, $t C is not a positive current of a code >= 1" }
        set y [expr {$i / $c}]
        set u [expr {[dineg::law::ctat $t] / $y}]
        set v [expr {([dineg::law::ptat $t] - [dineg::law::ctat $t]) / $y}]
        set s11 [expr {$s11 + $u * $u}]; set s12 [expr {$s12 + $u * $v}]; set s22 [expr {$s22 + $v * $v}]
        set r1 [expr {$r1 + $u}]; set r2 [expr {$r2 + $v}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($det) <= 1e-12 * $s11 * $s22} { error "bias fit: the points do not fix ilsb and alpha (give at least two temperatures)" }
    set a [expr {($r1 * $s22 - $r2 * $s12) / $det}]
    set b [expr {($s11 * $r2 - $s12 * $r1) / $det}]
    if {!($a > 0)} { error "bias fit: ilsb comes out $a A, not positive" }
    set alpha [expr {$b / $a}]
    if {abs($alpha) > $dineg::law::amax} { error "bias fit: alpha comes out $alpha, beyond the law's -$dineg::law::amax..$dineg::law::amax" }
    set r [dict create ilsb $a alpha $alpha kc_lo 1.0 kc_mid 1.0 kc_hi 1.0]
    set lawerr 0.0
    foreach t $temps sfx {lo mid hi} {
        set rs {}
        foreach p $pts {
            lassign $p pt c i
            if {$pt != $t} continue
            set q [expr {$i / $c / [ilsb $r $t]}]
            lappend rs $q
            set e [expr {(1 / $q - 1) * 100}]
            if {abs($e) > abs($lawerr)} { set lawerr $e }
        }
        if {![llength $rs]} { error "bias fit: no point at $t C" }
        dict set r kc_$sfx [expr {[tcl::mathop::+ {*}$rs] / [llength $rs]}]
        if {![dict exists $iq $t]} { error "bias fit: no supply currents at $t C" }
        lassign [dict get $iq $t] iqr iqd
        dict set r iqref_$sfx [expr {max($iqr, 0.0)}]
        dict set r iqdac_$sfx [expr {max($iqd, 0.0)}]
    }
    set err 0.0
    foreach p $pts {
        lassign $p t c i
        set e [expr {($c * [ilsb $r $t] / $i - 1) * 100}]
        if {abs($e) > abs($err)} { set err $e }
    }
    dict set r fit_law_maxerr $lawerr
    dict set r fit_maxerr $err
    return $r
}

# The transistor top's iv records of one point (the meas file of the iv bench): the fit's
# points {temp code i0} and the supplies {iqref iqdac} (A). Missing records are errors.
proc dineg::va::bias::readpoint {file t} {
    variable codes
    if {![file readable $file]} { error "biasparams: the iv run wrote no records ($file is missing)" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set m {}
    foreach l $lines {
        set f [split $l \t]
        if {[llength $f] >= 2} { dict set m [lindex $f 0] [lindex $f 1] }
    }
    set pts {}
    foreach k [concat [lmap c $codes {string cat i0_c $c}] isup_ref_c15 isup_dac_c15] {
        if {![dict exists $m $k] || ![string is double -strict [dict get $m $k]]} { error "biasparams: $file has no numeric record $k" }
    }
    foreach c $codes { lappend pts [list $t $c [expr {[dict get $m i0_c$c] * 1e-6}]] }
    return [list $pts [list [expr {[dict get $m isup_ref_c15] * 1e-6}] [expr {[dict get $m isup_dac_c15] * 1e-6}]]]
}

# A short digest of a file (informative, for the header of the parameter file)
proc dineg::va::bias::digest {f} {
    if {![file readable $f]} { return missing }
    foreach tool {sha256sum sha1sum md5sum} {
        if {[auto_execok $tool] ne "" && ![catch {exec $tool $f} out]} { return "[string range [lindex $out 0] 0 11] ($tool)" }
    }
    return "[file size $f] bytes"
}

# The core's corner for a top corner: the named corner with the same MOS section (the core's
# Verilog-A parameters exist for the named corners only; the MOS section is what the core's
# fit is most sensitive to).
proc dineg::va::core_corner {corner} {
    set c [dineg::kit::corner $corner]
    if {$c in [dineg::kit::corner_names]} { return $c }
    set mos [string range [dict get [dineg::kit::corner_sections $c] mos] 4 end]
    foreach n [dineg::kit::corner_names] {
        if {[dict get [dineg::kit::corner_sections $n] mos] eq "mos_$mos"} { return $n }
    }
    error "va view: no named corner has the MOS section mos_$mos of corner '$c'"
}

# The Verilog-A top for a bench: both models compiled (dineg::va::osdi), their cards and the
# wrapper subckt dineg_top written into rundir; returns {include .. spiceinit .. dut ..} as
# dineg::bench::topdut.
# codeparam 1: both bias instances take code={code} (a .param of the deck) and ignore B0..B3.
proc dineg::va::top_dut {rundir corner {file ""} {codeparam 0} {model ""}} {
    set corner [dineg::kit::corner $corner]
    set cc [core_corner $corner]
    # the bias card first: a missing row stops the point before anything is compiled
    set bcard [bias::card $corner $file]
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set core [dut $rundir $cc "" $model]
    set osdi [osdi [dineg::path cells dineg_top dineg_bias.va] dineg_bias_va]
    set bmod [file join $rundir dineg_bias_va.mod]
    set fh [open $bmod w]; puts -nonewline $fh $bcard; close $fh
    set w [file join $rundir dineg_top_va.spice]
    set o "* dineg_top, Verilog-A view (tcl/va_top.tcl), corner $corner: negres_core_va (card nrva_$cc)\n"
    append o "* and dineg_bias_va (card nbva_$corner; part=1 the reference's supply, part=2 the DAC), with\n"
    append o "* the probes of the transistor top's probed copy: vpi0 (I0 out of the core's IBIAS), vp<block>\n"
    append o "* (each block's supply, VDD into the block)\n"
    if {$codeparam} { append o "* the bias takes its code from the deck's .param code; B0..B3 are not read\n" }
    append o ".subckt dineg_top V1 V2 VDD VSS B0 B1 B2 B3\n"
    append o "vpxcore VDD VDD_xcore 0\n"
    append o "vpi0 IBIAS_xcore IBIAS 0\n"
    append o "Nxcore V1 V2 IBIAS_xcore VDD_xcore VSS nrva_$cc\n"
    append o "vpxref VDD VDD_xref 0\n"
    set cp [expr {$codeparam ? " code={code}" : ""}]
    append o "Nxref IBIAS B0 B1 B2 B3 VDD_xref VSS nbva_$corner part=1$cp\n"
    append o "vpxdac VDD VDD_xdac 0\n"
    append o "Nxdac IBIAS B0 B1 B2 B3 VDD_xdac VSS nbva_$corner part=2$cp\n"
    append o ".ends dineg_top\n"
    set fh [open $w w]; puts -nonewline $fh $o; close $fh
    return [dict create include "[dict get $core include]\n.include $bmod\n.include $w" \
        spiceinit "[dict get $core spiceinit]\nosdi $osdi" \
        dut "Xdut [dineg::wire [dineg::subckt_pins $w dineg_top] $dineg::bench::nets] dineg_top"]
}

namespace eval dineg::step {}

# tclsh tcl/flow.tcl biasparams ?-out cells/dineg_top/bias_params.tsv -corners <triples>?
# Runs the transistor top's iv bench (codes 1 8 15) at -40, 27, 125 C for each corner (default:
# all 45 triples, in tcl/kit.tcl's order), in parallel (dineg::pool, DINEG_JOBS at once), under
# runs/biasparams (its own DINEG_RUNS: the spec's runs/meas is never touched), and fits each
# corner's row.
proc dineg::step::biasparams {argv} {
    set o [dineg::flow::opts $argv [dict create out [dineg::path cells dineg_top bias_params.tsv] corners [dineg::kit::all_corners]]]
    set temps $dineg::va::bias::temps
    set codes $dineg::va::bias::codes
    set corners {}
    foreach c [dict get $o corners] {
        set c [dineg::kit::corner $c]
        if {$c ni $corners} { lappend corners $c }
    }
    if {![llength $corners]} { error "biasparams: no corner given" }
    set t0 [clock milliseconds]
    set sub [dineg::runs biasparams]
    file delete -force $sub; file mkdir $sub
    set cmds {}; set pts {}
    foreach c $corners {
        foreach t $temps {
            lappend cmds [list [info nameofexecutable] [dineg::path tcl flow.tcl] iv -view sch -dut top -corner $c -temp $t -codes $codes]
            lappend pts [list $c $t]
        }
    }
    set had [info exists ::env(DINEG_RUNS)]
    if {$had} { set old $::env(DINEG_RUNS) }
    set ::env(DINEG_RUNS) $sub
    try {
        set rs [dineg::pool::run $cmds]
    } finally {
        if {$had} { set ::env(DINEG_RUNS) $old } else { unset ::env(DINEG_RUNS) }
    }
    set bad {}
    foreach r $rs p $pts {
        lassign $r st out
        if {$st} { lappend bad "[join $p { }] C: [lindex [split [string trim $out] \n] end]" }
    }
    if {[llength $bad]} { error "biasparams: [llength $bad] iv run(s) of the transistor top failed:\n  [join $bad "\n  "]" }
    set runsecs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cols $dineg::va::bias::cols; set info $dineg::va::bias::info
    # which rows the file holds, for its header: the committed file has every triple
    if {$corners eq [dineg::kit::all_corners]} {
        set cover "every corner triple of tcl/kit.tcl ([llength $corners]), in its order, a named triple by its name"
    } else {
        set cover "the corner(s) [join $corners {, }] only"
    }
    set lines [list \
        "# Verilog-A parameters of dineg_bias_va (cells/dineg_top/dineg_bias.va: the reference ref_dvbe and" \
        "# the DAC idac4 of dineg_top), one row per corner:" \
        "# $cover." \
        "# Written by `make biasparams` (tcl/va_top.tcl, dineg::step::biasparams) from the transistor top's" \
        "# iv bench (benches/iv.spice, schematic, codes [join $codes { }] at [join $temps { / }] C, runs/biasparams);" \
        "# never edited by hand." \
        "# I_LSB(T) = ilsb (alpha PTAT(T) + (1 - alpha) CTAT(T)) kc(T), PTAT and CTAT the closed forms of" \
        "# tcl/law.tcl; I0 = code I_LSB(T) sunk out of the core's IBIAS. ilsb (A, at 27 C) and alpha:" \
        "# least squares on the relative error of I0/code over the codes and temperatures; kc_lo/mid/hi:" \
        "# the law's mean residual at [join $temps { / }] C (1 = the pure law), piecewise linear between." \
        "# iqref_*: the reference's supply current, iqdac_*: the DAC's (code 15: its cascode bias; the" \
        "# model adds the (15 - code) I_LSB it steers to VDD), A, at [join $temps { / }] C." \
        "# fit_law_maxerr: worst I0 error of the pure law (kc = 1), fit_maxerr: of the model, over the" \
        "# fitted points (%); for information." \
        "# netlists: [join [lmap f $dineg::va::bias::sources {string cat $f " " [dineg::va::bias::digest [dineg::path $f]]}] {, }]" \
        [join [concat corner $cols $info] \t]]
    foreach c $corners {
        set all {}; set iq {}
        foreach t $temps {
            lassign [dineg::va::bias::readpoint [file join $sub meas iv-sch-$c-$t.tsv] $t] p q
            lappend all {*}$p
            dict set iq $t $q
        }
        if {[catch {dineg::va::bias::fit $all $iq} r]} { error "biasparams: corner $c: $r" }
        set row [list $c]
        foreach k [concat $cols $info] { lappend row [format %.7g [dict get $r $k]] }
        lappend lines [join $row \t]
        puts [format "%-10s ilsb %.4f uA alpha %.4f; kc %.5f / %.5f / %.5f; law within %+.3f %%, model within %+.3f %%; iq ref %.2f / %.2f / %.2f uA, dac %.2f / %.2f / %.2f uA" \
            $c [expr {[dict get $r ilsb] * 1e6}] [dict get $r alpha] [dict get $r kc_lo] [dict get $r kc_mid] [dict get $r kc_hi] \
            [dict get $r fit_law_maxerr] [dict get $r fit_maxerr] \
            {*}[lmap k {iqref_lo iqref_mid iqref_hi iqdac_lo iqdac_mid iqdac_hi} {expr {[dict get $r $k] * 1e6}}]]
    }
    set f [file normalize [dict get $o out]]
    file mkdir [file dirname $f]
    set fh [open $f.tmp w]; puts $fh [join $lines \n]; close $fh
    file rename -force $f.tmp $f
    # read back: what was written must be what the view reads
    dineg::va::bias::params $f
    puts [format "biasparams: %d corners (%d iv runs, %.1f s) in %.1f s -> %s" [llength $corners] [llength $cmds] \
        $runsecs [expr {([clock milliseconds] - $t0) / 1000.0}] $f]
}
