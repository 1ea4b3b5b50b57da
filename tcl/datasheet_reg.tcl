# datasheet_reg.tcl: the datasheet's section on the tuning register tune_reg (cells/tune_reg): its
# interface (pins, levels from the co-simulation view's bridges, the timing the benches drive, the
# reset code), the timing diagram, and the benches through the register (load, codeswitch, agree
# -words) from their records. Every figure comes from tcl/reg.tcl, the view and the records.

namespace eval dineg::datasheet {}

proc dineg::datasheet::reg_section {meas plots} {
    set lv [dineg::reg::levels]
    set vdd [dineg::kit::design vdd]
    set ns [lmap k {tclk tlead tload trst tedge} {format %g [expr {[dineg::reg::t $k] * 1e9}]}]
    lassign $ns tclk tlead tload trst tedge
    set half [format %g [expr {$tclk / 2}]]
    set rc $dineg::reg::reset_code
    set o "\n## Tuning register and serial load\n\n"
    append o "The code reaches B0..B3 through tune_reg (cells/tune_reg: the RTL and its design note), a $dineg::reg::nbits-bit serial-in, "
    append o "parallel-out register with a load strobe. It has no transistor view yet: the benches co-simulate its RTL (Verilator through "
    append o "ngspice's d_cosim, built at run time) between bridges at the top's [num $vdd] V levels (cells/tune_reg/tune_reg_cosim.spice).\n\n"
    set in "[num $vdd] V CMOS: low below [num [dict get $lv in_low]] V, high above [num [dict get $lv in_high]] V"
    append o [table {pin direction level function} [list \
        [list SDI in $in "serial data, most significant bit first, sampled on the rising SCLK edge"] \
        [list SCLK in $in "shift clock: each rising edge shifts SDI into the shift register"] \
        [list LOAD in $in "its rising edge copies the shift register to B3..B0; the outputs change on no other edge, so SCLK may run while LOAD is low"] \
        [list RSTN in $in "asynchronous reset, active low: the shift register and B3..B0 go to the reset code"] \
        [list B0..B3 "out, to dineg_top" "[num [dict get $lv out_low]] / [num [dict get $lv out_high]] V, [num [expr {[dict get $lv t_rise] * 1e9}]] ns edges" "the code, B0 + 2·B1 + 4·B2 + 8·B3"]]]
    append o "\nTiming assumed at the pins (the RTL has no timing of its own; every bench drives exactly this, and a gate-level register must meet it):\n\n"
    append o [table {parameter minimum} [list \
        [list "SCLK period (at most [format %g [expr {1e3 / $tclk}]] MHz)" "$tclk ns"] \
        [list "SDI setup before the rising SCLK edge" "$half ns"] \
        [list "SDI hold after the rising SCLK edge" "$half ns"] \
        [list "LOAD rising after the last falling SCLK edge" "$tlead ns"] \
        [list "LOAD high" "$tload ns"] \
        [list "RSTN low (after VDD is up)" "$trst ns"] \
        [list "edges (10–90 %)" "$tedge ns"]]]
    append o "\n**Reset code $rc ([dineg::reg::code_word $rc])**: mid code. Every row held at mid code (bandwidth, THD, drift) is characterised there, "
    append o "R12 sits mid-range and the supply is about half of code 15's, so a part powered up before its first load is a known, moderate "
    append o "negative resistor. A word of n < $dineg::reg::nbits bits shifts the register by n only: LOAD then gives "
    append o "((shift register before) << n | word) mod 16; after a reset, a 3-bit word loads itself.\n"
    append o [img $plots serial_load "Serial load timing"]

    append o "\n### R12 after a serial load\n\n"
    append o "Each word shifted in and loaded through the register, R12 at the origin once settled (load bench: vd held at ±2 mV, as the I–V "
    append o "bench's slope), against the same point with the code on the pins (the I–V bench's deck); the gate is "
    append o "[num [dict get $dineg::bench::load_limits pins]] % at each port and differentially, and every word must read back on B0..B3.\n\n"
    append o [load_table $meas]

    append o "\n### Code change under a [num [expr {[dict get [dineg::bench::codeswitch_defaults] freq] / 1e6}]] MHz signal\n\n"
    set cd [dineg::bench::codeswitch_defaults]
    append o "A [num [expr {[dict get $cd vpp] * 1e3}]] mVpp differential sine runs while the reset code, then the words [join [dict get $cd words] {, }] "
    append o "are loaded, every [dict get $cd periods] periods, each LOAD at a peak (codeswitch bench). After $dineg::bench::switch_settle periods each code's "
    append o "stretch is held against the same run with the code on the pins (gate [num [dict get $dineg::bench::switch_limits land]] % of its "
    append o "full scale) and against the code's DC I–V line with the cell's capacitance taken out (gate "
    append o "[num [dict get $dineg::bench::switch_limits line]] %); the nearest other code's line shows how far a wrong landing would read. "
    append o "Settling: from the rising LOAD until the run stays within the first gate.\n\n"
    append o [switch_table $meas]

    append o "\n### Agreement through the serial load\n\n[rowline [dineg::spec::row view_agreement]]\n\n"
    append o "The transistor top loaded word by word through the register, the Verilog-A top given each word's code as its code parameter "
    append o "(agree -words, every code): worst R12 mismatch (%, either port, codes 1..15):\n\n"
    append o [grid $meas view_agreement_serial va %+.2f absmax view_agreement]
    return $o
}

# R12 through the serial load at codes 1, 8, 15 per point, the worst difference from the pins.
proc dineg::datasheet::load_table {meas} {
    set pts [points $meas load_vs_pins sch]
    if {![llength $pts]} { return "not measured (`make load`)\n" }
    set rows {}; set keys {}
    foreach p $pts {
        set e [m $meas load_vs_pins sch {*}$p]
        set bad [m $meas load_readback_errors sch {*}$p]
        lappend rows [list {*}$p {*}[lmap c {1 8 15} {kohm [m $meas r12_serial_c$c sch {*}$p]}] \
            "[f %+.3f $e][expr {$e ne "" && ![dineg::bench::load_gate $e] ? " ✗" : ""}]" \
            [expr {$bad eq "" ? "—" : $bad == 0 ? "0" : "[f %.0f $bad] ✗"}]]
        lappend keys $e
    }
    set rows [boldworst $rows 5 $keys absmax]
    return [table {corner "T (°C)" "R12 code 1 (kΩ)" "code 8" "code 15" "through the register against the pins, worst (%)" "words read back wrong"} $rows]
}

# The code change under signal per point.
proc dineg::datasheet::switch_table {meas} {
    set pts [points $meas switch_land sch]
    if {![llength $pts]} { return "not measured (`make codeswitch`)\n" }
    set rows {}; set keys {}
    foreach p $pts {
        set land [m $meas switch_land sch {*}$p]; set line [m $meas switch_line sch {*}$p]
        lappend rows [list {*}$p \
            "[f %.3f $land][expr {$land ne "" && $land > [dict get $dineg::bench::switch_limits land] ? " ✗" : ""}]" \
            "[f %.2f $line][expr {$line ne "" && $line > [dict get $dineg::bench::switch_limits line] ? " ✗" : ""}]" \
            [f %.1f [m $meas switch_sep sch {*}$p]] [f %.0f [m $meas switch_settle_ns sch {*}$p]] [f %.1f [m $meas switch_glitch sch {*}$p]]]
        lappend keys $line
    }
    set rows [boldworst $rows 3 $keys max]
    set o [table {corner "T (°C)" "against the pins' run (%)" "against the DC line (%)" "nearest other code's line (%)" "slowest switch (ns)" "largest difference while switching (%)"} $rows]
    # where two codes' lines lie closer than the line gate, that gate cannot tell them apart
    set lim [dict get $dineg::bench::switch_limits line]
    set close [lmap p $pts {
        set v [m $meas switch_sep sch {*}$p]
        expr {$v ne "" && $v < $lim ? [join $p /] : [continue]}
    }]
    if {[llength $close]} {
        append o "\nAt [join $close {, }] °C another code's line lies within the line gate ([num $lim] %): two of the run's codes "
        append o "have nearly the same \\|R12\\| there (hot, \\|R12\\| at code 15 comes close to code 8's: the tuning tables above), so only "
        append o "the pins' run and the readback tell those codes apart.\n"
    }
    return $o
}
