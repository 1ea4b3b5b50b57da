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
    set i 0
    set idx [join [lmap c [dineg::kit::corner_names] {format "%d %s" [expr {[incr i] - 1}] $c}] ", "]
    append o "```\n.include <dineg>/cells/dineg_top/dropin/dineg_top_va.spice\n"
    append o "X1 V1 V2 VDD VSS B0 B1 B2 B3 dineg_top_va corner=0 dtemp=0\n.control\npre_osdi <dineg>/cells/dineg_top/dropin/dineg_top_va.osdi\n```\n\n"
    append o "corner: $idx (any other index stops the run with a message); the model's temperature is the circuit's plus "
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
