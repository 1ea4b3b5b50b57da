# datasheet_user.tcl: the datasheet's sections a user includes and sizes the cell with (issue 16):
# how to include each view, the symbol and the examples; the conditions of use (the common-mode
# range to hold, each port's common-mode current, code 0, start-up); R12's part-to-part spread;
# Re Y12 and the cell's capacitance against frequency with the smallest tank resistance that
# still starts; the describing function (R_eff against amplitude); and the LC oscillator bench
# against the prediction from those. Every figure from the records under runs/meas (benches cm,
# mc, yac, df, osc) and the spec table; a missing one prints "—" or "not measured".

namespace eval dineg::datasheet {}

# The extreme of rows {value where ...}: sense min (the least value) or max (the greatest); the
# first of equal values. Returns the row, "" for no row. A value that is no number is an error.
proc dineg::datasheet::pick {sense rows} {
    if {$sense ni {min max}} { error "pick: sense '$sense' is neither min nor max" }
    set best ""
    foreach r $rows {
        set v [lindex $r 0]
        if {![string is double -strict $v]} { error "pick: value '$v' of '$r' is not a number" }
        if {$best eq "" || ($sense eq "min" ? $v < [lindex $best 0] : $v > [lindex $best 0])} { set best $r }
    }
    return $best
}

# Rows {value "corner/temp" code} of a per-code record id_c<code> over the named corners x
# temperatures of a view.
proc dineg::datasheet::code_rows {meas id view codes} {
    set rows {}
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            foreach k $codes {
                set v [m $meas ${id}_c$k $view $c $t]
                if {$v ne ""} { lappend rows [list $v $c/$t $k] }
            }
        }
    }
    return $rows
}

# How to include each view, the symbol and the examples.
proc dineg::datasheet::use_section {} {
    set vdd [dineg::kit::design vdd]
    set o "\n## Using the cell\n\n"
    append o "Both views are one include each, written by `make dropin` from the cells and the fitted tables "
    append o "(cells/dineg_top/dropin/; the tests run each as a user's deck and hold it to the benches: tests/test_21_dropin.tcl).\n\n"
    append o "Transistor view (ngspice 45, IHP SG13G2 kit 0.3.0, the kit's `.spiceinit` in the deck's folder, `PDK=ihp-sg13g2`):\n\n"
    append o "```\n.include <dineg>/cells/dineg_top/dropin/dineg_top.spice\n"
    append o [dineg::kit::corner_libs tt]
    append o "X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top\n```\n\n"
    append o "The named corners are the kit sections "
    append o [join [lmap c [dineg::kit::corner_names] {
        set s [dineg::kit::corner_sections $c]
        format "%s = %s/%s/%s" $c [dict get $s mos] [dict get $s res] [dict get $s hbt]
    }] ", "]
    append o " (MOS/RES/HBT; cornerCAP at cap_typ).\n\n"
    append o "Verilog-A view (no kit library; compile once with `openvaf dineg_top_va.va -o dineg_top_va.osdi`):\n\n"
    set order [dineg::dropin::corner_order]
    set idx [join [lmap c $order {format "%d %s" [lsearch -exact $order $c] $c}] ", "]
    append o "```\n.include <dineg>/cells/dineg_top/dropin/dineg_top_va.spice\n"
    append o "X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0\n.control\npre_osdi <dineg>/cells/dineg_top/dropin/dineg_top_va.osdi\n```\n\n"
    append o "corner: the index of a corner triple, 0..[expr {[llength $order] - 1}]: $idx (the named corners first, then the other "
    append o "triples in the order of tcl/kit.tcl; the wrapper's header lists each with its kit sections). Any other value stops the run "
    append o "with a message naming it. The bias (reference and DAC) takes the parameters fitted at the triple itself "
    append o "(cells/dineg_top/bias_params.tsv), the core those fitted at the named corner with the triple's MOS section; "
    append o "I0 reads as `@n.x1.nbias\[isink\]` (A) for an instance X1. The model's temperature is the circuit's plus "
    append o "dtemp (°C), its parameters fitted at [join $dineg::va::temps {, }] °C. "
    append o "xschem symbols: cells/dineg_top/dineg_top.sym and dineg_top_va.sym; example decks and schematics "
    append o "(an active load, an LC oscillator, each in both views): examples/ (examples/README.md).\n"
    return $o
}

# The conditions of use: what the circuit around the cell must hold, from the cm bench (the
# common-mode range, each port's common-mode current, R12 at code 0) and the start-up row.
proc dineg::datasheet::conditions_section {meas} {
    set vdd [dineg::kit::design vdd]; set vcm [dineg::kit::design vcm]
    set tol [expr {100 * $dineg::bench::cm_tol}]
    set o "\n### Conditions of use\n\n"
    append o "- Supply: VDD = $vdd V to VSS.\n"
    set codes {1 8 15}
    set lo [pick max [code_rows $meas cm_lo sch $codes]]
    set hi [pick min [code_rows $meas cm_hi sch $codes]]
    if {$lo eq "" || $hi eq ""} {
        append o "- Common mode: the cell has no common-mode path; the circuit around it holds V1 and V2 at $vcm V. Range not measured (`make cm`).\n"
    } else {
        append o [format "- Common mode: the cell has no common-mode path; the circuit around it must hold the mean of V1 and V2 at %s V, within %.2f .. %.2f V for R12 within %g %% of its value at %s V at every named corner and temperature (codes %s; narrowest at %s code %s below and %s code %s above; cm bench, %g mV steps, `make cm`). " \
            $vcm [lindex $lo 0] [lindex $hi 0] $tol $vcm [join $codes {, }] [lindex $lo 1] [lindex $lo 2] [lindex $hi 1] [lindex $hi 2] \
            [expr {1e3 * [dict get [dineg::bench::cm_defaults] step]}]]
        set sl [concat [code_rows $meas cm_slope sch $codes]]
        set smax [pick max $sl]; set smin [pick min $sl]
        if {$smax ne ""} {
            append o [format "R12 moves with the common mode by %+.2f .. %+.2f %% per 10 mV at %s V (%s code %s .. %s code %s). " \
                [lindex $smin 0] [lindex $smax 0] $vcm [lindex $smin 1] [lindex $smin 2] [lindex $smax 1] [lindex $smax 2]]
        }
        append o "A centre-tapped tank or inductor to a $vcm V source holds it; a resistive bias must also carry the ports' common-mode current below.\n"
    }
    set i1 [code_rows $meas cm_i1 sch $codes]
    set i2 [code_rows $meas cm_i2 sch $codes]
    set mx [pick max [concat $i1 $i2]]; set mn [pick min [concat $i1 $i2]]
    if {$mx eq ""} {
        append o "- Common-mode current per port: not measured (`make cm`).\n"
    } else {
        append o [format "- Common-mode DC current per port (out of V1 and out of V2 each, at V1 = V2 = %s V): %+.0f .. %+.0f nA (%s code %s .. %s code %s; positive: the cell sources it, the bias must sink it).\n" \
            $vcm [expr {[lindex $mn 0] * 1e9}] [expr {[lindex $mx 0] * 1e9}] [lindex $mn 1] [lindex $mn 2] [lindex $mx 1] [lindex $mx 2]]
    }
    set r0 [code_rows $meas cm_r12 sch 0]
    set w [pick max $r0]
    set s [pick min $r0]
    if {$w eq ""} {
        append o "- Code 0: not measured (`make cm`).\n"
    } else {
        append o [format "- Code 0 is not off: I0 = 0, yet the core's own bias keeps R12 negative, %s .. %s kΩ (%s .. %s; cm bench at %s V). To take the negative resistance out of a circuit, remove VDD or the tank, not the code.\n" \
            [kohm [lindex $s 0]] [kohm [lindex $w 0]] [lindex $s 1] [lindex $w 1] $vcm]
    }
    set st ""
    foreach x [dineg::spec::status [dineg::runs meas]] { if {[dict get [lindex $x 0] id] eq "ref_startup"} { set st $x } }
    if {$st eq "" || [lindex $st 3] eq ""} {
        append o "- Start-up: not measured (`make startup`).\n"
    } else {
        append o [format "- Start-up: after VDD ramps (0 to %s V in 1 µs) I0 settles within 1 %% in at most %.2f µs (%s; the reference start-up row); R12 holds its figure from then on. An oscillator starts from the noise of a real circuit; a simulation needs a kick (examples/lc_osc.spice).\n" \
            $vdd [lindex $st 3] [lindex $st 4]]
    }
    return $o
}

# R12's part-to-part spread from the mismatch Monte Carlo (mc bench).
proc dineg::datasheet::mc_spread {meas} {
    set n [m $meas zc_n sch tt]
    set s [m $meas r12_sigma_pct sch tt]
    if {$n eq "" || $s eq ""} { return "\nR12's part-to-part spread: not measured (`make mc`).\n" }
    return [format "\nR12's part-to-part spread at code 8 over the same %d seeds: mean %s kΩ, sigma %.2f %% of it (R12 of each seed the slope of its I–V at the origin; mc bench, benches/mc.spice). Most of it is the reference's: I_LSB itself spreads by %s %% (the DAC's mismatch Monte Carlo above), and R12 moves as I0^-1/2.\n" \
        [expr {int($n)}] [kohm [m $meas r12_mean sch tt]] $s [f %.2f [m $meas dac_lsb_sigma sch tt]]]
}

# A record scaled (k times), "" when missing.
proc dineg::datasheet::sc {v k} { return [expr {$v eq "" ? "" : $v * $k}] }

# Rp_min (kΩ) of a -Re Y12 record: the smallest parallel tank resistance that starts, "lossy"
# where the cell is no negative conductance at that frequency, "—" when not measured.
proc dineg::datasheet::rpmin {g} {
    if {$g eq ""} { return "—" }
    if {$g <= 0} { return "lossy" }
    return [format %.2f [expr {1e-3 / $g}]]
}

# The Y12 section: per code at tt 27 C every figure; over the named corners and temperatures the
# smallest starting tank resistance per frequency and the capacitance, at codes 1 4 8 12 15.
proc dineg::datasheet::yac_section {meas plots} {
    set tnom [dineg::kit::design tnom]
    set o "\n## Sizing an oscillator: Y12 against frequency\n\n"
    append o "Y12 = id/vd is the cell's differential admittance (id = (i1 − i2)/2 into V1, vd = V1 − V2, the common mode held), "
    append o "Re Y12 = 1/R12 < 0 at DC (yac bench, a fresh operating point and an ac sweep per code, schematic, `make yac`). "
    append o "A tank of parallel resistance Rp (its loss, across V1–V2) starts at f when Rp > Rp,min = −1/Re Y12(f): the rule "
    append o "\"starts when Rp > \\|R12\\|\" holds only where Re Y12(f) is still 1/R12. The cell's capacitance C = Im Y12/(2πf) adds to the tank's "
    append o "and pulls its frequency down. f2x: where Rp,min has doubled from its DC value; f0: where Re Y12 reaches 0 and the cell "
    append o "turns lossy (\"≥ 2000\": beyond the sweep).\n\n"
    set rows {}
    for {set c 1} {$c <= 15} {incr c} {
        set r [m $meas yac_r12_c$c sch tt $tnom]
        if {$r eq ""} continue
        lappend rows [list $c [kohm $r] {*}[lmap F {10M 20M 50M 100M} {rpmin [m $meas gneg_c${c}_$F sch tt $tnom]}] \
            [f %.0f [sc [m $meas ccell_c${c}_1M sch tt $tnom] 1e15]] [f %.0f [sc [m $meas ccell_c${c}_100M sch tt $tnom] 1e15]] \
            [fmhz [m $meas f2x_c$c sch tt $tnom]] [fmhz [m $meas fzero_c$c sch tt $tnom]]]
    }
    if {![llength $rows]} { return "$o not measured (`make yac`)\n" }
    append o "tt $tnom °C, every code:\n\n"
    append o [table {code "R12 (kΩ)" "Rp,min 10 MHz (kΩ)" "Rp,min 20 MHz" "Rp,min 50 MHz" "Rp,min 100 MHz" "C 1 MHz (fF)" "C 100 MHz (fF)" "f2x (MHz)" "f0 (MHz)"} $rows]
    append o [img $plots yac "Rp,min and C against frequency"]
    set codes {1 4 8 12 15}
    foreach F {10M 20M 50M 100M} {
        append o "\nRp,min (kΩ) at [string map {M { MHz}} $F], every named corner and temperature (the largest of each code in bold: the tank that starts there starts everywhere):\n\n"
        set rows {}; set keys {}
        foreach c [dineg::kit::corner_names] {
            foreach t [dineg::kit::design temps] {
                set r [list "$c $t °C"]
                set any 0
                foreach k $codes {
                    set g [m $meas gneg_c${k}_$F sch $c $t]
                    if {$g ne ""} { set any 1 }
                    lappend r [rpmin $g]
                }
                if {$any} { lappend rows $r }
            }
        }
        # the worst per code: the largest Rp,min, a lossy point worst of all
        set i 1
        foreach k $codes {
            set best ""; set bi -1; set j 0
            foreach r $rows {
                set v [lindex $r $i]
                set key [expr {$v eq "lossy" ? 1e99 : $v eq "—" ? "" : $v}]
                if {$key ne "" && ($best eq "" || $key > $best)} { set best $key; set bi $j }
                incr j
            }
            if {$bi >= 0} { lset rows $bi $i "**[lindex $rows $bi $i]**" }
            incr i
        }
        append o [table [concat point [lmap k $codes {string cat "code $k"}]] $rows]
    }
    append o "\nC (fF) at 20 MHz, every named corner and temperature:\n\n"
    set rows {}
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            set r [list "$c $t °C"]; set any 0
            foreach k $codes {
                set v [m $meas ccell_c${k}_20M sch $c $t]
                if {$v ne ""} { set any 1 }
                lappend r [f %.0f [sc $v 1e15]]
            }
            if {$any} { lappend rows $r }
        }
    }
    append o [table [concat point [lmap k $codes {string cat "code $k"}]] $rows]
    return $o
}

# A frequency record in MHz, the sweep's top printed as a bound.
proc dineg::datasheet::fmhz {v} {
    if {$v eq ""} { return "—" }
    if {$v >= $dineg::bench::yac_fstop / 1e6} { return "≥ [format %.0f $v]" }
    return [format %.1f $v]
}

# The describing-function section: per code and frequency at tt 27 C, the small-signal R_eff, the
# 1 % compression amplitude, the periodic range and the supply under a 0.4 V peak swing; over the
# named corners and temperatures the compression amplitude and the supply at 20 MHz.
proc dineg::datasheet::df_section {meas plots} {
    set tnom [dineg::kit::design tnom]
    set sw $dineg::bench::df_swing
    set o "\n## Large signal: the describing function\n\n"
    append o "A sine of set amplitude A (the peak of V1 − V2) across the cell, the common mode held; R_eff(A) = A over the in-phase "
    append o "fundamental of id, the resistance an oscillator of amplitude A sees (df bench, a stair of amplitudes per transient, "
    append o "schematic, `make df`). An LC oscillator whose tank resistance is Rp settles where \\|R_eff(A)\\| = Rp. "
    append o "A1%: the amplitude at which \\|R_eff\\| has risen 1 % over its small-signal value (\"≥\": not within the periodic range). "
    append o "Periodic to: the amplitude up to which the cell's current repeats at the drive's period (within "
    append o "[num $dineg::bench::df_maxnonper] %); driven harder at tens of MHz the cell answers with a subharmonic, where no describing "
    append o "function exists and an oscillator may not settle to a sine. Supply: the mean VDD current at rest and under a $sw V peak swing.\n\n"
    set rows {}
    foreach c {1 4 8 12 15} {
        foreach F {1M 20M 60M} {
            set r0 [m $meas reff0_c${c}_$F sch tt $tnom]
            if {$r0 eq ""} continue
            set a1 [m $meas a1pct_c${c}_$F sch tt $tnom]; set ap [m $meas aper_c${c}_$F sch tt $tnom]
            lappend rows [list $c [string map {M { MHz}} $F] [kohm $r0] [a1fmt $a1 $ap] [f %.2f $ap] \
                [f %.1f [sc [m $meas isup0_c${c}_$F sch tt $tnom] 1e6]] [f %.1f [sc [m $meas isw_c${c}_$F sch tt $tnom] 1e6]]]
        }
    }
    if {![llength $rows]} { return "$o not measured (`make df`)\n" }
    append o "tt $tnom °C:\n\n"
    append o [table [list code f "R_eff small signal (kΩ)" "A1% (V peak)" "periodic to (V peak)" "supply at rest (µA)" "supply at $sw V peak (µA)"] $rows]
    append o [img $plots df "|R_eff| against amplitude"]
    append o "\nAt 20 MHz, every named corner and temperature: A1% (V peak) and the supply's rise under a $sw V peak swing (%):\n\n"
    set rows {}
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            set r [list "$c $t °C"]; set any 0
            foreach k {1 8 15} {
                set a1 [m $meas a1pct_c${k}_20M sch $c $t]; set ap [m $meas aper_c${k}_20M sch $c $t]
                set i0 [m $meas isup0_c${k}_20M sch $c $t]; set iw [m $meas isw_c${k}_20M sch $c $t]
                if {$a1 ne ""} { set any 1 }
                lappend r [a1fmt $a1 $ap] [f %+.1f [expr {$i0 eq "" || $iw eq "" ? "" : 100 * ($iw / $i0 - 1)}]]
            }
            if {$any} { lappend rows $r }
        }
    }
    append o [table {point "A1% code 1" "supply rise code 1" "A1% code 8" "supply rise code 8" "A1% code 15" "supply rise code 15"} $rows]
    return $o
}

# A 1 % compression amplitude: the record, "≥" it when it is the periodic range's top (not reached).
proc dineg::datasheet::a1fmt {a1 ap} {
    if {$a1 eq ""} { return "—" }
    if {$ap ne "" && $a1 >= $ap} { return "≥ [format %.2f $a1]" }
    return [format %.3f $a1]
}

# The oscillator cases that have records: {corner temp case} from the files
# runs/meas/osc-<view>-<corner>-<temp>-<case>.tsv, the named corners in the kit's order, then the
# temperature, the tank frequency and the code rising.
proc dineg::datasheet::osc_cases {dir view} {
    set out {}
    foreach f [glob -nocomplain -directory $dir osc-$view-*.tsv] {
        if {![regexp "^osc-$view-(\[a-z_\]+)-(-?\[0-9.\]+)-(f(\[0-9.\]+)M\\S*_c(\[0-9\]+))\\.tsv\$" [file tail $f] -> c t k fm code]} continue
        if {$c ni [dineg::kit::corner_names]} continue
        lappend out [list [lsearch [dineg::kit::corner_names] $c] $t $fm $code $c $k]
    }
    set out [lsort -integer -index 3 $out]
    set out [lsort -real -index 2 $out]
    set out [lsort -real -index 1 $out]
    set out [lsort -integer -index 0 $out]
    return [lmap r $out {list [lindex $r 4] [lindex $r 1] [lindex $r 5]}]
}

# The oscillator bench against the prediction: every case with a record, and the tally.
proc dineg::datasheet::osc_section {} {
    set o "\n## LC oscillator: the transistors against the prediction\n\n"
    append o "A tank a user would pick across V1–V2 (osc bench, `make osc`): Rp = 14 kΩ and C in parallel, L in two halves to a 0.6 V "
    append o "centre tap that holds the common mode, Q = 10 (L = Rp/(Q ω0), C = 1/(ω0² L)), kicked once after the operating point. "
    append o "The prediction is the datasheet's: f from ω² L (C + C_cell(f)) = 1, start where Rp > Rp,min(f) (margin = Rp/Rp,min − 1), "
    append o "the amplitude where \\|R_eff(A)\\| = Rp (the describing function at that f). The bench's acceptance: the transistors start "
    append o "exactly where predicted and, where they settle, to within [format %g [expr {100 * $dineg::bench::osc_amp_tol}]] % of the predicted amplitude.\n\n"
    set cases [osc_cases [dineg::runs meas] sch]
    if {![llength $cases]} { return "$o not measured (`make osc`)\n" }
    set tab [dineg::bench::osc_table sch $cases]
    set rows {}
    set yn {0 no 1 yes}
    set worst ""
    foreach d [dict get $tab rows] {
        set amp [dict get $d amp]; set ap [dict get $d amp_pred]
        set err [expr {$amp ne "" && $ap ne "" ? 100 * ($amp / $ap - 1) : ""}]
        if {$err ne "" && ($worst eq "" || abs($err) > abs([lindex $worst 0]))} { set worst [list $err "[dict get $d corner]/[dict get $d temp] [dict get $d case]"] }
        lappend rows [list "[dict get $d corner] [dict get $d temp] °C" [dict get $d case] [format %+.1f [expr {100 * [dict get $d margin]}]] \
            "[dict get $yn [dict get $d start]] / [dict get $yn [dict get $d start_pred]]" \
            [format "%.2f / %.2f" [dict get $d freq] [dict get $d fpred]] \
            [f %.3f $amp [expr {[dict get $d start] ? "unsettled" : "—"}]] [f %.3f $ap] \
            [f %+.1f $err] [f %.2f [dict get $d tstart]] \
            [expr {[dict get $d agree] ? "agrees" : "**miss**"}]]
    }
    set n [llength $cases]
    set nm [llength [dict get $tab miss]]; set nf [llength [dict get $tab failed]]
    append o [format "%d cases: %d agree, %d miss%s%s; the largest amplitude error %s.\n\n" $n [expr {$n - $nm - $nf}] $nm \
        [expr {$nm ? " ([join [dict get $tab miss] {, }])" : ""}] [expr {$nf ? ", $nf without a record" : ""}] \
        [expr {$worst eq "" ? "—" : [format "%+.1f %% (%s)" {*}$worst]}]]
    append o [table {point case "margin (%)" "starts: transistors / predicted" "f (MHz): transistors / predicted" "amplitude (V peak)" "predicted (V peak)" "error (%)" "start-up (µs)" verdict} $rows]
    return $o
}
