# datasheet.tcl: datasheet/negres_core.md (the file keeps its Release 1 name) from the measurement
# records and sign-off summaries under runs/, and its plots (tcl/plot.tcl). The product it
# describes is the top cell dineg_top: the core negres_core, its npn13G2 reference ref_dvbe, the
# 4-bit DAC idac4 and the decoupling cap_cmim, the code on B0..B3; every spec figure is the top's
# (runs/meas). One table per spec row over corner x temperature with the worst case in bold; the
# schematic and the extracted layout side by side at every point the extracted view was measured;
# the temperature, start-up, DAC, supply-split and corner-triple sections from the benches of
# Release 2. Every constant it prints (supply, I_LSB, the I0 law, the DAC's limits) comes from
# tcl/kit.tcl, tcl/law.tcl and the benches, never from this file. Only points that have records
# appear in the side-by-side tables; a missing figure prints "—", so a partial run still writes a
# datasheet. Run times are left out so the file changes only when a figure does.

namespace eval dineg::datasheet {}

proc dineg::datasheet::summary {step} {
    set f [dineg::runs $step summary.txt]
    if {![file readable $f]} { return {} }
    set fh [open $f]; set d {}
    foreach l [split [read $fh] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    close $fh
    return $d
}

# measurement lookup: id view corner temp -> value or "" (the first record of that key, as the
# files are read in order). An index of the last record list is kept: the corner-triple table
# looks up hundreds of figures in thousands of records.
namespace eval dineg::datasheet {
    variable idxsrc ""
    variable idx {}
}
proc dineg::datasheet::m {meas id view corner {temp 27}} {
    variable idxsrc; variable idx
    if {$idxsrc ne $meas} {
        set idx {}
        foreach r $meas {
            lassign $r i v vw c t
            set k [list $i $vw $c $t]
            if {![dict exists $idx $k]} { dict set idx $k $v }
        }
        set idxsrc $meas
    }
    set k [list $id $view $corner $temp]
    return [expr {[dict exists $idx $k] ? [dict get $idx $k] : ""}]
}

proc dineg::datasheet::kohm {v} {
    if {$v eq ""} { return "—" }
    return [format %.3f [expr {$v / 1e3}]]
}

# A value through a format, or "—" when it is missing. format, not expr: a record such as "+29.5"
# read back through expr would lose its sign, %+ keeps it.
proc dineg::datasheet::f {fmt v {missing "—"}} {
    if {$v eq ""} { return $missing }
    return [format $fmt $v]
}

# The points {corner temp} at which any of ids has a record in view: corners in the kit's order,
# temperatures rising. Spans (-40..125) are not points.
proc dineg::datasheet::points {meas ids views} {
    set seen {}
    foreach r $meas {
        lassign $r i v vw c t
        if {$i in $ids && $vw in $views && [string is double -strict $t]} { dict set seen $c $t 1 }
    }
    set out {}
    foreach c [dineg::kit::corner_names] {
        if {![dict exists $seen $c]} continue
        foreach t [lsort -real [dict keys [dict get $seen $c]]] { lappend out [list $c $t] }
    }
    return $out
}

# Extracted against schematic in %: pex / sch - 1 (R12 and the bandwidth keep their sign in the
# ratio), or "" when either is missing.
proc dineg::datasheet::reldiff {s p} {
    if {$s eq "" || $p eq "" || $s == 0} { return "" }
    return [expr {($p / double($s) - 1.0) * 100.0}]
}

# Mark the worst of a column in a list of table rows (lists of cells): the cell at col whose
# number (key list, "" for none) is worst under sense is put in bold, once.
proc dineg::datasheet::boldworst {rows col keys sense} {
    set vals [lmap k $keys { expr {$k eq "" ? [continue] : $k} }]
    if {[llength $vals] < 2 || [llength [lsort -unique -real $vals]] == 1} { return $rows }
    set w [dineg::spec::worst $sense $vals]
    set i 0
    foreach k $keys {
        if {$k ne "" && $k == $w} { lset rows $i $col "**[lindex $rows $i $col]**"; break }
        incr i
    }
    return $rows
}

proc dineg::datasheet::table {head rows} {
    set o "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append o "| [join $r { | }] |\n" }
    return $o
}

# A value against a spec row: " ✗" when it misses, "" when it holds or is missing.
proc dineg::datasheet::missmark {specid v} {
    if {$specid eq "" || $v eq ""} { return "" }
    return [expr {[dineg::spec::hold $specid $v] ? "" : " ✗"}]
}

# LEF SIZE line -> {w h}
proc dineg::datasheet::size {} {
    set f [dineg::path cells negres_core negres_core.lef]
    if {![file readable $f]} { return "" }
    set fh [open $f]; set x [read $fh]; close $fh
    if {[regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $x -> w h]} { return [list $w $h] }
    return ""
}

# One figure over corner (rows) x temperature (columns); the worst under sense in bold,
# values outside the limit (when a spec row id is given) marked with a trailing "✗".
proc dineg::datasheet::grid {meas id view fmt sense {specid ""} {temps ""}} {
    if {$temps eq ""} { set temps [dineg::kit::design temps] }
    set corners [dineg::kit::corner_names]
    set vals {}
    foreach c $corners { foreach t $temps {
        set v [m $meas $id $view $c $t]
        if {$v ne ""} { lappend vals $v }
    } }
    if {![llength $vals]} { return "not measured\n" }
    set w [dineg::spec::worst $sense $vals]
    # the worst is marked once (its first place), and not at all when every value is the same
    set marked [expr {[llength [lsort -unique -real $vals]] == 1}]
    set o "| corner |"
    foreach t $temps { append o " $t °C |" }
    append o "\n|---|[string repeat ---| [llength $temps]]\n"
    foreach c $corners {
        append o "| $c |"
        foreach t $temps {
            set v [m $meas $id $view $c $t]
            if {$v eq ""} { append o " — |"; continue }
            set s [format $fmt $v][missmark $specid $v]
            if {!$marked && $v == $w} { set s "**$s**"; set marked 1 }
            append o " $s |"
        }
        append o "\n"
    }
    return $o
}

# R12 against the code at one temperature, one column per corner, and beside it I0, the current
# the DAC sinks out of the core at that code (i0_c<code>, µA), one column per corner; "I0 design"
# is code x I_LSB x L(T). A row only where a record exists.
proc dineg::datasheet::tuning_table {meas t} {
    set cs [dineg::kit::corner_names]
    set n [llength $cs]
    set top [lindex [dineg::kit::design codes] 1]
    set o "At $t °C:\n\n| code | I0 design (µA) |"
    foreach c $cs { append o " $c |" }
    foreach c $cs { append o " I0 $c |" }
    append o "\n|---|---|[string repeat ---| [expr {2 * $n}]]\n"
    set nrow 0
    for {set code 1} {$code <= $top} {incr code} {
        set row "| $code | [format %.2f [expr {$code * [dineg::bench::ilsb $t] * 1e6}]] |"
        set any 0
        foreach c $cs {
            set v [m $meas r12_c$code sch $c $t]
            if {$v ne ""} { set any 1 }
            append row " [kohm $v] |"
        }
        foreach c $cs {
            set v [m $meas i0_c$code sch $c $t]
            if {$v ne ""} { set any 1 }
            append row " [f %.3f $v] |"
        }
        if {$any} { append o "$row\n"; incr nrow }
    }
    if {!$nrow} { append o "| — | — |[string repeat " — |" [expr {2 * $n}]]\n"; return $o }
    # |R12| must fall with every code step, and I0 rise; the first step where either turns is named
    set row "| monotonic | |"
    foreach c $cs {
        set prev ""; set bad ""
        for {set code 1} {$code <= $top} {incr code} {
            set v [m $meas r12_c$code sch $c $t]
            if {$v eq ""} continue
            if {$prev ne "" && abs($v) >= abs($prev) && $bad eq ""} { set bad $code }
            set prev $v
        }
        append row [expr {$bad eq "" ? " yes |" : " no: rises at code $bad ✗ |"}]
    }
    foreach c $cs {
        set prev ""; set bad ""; set seen 0
        for {set code 1} {$code <= $top} {incr code} {
            set v [m $meas i0_c$code sch $c $t]
            if {$v eq ""} continue
            incr seen
            if {$prev ne "" && $v <= $prev && $bad eq ""} { set bad $code }
            set prev $v
        }
        append row [expr {$seen < 2 ? " — |" : $bad eq "" ? " yes |" : " no: falls at code $bad ✗ |"}]
    }
    append o "$row\n"
    return $o
}

proc dineg::datasheet::rowline {r} {
    set u [dineg::spec::unitsfx $r]
    return "Limit (the specification's): [dict get $r sense] [dict get $r limit]$u ([dict get $r class]); [dict get $r conditions]; bench `[dict get $r bench]`, view [dict get $r view]."
}

# ---- header: the product, the bias and its temperature law, the pins ----

# A number in prose: a minus sign, not a hyphen.
proc dineg::datasheet::num {v} {
    return [string map {- −} [format %.6g $v]]
}

# The named corners as kit sections: "tt (MOS tt, RES typ, HBT typ), ...".
proc dineg::datasheet::corner_words {} {
    set out {}
    foreach c [dineg::kit::corner_names] {
        set s [dineg::kit::corner_sections $c]
        set w {}
        foreach fam {mos res hbt} { lappend w "[string toupper $fam] [string range [dict get $s $fam] [string length $fam]+1 end]" }
        lappend out "$c ([join $w {, }])"
    }
    return [join $out {, }]
}

# The top cell's netlist as {pins {..} insts {{name nodes model params} ..}}.
proc dineg::datasheet::topcell {} {
    lassign [dineg::top::instances [dineg::top::file]] pins insts
    return [dict create pins $pins insts $insts]
}

# The pin names of a block instance's model, in its node order; "" for a kit device.
proc dineg::datasheet::block_pins {model} {
    if {[catch {dineg::top::block_file $model} f]} { return "" }
    return [dineg::subckt_pins $f $model]
}

# What each block of the top does.
proc dineg::datasheet::block_role {model params} {
    switch -- $model {
        negres_core { return "the floating negative resistor: R12 between V1 and V2, set by the bias current I0 it draws out of IBIAS" }
        ref_dvbe    { return "npn13G2 ΔVbe reference: sources I_LSB(T) = I_LSB × L(T) into IREF" }
        idac4       { return "4-bit binary current-steering DAC: copies I_LSB and sinks I0 = code × I_LSB(T) out of the core's IBIAS" }
        cap_cmim    { return "VDD decoupling, MIM capacitor ([join $params {, }])" }
        default     { return "—" }
    }
}

proc dineg::datasheet::header {meas} {
    set ilsb [dineg::kit::design ilsb]
    set tnom [dineg::kit::design tnom]
    set vdd [dineg::kit::design vdd]
    set a [dineg::law::design_alpha]
    set b [expr {1.0 - $a}]
    set tc [topcell]
    set o "Kit ihp-sg13g2, corners as MOS/RES/HBT section triples: [corner_words]; ngspice 45, OpenVAF, Magic 8.3, KLayout 0.30. "
    append o "Supply $vdd V, common mode [dineg::kit::design vcm] V, at [join [dineg::kit::design temps] {, }] °C. "
    append o "In the tables the worst case of each figure is **bold** and a value outside the specification's limit is marked ✗; "
    append o "a figure without a record prints —. Hand analysis of the core from the operating points, and the reading of these "
    append o "tables against the specification: cells/negres_core/hand.md.\n\n"
    append o "## Product\n\n"
    append o "The product is the top cell **dineg_top** (cells/dineg_top/dineg_top.spice): a tunable floating negative resistor "
    append o "between V1 and V2 with its own bias, set by a 4-bit code on B0..B3. Every figure of this datasheet is the top cell's "
    append o "(records under runs/meas), I0 and its temperature law being the circuit's own. Its blocks:\n\n"
    set rows {}
    foreach i [dict get $tc insts] {
        lassign $i name nodes model params
        lappend rows [list $name $model [join $nodes { }] [block_role $model $params]]
    }
    append o [table {instance cell nets role} $rows]
    append o "\n## Bias and its temperature law\n\n"
    set dir [dineg::bench::ibias_dir [dineg::bench::cellfile sch]]
    append o "I0 = code × I_LSB × L(T), I_LSB = [num [expr {$ilsb * 1e6}]] µA at $tnom °C, code 0..15 = B0 + 2·B1 + 4·B2 + 8·B3. "
    append o "The npn13G2 ΔVbe reference (ref_dvbe) sources I_LSB(T) into IREF; the DAC (idac4) copies it into binary-weighted sinks and, "
    if {$dir eq "out"} {
        append o "at the code, draws I0 **out of** IBIAS, the core's bias node: the DAC sinks I0, and a PMOS diode inside the core (to VDD) takes it and copies it into the followers. "
    } else {
        append o "at the code, pushes I0 **into** IBIAS, onto an NMOS bias diode inside the core. "
    }
    append o "IBIAS and IREF are internal nets of the top cell, not pins.\n\n"
    append o "L(T) = α·PTAT(T) + β·CTAT(T), α + β = 1: the mix the npn13G2 ΔVbe reference is drawn to make, with both currents "
    append o "normalised to 1 at $tnom °C (PTAT = ΔVbe/R1, CTAT = Vbe/R2, rppd resistors). "
    append o "**Design α = [num $a], β = [num $b]** (tcl/kit.tcl)"
    if {$b < 0} {
        append o ": β < 0, so the reference delivers its PTAT current less a CTAT current. "
    } else {
        append o ". "
    }
    append o "The PTAT and CTAT shapes are closed forms that tcl/law.tcl fits to the kit's devices (refshape bench, hbt_typ, res_typ). "
    append o "cells/negres_core/ilaw.md derives α from K(T) of the core. The last column is the I0 the top cell makes at code 8, tt "
    append o "(I–V bench); the temperature section below holds it against the law at every corner.\n\n"
    set codes [list 1 [expr {([lindex [dineg::kit::design codes] 1] + 1) / 2}] [lindex [dineg::kit::design codes] 1]]
    set head {"T (°C)" PTAT CTAT L(T)}
    foreach c $codes { lappend head "I0 at code $c (µA)" }
    lappend head "I0 at code 8, tt, measured (µA)"
    set rows {}
    foreach t [lsort -real -unique [concat [dineg::kit::design temps] $tnom]] {
        set l [dineg::law::factor ref $t]
        set r [list $t [format %.4f [dineg::law::ptat $t]] [format %.4f [dineg::law::ctat $t]] [format %.4f $l]]
        foreach c $codes { lappend r [format %.2f [expr {$c * $ilsb * $l * 1e6}]] }
        lappend r [f %.3f [m $meas i0_c8 sch tt $t]]
        lappend rows $r
    }
    append o [table $head $rows]

    append o "\n## Pins\n\n"
    append o "The pins of dineg_top, in its subckt order. The code is code = B0 + 2·B1 + 4·B2 + 8·B3: B0..B3 are $vdd V CMOS logic "
    append o "inputs (each drives a DAC switch gate and a local inverter), logic 0 = VSS, logic 1 = VDD; they have no pull resistor, "
    append o "so every bit must be driven. Code 0 sinks no I0: the core is unbiased but not off, its composites still conduct "
    append o "(|G12| at code 0 is a large fraction of code 1's, up to the whole of it hot: the agreement bench prints it per corner), "
    append o "so code 0 is no way to take the negative resistance out of a circuit.\n\n"
    set rows {}
    foreach p [dict get $tc pins] {
        set P [string toupper $p]
        switch -glob -- $P {
            V1 - V2 { set fn "terminal of the floating negative resistor; the common mode ([dineg::kit::design vcm] V) is held by the circuit around it (the cell has no common-mode path)" }
            VDD { set fn "$vdd V supply: core, reference and DAC" }
            VSS { set fn "ground, substrate" }
            B[0-9] {
                set k [string range $P 1 end]
                set fn [format "code bit %d (weight %d: adds %s µA × L(T) to I0), %s V CMOS input: 0 = VSS, 1 = VDD" \
                    $k [expr {1 << $k}] [num [expr {(1 << $k) * $ilsb * 1e6}]] $vdd]
            }
            default { set fn "—" }
        }
        lappend rows [list $p $fn]
    }
    append o [table {pin function} $rows]
    # internal nets between the blocks: every net of an instance that is not a pin
    set joins {}
    foreach i [dict get $tc insts] {
        lassign $i name nodes model
        set bp [block_pins $model]
        foreach n $nodes p $bp {
            if {$n eq "" || [string toupper $n] in [string toupper [dict get $tc pins]]} continue
            dict lappend joins $n "$name.[expr {$p eq "" ? "?" : $p}] ($model)"
        }
    }
    if {[dict size $joins]} {
        append o "\nInternal nets (not pins):\n\n"
        set rows {}
        dict for {n js} $joins {
            switch -- [string toupper $n] {
                IBIAS {
                    if {$dir eq "out"} {
                        set fn "the core's bias: I0 flows **out of** the core into the DAC, which sinks it; inside the core, a PMOS diode to VDD"
                    } else {
                        set fn "the core's bias: I0 flows into the core; inside, an NMOS diode to VSS"
                    }
                }
                IREF { set fn "I_LSB(T) from the reference into the DAC's reference diode" }
                default { set fn "—" }
            }
            lappend rows [list $n $fn [join $js {, }]]
        }
        append o [table {net function joins} $rows]
    }
    return $o
}

# ---- schematic against extracted layout ----

# R12 at the codes (iv bench), one row per point and code where the extracted view has a record.
proc dineg::datasheet::r12_views {meas codes} {
    set ids [lmap c $codes { string cat r12_c $c }]
    set pts [points $meas $ids pex]
    if {![llength $pts]} { return "Extracted view not measured (`make iv-pex`).\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        foreach code $codes {
            set s [m $meas r12_c$code sch $c $t]; set x [m $meas r12_c$code pex $c $t]
            set d [reldiff $s $x]
            lappend rows [list $c $t $code [kohm $s] [kohm $x] [f "%+.2f %%" $d]]
            lappend keys $d
        }
    }
    set rows [boldworst $rows 5 $keys absmax]
    return [table {corner "T (°C)" code "schematic (kΩ)" "extracted (kΩ)" "difference"} $rows]
}

# THD (thd bench) schematic | extracted at every point the extracted view has a record.
proc dineg::datasheet::thd_views {meas} {
    set pts [points $meas thd pex]
    if {![llength $pts]} { return "Extracted view not measured (`tclsh tcl/flow.tcl sweep -bench thd -views pex`).\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        set s [m $meas thd sch $c $t]; set x [m $meas thd pex $c $t]
        set d [expr {$s ne "" && $x ne "" ? $x - $s : ""}]
        lappend rows [list $c $t "[f %.3f $s][missmark thd $s]" "[f %.3f $x][missmark thd $x]" [f %+.3f $d]]
        lappend keys $x
    }
    set rows [boldworst $rows 3 $keys max]
    return [table {corner "T (°C)" "schematic THD (%)" "extracted THD (%)" "extracted − schematic (% points)"} $rows]
}

# |Z12| bandwidth and peaking (ac bench) schematic | extracted at every point either view has.
proc dineg::datasheet::bw_views {meas} {
    set pts [points $meas {bw_z12 z12_peak_db} {sch pex}]
    if {![llength $pts]} { return "not measured\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        set s [m $meas bw_z12 sch $c $t]; set x [m $meas bw_z12 pex $c $t]
        set ps [m $meas z12_peak_db sch $c $t]; set px [m $meas z12_peak_db pex $c $t]
        lappend rows [list $c $t [f %.1f $s] "[f %.1f $x][missmark bw_z12 $x]" [f "%+.1f %%" [reldiff $s $x]] \
            [f %.2f $ps] [f %.2f $px] [f %+.2f [expr {$ps ne "" && $px ne "" ? $px - $ps : ""}]]]
        lappend keys $x
    }
    set rows [boldworst $rows 3 $keys min]
    return [table {corner "T (°C)" "schematic (MHz)" "extracted (MHz)" "extracted vs schematic" \
        "peaking, schematic (dB)" "peaking, extracted (dB)" "peaking rise (dB)"} $rows]
}

# ---- temperature (the temp bench on the top cell) ----

# The span of the drift row as numbers: {tlo thi}.
proc dineg::datasheet::span {} {
    set sp [dict get [dineg::spec::row r12_drift] temps]
    if {![regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} $sp -> lo hi]} { error "spec row r12_drift: temps '$sp' is not a span lo..hi" }
    return [list $lo $hi]
}

# The value of a column of a corner's temperature data at temperature t, or "".
proc dineg::datasheet::at_temp {d key t} {
    if {$d eq ""} { return "" }
    foreach tt [dict get $d T] v [dict get $d $key] { if {$tt == $t} { return $v } }
    return ""
}

# Per corner: the worst R12 drift (the spec row), I0's worst departure from the design law, and
# R12 and I0 at the ends of the span and at tnom (drift.dat). "not measured" when no corner has
# either a record or a file.
proc dineg::datasheet::drift_table {meas} {
    set r [dineg::spec::row r12_drift]
    set sp [dict get $r temps]
    set view [dict get $r view]
    lassign [span] tlo thi
    set tnom [dineg::kit::design tnom]
    set ts [list $tlo $tnom $thi]
    set rows {}; set keys {}; set any 0
    foreach c [dineg::kit::corner_names] {
        set d [m $meas r12_drift $view $c $sp]; set e [m $meas i0_tc $view $c $sp]
        set dd [dineg::plot::top_temp $c]
        if {"$d$e" ne "" || $dd ne ""} { set any 1 }
        set row [list $c "[f %+.2f $d][missmark r12_drift $d]" [f %+.2f $e]]
        foreach t $ts { lappend row [kohm [at_temp $dd r12 $t]] }
        foreach t $ts { set v [at_temp $dd i0 $t]; lappend row [f %.3f [expr {$v eq "" ? "" : $v * 1e6}]] }
        lappend rows $row
        lappend keys $d
    }
    if {!$any} { return "not measured (`make temp`)\n" }
    set rows [boldworst $rows 1 $keys absmax]
    set head [list corner "R12 drift (%)" "I0 against the design law (%)"]
    foreach t $ts { lappend head "R12 at $t °C (kΩ)" }
    foreach t $ts { lappend head "I0 at $t °C (µA)" }
    return [table $head $rows]
}

# Drift (%) of R12 against tnom per temperature, per corner (the temp bench's drift.dat): one row
# per corner that has the file; "" when none has.
proc dineg::datasheet::drift_by_temp {} {
    set temps {}; set byc {}
    foreach c [dineg::kit::corner_names] {
        set d [dineg::plot::drift_curve $c]
        if {$d eq ""} continue
        dict set byc $c $d
        foreach {t -} $d { if {$t ni $temps} { lappend temps $t } }
    }
    if {![dict size $byc]} { return "" }
    set temps [lsort -real $temps]
    set rows {}
    dict for {c d} $byc {
        set r [list $c]
        foreach t $temps {
            set v ""
            foreach {tt x} $d { if {$tt == $t} { set v $x } }
            lappend r [f %+.2f $v]
        }
        lappend rows $r
    }
    return [table [concat corner [lmap t $temps { string cat "$t °C" }]] $rows]
}

# ---- supply split, DAC, corner triples ----

# The supply at code 15 split by block (VDD into each: the core, which I0 enters through, the
# reference and the DAC), at every point with any of the records; the worst total in bold.
proc dineg::datasheet::supply_split {meas} {
    set ids {isupply_c15 isup_core_c15 isup_ref_c15 isup_dac_c15}
    set pts [points $meas $ids sch]
    if {![llength $pts]} { return "not measured (`make iv`)\n" }
    set rows {}; set keys {}
    foreach p $pts {
        lassign $p c t
        lassign [lmap id $ids { m $meas $id sch $c $t }] tot core ref dac
        lappend rows [list $c $t "[f %.1f $tot][missmark isupply_c15 $tot]" [f %.1f $core] [f %.2f $ref] [f %.2f $dac]]
        lappend keys $tot
    }
    set rows [boldworst $rows 2 $keys max]
    return [table {corner "T (°C)" "total (µA)" "core (µA)" "reference (µA)" "DAC (µA)"} $rows]
}

# The reference's two loops (loopgain bench): DC loop gain, unity-gain frequency and phase margin
# of the PTAT and CTAT loops at every point measured; a margin under the bench's floor marked ✗.
proc dineg::datasheet::loop_table {meas} {
    set ids {ref_a0_ptat ref_ugf_ptat ref_pm_ptat ref_a0_ctat ref_ugf_ctat ref_pm_ctat}
    set pts [points $meas $ids sch]
    if {![llength $pts]} { return "not measured (`make loopgain`)\n" }
    set rows {}
    foreach p $pts {
        lassign $p c t
        set row [list $c $t]
        foreach l {ptat ctat} {
            set pm [m $meas ref_pm_$l sch $c $t]
            set ugf [m $meas ref_ugf_$l sch $c $t]
            lappend row [f %.1f [m $meas ref_a0_$l sch $c $t]] [f %.3g [expr {$ugf eq "" ? "" : $ugf / 1e6}]] \
                "[f %.1f $pm][expr {$pm ne "" && ![dineg::bench::loopgain_gate $pm] ? " ✗" : ""}]"
        }
        lappend rows $row
    }
    return [table {corner "T (°C)" "PTAT loop gain (dB)" "PTAT unity gain (MHz)" "PTAT phase margin (°)" \
        "CTAT loop gain (dB)" "CTAT unity gain (MHz)" "CTAT phase margin (°)"} $rows]
}

# The DAC's transfer figures at every point the dac bench ran, and a last row with the worst of
# each (and where). No bold: the worst row names them.
proc dineg::datasheet::dac_table {meas} {
    variable ::dineg::bench::dac_limits
    set ids {dac_ilsb dac_gain dac_dnl dac_inl dac_monotonic}
    set pts [points $meas $ids sch]
    if {![llength $pts]} { return "not measured (`make dac`)\n" }
    set rows {}
    set w {}
    foreach p $pts {
        lassign $p c t
        lassign [lmap id $ids { m $meas $id sch $c $t }] lsb gain dnl inl mono
        set row [list $c $t [f %.4f $lsb] [f %+.2f $gain]]
        foreach {k v} [list dnl $dnl inl $inl] {
            lappend row "[f %+.4f $v][expr {$v ne "" && ![dineg::bench::dac_gate $k $v] ? " ✗" : ""}]"
        }
        lappend row [expr {$mono eq "" ? "—" : $mono ? "yes" : "no ✗"}]
        lappend rows $row
        foreach {k v sense} [list lsblo $lsb min lsbhi $lsb max gain $gain absmax dnl $dnl absmax inl $inl absmax] {
            if {$v eq ""} continue
            if {![dict exists $w $k] || [dineg::spec::worst $sense [list [lindex [dict get $w $k] 0] $v]] ne [lindex [dict get $w $k] 0]} {
                dict set w $k [list $v "$c/$t"]
            }
        }
    }
    set wr [list worst ""]
    if {[dict exists $w lsblo]} {
        lappend wr [format "%.4f..%.4f" [lindex [dict get $w lsblo] 0] [lindex [dict get $w lsbhi] 0]]
    } else { lappend wr — }
    foreach {k fmt} {gain %+.2f dnl %+.4f inl %+.4f} {
        lappend wr [expr {[dict exists $w $k] ? "[format $fmt [lindex [dict get $w $k] 0]] at [lindex [dict get $w $k] 1]" : "—"}]
    }
    set nmono [llength [lmap p $pts { expr {[m $meas dac_monotonic sch {*}$p] eq "0" ? 1 : [continue]} }]]
    lappend wr [expr {$nmono ? "$nmono not monotonic" : "all monotonic"}]
    lappend rows $wr
    return [table {corner "T (°C)" "I_LSB (µA)" "gain (%)" "DNL (LSB)" "INL (LSB)" monotonic} $rows]
}

# The DAC's mismatch Monte Carlo at tt, tnom: 3-sigma DNL and INL against the DAC bench's limits.
proc dineg::datasheet::dac_mc_table {meas} {
    variable ::dineg::bench::dac_limits
    set tnom [dineg::kit::design tnom]
    set n [m $meas dac_mc_n sch tt $tnom]
    set d [m $meas dac_dnl3s sch tt $tnom]; set i [m $meas dac_inl3s sch tt $tnom]
    if {"$n$d$i" eq ""} { return "not measured (`make dac-mc`)\n" }
    set rows {}
    foreach {what v k} [list "DNL (worst code of each seed), mean + 3 sigma" $d dnl "INL (worst code of each seed), mean + 3 sigma" $i inl] {
        set lim [dict get $dac_limits $k]
        lappend rows [list $what [expr {$n eq "" ? "—" : int($n)}] "[f %.4f $v][expr {$v ne "" && ![dineg::bench::dac_gate $k $v] ? " ✗" : ""}]" \
            "max $lim" [expr {$v eq "" ? "—" : [dineg::bench::dac_gate $k $v] ? "holds" : "misses"}]]
    }
    # the spread of I_LSB over the seeds: a gain error of the whole transfer, no DNL or INL
    set ls [m $meas dac_lsb_sigma sch tt $tnom]
    if {$ls ne ""} { lappend rows [list "I_LSB spread, sigma (%)" [expr {$n eq "" ? "—" : int($n)}] [f %.2f $ls] — —] }
    return [table {figure runs value "limit (LSB)" status} $rows]
}

# The worst of a figure over the temperatures at one point: {value temp} under sense, or {"" ""}.
proc dineg::datasheet::worst_over {meas id c temps sense} {
    set w ""; set at ""
    foreach t $temps {
        set v [m $meas $id sch $c $t]
        if {$v eq ""} continue
        if {$w eq "" || [dineg::spec::worst $sense [list $w $v]] ne $w} { set w $v; set at $t }
    }
    return [list $w $at]
}

# Every corner triple of the kit (tcl/kit.tcl, `make corners`: the I-V, THD, temperature and
# start-up benches): per triple the tuning ratio at its worst (lowest) over the temperatures,
# R12 and I0 at code 8 at tnom, the supply at code 15 and the THD at their worst (highest), the
# R12 drift and the slowest start-up, each worst with the temperature it is at. The five named
# corners carry their name beside the triple; the lowest tuning ratio is bold. Returns
# {table ntriples-without-a-record}, or "" when no triple beyond the named corners has a record.
proc dineg::datasheet::corner_table {meas} {
    set temps [dineg::kit::design temps]
    set tnom [dineg::kit::design tnom]
    set sp [dict get [dineg::spec::row r12_drift] temps]
    set named [dineg::kit::corner_names]
    set all [dineg::kit::all_corners]
    set has {}
    foreach c $all {
        foreach t [concat $temps [list $sp]] {
            foreach id {tuning_ratio r12_c8 i0_c8 isupply_c15 thd ref_startup r12_drift} {
                if {[m $meas $id sch $c $t] ne ""} { dict set has $c 1 }
            }
        }
    }
    if {![llength [lmap c [dict keys $has] { expr {$c in $named ? [continue] : $c} }]]} { return "" }
    set rows {}; set keys {}; set ats {}
    foreach c $all {
        set secs [dineg::kit::corner_sections $c]
        set triple [join [lmap fam {mos res hbt} { string range [dict get $secs $fam] [string length $fam]+1 end }] _]
        set row [list [expr {$c in $named ? "$triple ($c)" : $triple}]]
        set at {}
        lassign [worst_over $meas tuning_ratio $c $temps min] r rt
        lappend row "[f %.3f $r][missmark tuning_ratio $r]"; lappend at 1 $rt
        lappend row [kohm [m $meas r12_c8 sch $c $tnom]] [f %.3f [m $meas i0_c8 sch $c $tnom]]
        foreach {id fmt sense col} {isupply_c15 %.1f max 4 thd %.3f max 5} {
            lassign [worst_over $meas $id $c $temps $sense] v vt
            lappend row "[f $fmt $v][missmark $id $v]"; lappend at $col $vt
        }
        set d [m $meas r12_drift sch $c $sp]
        lappend row "[f %+.2f $d][missmark r12_drift $d]"
        lassign [worst_over $meas ref_startup $c $temps max] v vt
        lappend row "[f %.2f $v][missmark ref_startup $v]"; lappend at 7 $vt
        lappend rows $row; lappend keys $r; lappend ats $at
    }
    set rows [boldworst $rows 1 $keys min]
    # the temperature of each worst after the (bold) value
    set i 0
    foreach at $ats {
        foreach {col t} $at { if {$t ne ""} { lset rows $i $col "[lindex $rows $i $col] ($t °C)" } }
        incr i
    }
    return [list [table [list "corner MOS_RES_HBT" "tuning ratio, lowest" "R12 at code 8, $tnom °C (kΩ)" \
        "I0 at code 8, $tnom °C (µA)" "supply at code 15, highest (µA)" "THD, highest (%)" "R12 drift, $sp °C (%)" \
        "start-up, slowest (µs)"] $rows] [expr {[llength $all] - [dict size $has]}]]
}

# A plot's link when it was made, else "".
proc dineg::datasheet::img {plots name alt} {
    if {![dict exists $plots $name]} { return "" }
    return "\n!\[$alt\]($name.png)\n"
}

proc dineg::datasheet::write {file {plotdir ""}} {
    set meas [dineg::spec::measurements [dineg::runs meas]]
    if {$plotdir eq ""} { set plotdir [file dirname $file] }
    set plots [dineg::plot::all $meas $plotdir]
    set tnom [dineg::kit::design tnom]
    set o "# dineg_top — tunable floating negative resistor with its bias, IHP SG13G2\n\n"
    append o "Generated by `make` (tcl/datasheet.tcl) from the runs under runs/; do not edit by hand.\n\n"
    append o [header $meas]
    append o [use_section]
    append o [conditions_section $meas]

    append o "\n## Specification\n\n| figure | class | limit (the specification's) | status | worst | where |\n|---|---|---|---|---|---|\n"
    foreach s [dineg::spec::status [dineg::runs meas]] {
        lassign $s r state text w place
        set u [dineg::spec::unitsfx $r]
        append o "| [string map {| \\|} [dict get $r figure]] | [dict get $r class] | [dict get $r sense] [dict get $r limit]$u | $state | [expr {$w eq "" ? "—" : "[format %.4g $w]$u"}] | [expr {$place eq "" ? "—" : $place}] |\n"
    }

    append o "\n## Tuning: R12 at the origin against the code\n\n"
    append o "R12 (kΩ, negative) at the origin, schematic, per corner, with the code on B0..B3; beside it I0 (µA), the current the DAC "
    append o "sinks out of the core at that code, per corner (\"I0 design\" is code × I_LSB × L(T)). The monotonic row names the first code "
    append o "at which \\|R12\\| stops falling or I0 stops rising.\n"
    foreach t [dineg::kit::design temps] { append o "\n[tuning_table $meas $t]" }
    append o [img $plots r12_code "R12 against code"]
    append o "\n### Schematic against extracted layout\n\n"
    append o "R12 (kΩ) at codes 1, 8 and 15 at every point where the extracted view (the core's RC-extracted layout in the top cell, "
    append o "reference and DAC schematic; bench `iv`, view pex) was measured; difference = R12(extracted) / R12(schematic) − 1.\n\n"
    append o [r12_views $meas {1 8 15}]
    append o "\n### Tuning ratio \\|R12(1)/R12(15)\\|\n\n[rowline [dineg::spec::row tuning_ratio]]\n\n"
    append o [grid $meas tuning_ratio sch %.3f min tuning_ratio]

    append o "\n## View agreement: Verilog-A against transistors\n\n[rowline [dineg::spec::row view_agreement]]\n\n"
    append o "Worst R12 mismatch (%, either port, codes 0..15; code 0 is not off, its R12 finite):\n\n"
    append o [grid $meas view_agreement va %+.2f absmax view_agreement]
    append o "\nWorst I–V mismatch over the ±250 mV sweep (% of the code's full scale, codes 1..15):\n\n"
    append o [grid $meas iv_mismatch_fs va %.2f max]
    append o "\nThe same at code 0 (% of code 1's full scale; not held, as its large signal below):\n\n"
    append o [grid $meas iv_mismatch_fs_c0 va %.2f max]
    append o [img $plots iv_views "I-V of both views"]
    append o "\n### The Verilog-A view in large signal\n\n"
    append o "The model's I–V over the whole swing a tank can drive (agree bench, `make agree`): vd ±[format %g $dineg::bench::agree_lsrange] V at "
    append o "Vcm [join $dineg::bench::agree_lsvcm { and }] V (the common-mode range above), each port's current against the transistors' "
    append o "in % of the code's full scale (the transistors' largest over the sweep); held to [format %g $dineg::bench::agree_lslimit] % at codes 1..15. "
    append o "Worst over codes 1..15 and both ports:\n\n[grid $meas iv_ls_fs va %.2f max]"
    append o "\nCode 0 (in % of code 1's full scale; stated, not held: with I0 = 0 the followers are off and the transistors' "
    append o "port currents are lopsided, which the model's symmetric quad does not carry):\n\n[grid $meas iv_ls_fs_c0 va %.1f max]"
    append o "\nSupply current at the origin, the Verilog-A top against the transistors (%, worst code, held to "
    append o "[format %g $dineg::bench::agree_suplimit] %):\n\n[grid $meas isupply_va_err va %+.2f absmax]"
    append o "\nBounded by construction (bound bench, `make bound`): the model's largest port current with its ports driven "
    append o "over vd ±[format %g $dineg::bench::bound_vdmax] V about [join $dineg::bench::bound_past {, }] V (each port 0.8 V past each rail), in % of the largest the transistors carry "
    append o "anywhere with V1, V2 within 0..[dineg::kit::design vdd] V (code 0 against code 1's), held to [format %g [expr {100 + $dineg::bench::agree_lslimit}]] %; "
    append o "worst over codes [join [dict get [dineg::bench::bound_defaults] codes] {, }]:\n\n[grid $meas bound_pct va %.1f max]"

    append o "\n## Impedance: \\|Z12\\| bandwidth at code 8\n\n[rowline [dineg::spec::row bw_z12]]\n\n"
    append o "Extracted layout (MHz), the spec row:\n\n[grid $meas bw_z12 pex %.1f min bw_z12]"
    append o "\nSchematic against extracted layout: the −3 dB edge and the peaking of \\|Z12\\| over its 100 kHz value "
    append o "(0 dB: no peaking), at every point either view was measured. The layout's sign-off gate (not a spec row) holds "
    append o "the extracted bandwidth at [dict get $dineg::bench::ac_pex_limits bw_lo] to [dict get $dineg::bench::ac_pex_limits bw_hi] of the schematic's, "
    append o "its peaking at most [dict get $dineg::bench::ac_pex_limits peak_rise] dB over the schematic's and at most [dict get $dineg::bench::ac_pex_limits peak_max] dB "
    append o "(tcl/bench_ac.tcl; the extraction keeps every coupling capacitance since issue 15):\n\n[bw_views $meas]"
    append o [img $plots z12 "|Z12| against frequency"]
    append o [yac_section $meas $plots]
    append o [df_section $meas $plots]
    append o [dineg::bench::dfva_section]
    append o [osc_section]
    append o [dineg::bench::cmy_section $meas]

    append o "\n## Linearity: THD at 250 mVpp, 1 MHz, code 8\n\n[rowline [dineg::spec::row thd]]\n\n"
    append o "THD (%), harmonics 2..9, coherent FFT in Tcl, schematic:\n\n[grid $meas thd sch %.3f max thd]"
    append o "\nHD3 (% of the fundamental), schematic:\n\n[grid $meas hd3 sch %.3f max]"
    append o "\nSchematic against extracted layout, at every point the extracted view was measured:\n\n[thd_views $meas]"

    set a [num [dineg::law::design_alpha]]
    append o "\n## Temperature: R12 drift at code 8, [dict get [dineg::spec::row r12_drift] temps] °C\n\n[rowline [dineg::spec::row r12_drift]]\n\n"
    append o "Worst drift of R12 against $tnom °C (%, signed: the end of largest magnitude), I0 from the top cell's own reference "
    append o "and DAC; I0's worst departure from the design law L(T) (α = $a) drawn through its $tnom °C value (%, how closely "
    append o "the reference makes the law the core was drawn for); R12 and I0 at the ends of the span and at $tnom °C (temp bench, drift.dat):\n\n"
    append o [drift_table $meas]
    set bt [drift_by_temp]
    if {$bt ne ""} { append o "\nDrift of R12 (%) against $tnom °C per temperature:\n\n$bt" }
    append o [img $plots r12_temp "R12 against temperature at code 8"]
    append o [img $plots i0_temp "I0 against temperature at code 8"]
    append o [img $plots drift "R12 drift against temperature"]

    set rs [dineg::spec::row ref_startup]
    append o "\n## Bias reference start-up\n\n[rowline $rs]\n\n"
    append o "Time (µs) from the start of a [num [expr {$dineg::bench::startup_ramp * 1e6}]] µs VDD ramp (0 to [dineg::kit::design vdd] V) "
    append o "until I0 at code 8 stays within [num [expr {$dineg::bench::startup_band * 100}]] % of its settled value:\n\n"
    append o [grid $meas ref_startup sch %.2f max ref_startup]
    append o "\nThe same after a 100 µs ramp (time from the ramp start, the ramp included), where measured:\n\n"
    set pts [points $meas startup_100us sch]
    if {![llength $pts]} {
        append o "not measured (`make startup`)\n"
    } else {
        append o [table {corner "T (°C)" "start-up, 100 µs ramp (µs)"} [lmap p $pts { list {*}$p [f %.1f [m $meas startup_100us sch {*}$p]] }]]
    }
    append o "\nSettled I0 at code 8 (µA, the operating point at full supply):\n\n[grid $meas i0_final sch %.3f max]"
    append o [img $plots startup "I0 after the VDD ramp"]
    append o "\n### Loop stability of the reference\n\n"
    append o "The reference alone (with the DAC's reference diode as its load), each loop broken at its OTA's output by Tian's method "
    append o "(loopgain bench, cells/ref_dvbe/design.md): loop gain at DC, unity-gain frequency, phase margin; floor "
    append o "[num $dineg::bench::loopgain_pm_min]° of phase margin.\n\n"
    append o [loop_table $meas]

    append o "\n## DAC: I0 against the code\n\n"
    append o "I0 is the current idac4 sinks out of the core at the code on B0..B3 (dac bench, a fresh operating point per code). "
    append o "LSB = (I0(15) − I0(0)) / 15; DNL and INL (LSB, the worst code, signed) against the endpoint line; gain = I0(15) against "
    append o "15 × I_LSB × L(T) of the design. Limits of the DAC (not rows of the brief): \\|DNL\\| and \\|INL\\| at most "
    append o "[dict get $dineg::bench::dac_limits dnl] and [dict get $dineg::bench::dac_limits inl] LSB at 3 sigma, monotonic at every point.\n\n"
    append o [dac_table $meas]
    append o [img $plots dac_code "I0 against the code"]
    append o "\n### Mismatch Monte Carlo, tt $tnom °C\n\n"
    append o "The worst \\|DNL\\| and \\|INL\\| of each mismatch seed (MOS, RES and HBT mismatch sections), their mean + 3 sigma (LSB), "
    append o "and the spread of I_LSB itself, a gain error of the whole transfer (the reference's offsets and the DAC's reference diode). "
    append o "Every seed takes the top's own mismatch draws and is simulated in parts: the reference for the current it delivers, then the DAC "
    append o "alone fed that current and held at each code's nominal bias voltage (at the same seeds the whole top agrees within 1e-4 of I0; "
    append o "dac bench, tcl/bench_dac.tcl):\n\n"
    append o [dac_mc_table $meas]
    append o [img $plots dac_mc "DNL and INL per code over the mismatch seeds"]

    append o [reg_section $meas $plots]

    append o "\n## Supply current at code 15\n\n[rowline [dineg::spec::row isupply_c15]]\n\n"
    append o "Supply (µA), the whole top cell, I0 included:\n\n[grid $meas isupply_c15 sch %.1f max isupply_c15]"
    append o "\nSplit by block (µA, each block's current from VDD; I0 enters through the core's supply and leaves through the DAC to VSS):\n\n"
    append o [supply_split $meas]

    append o "\n## Noise at V1–V2, 1 MHz, code 8\n\n[rowline [dineg::spec::row noise]]\n\n"
    append o "Differential noise voltage (nV/√Hz): the short-circuit noise current referred through \\|Z12\\| (method in benches/noise.spice):\n\n"
    append o [grid $meas noise sch %.1f max noise]

    append o "\n## Zero-crossing offset, code 8, mismatch Monte Carlo\n\n[rowline [dineg::spec::row zc_offset]]\n\n"
    set n [m $meas zc_n sch tt]
    if {$n eq ""} {
        append o "not measured\n"
    } else {
        append o "| runs | mean (mV) | sigma (mV) | \\|mean\\| + 3 sigma (mV) |\n|---|---|---|---|\n"
        append o [format "| %d | %s | %s | %s%s |\n" [expr {int($n)}] [f %+.3f [m $meas zc_mean sch tt]] [f %.3f [m $meas zc_sigma sch tt]] \
            [f %.3f [m $meas zc_offset sch tt]] [missmark zc_offset [m $meas zc_offset sch tt]]]
    }
    append o [mc_spread $meas]

    append o "\n## Corners: every MOS × RES × HBT triple\n\n"
    append o "The spec rows are held at the five named triples above; `make corners` runs the I–V, THD and start-up benches at all "
    append o "[llength [dineg::kit::all_corners]] triples of the kit's corner files (MOS [join [dict get $dineg::kit::family_corners mos] /], "
    append o "RES [join [dict get $dineg::kit::family_corners res] /], HBT [join [dict get $dineg::kit::family_corners hbt] /]) "
    append o "at [join [dineg::kit::design temps] {, }] °C and the temperature bench over [dict get [dineg::spec::row r12_drift] temps] °C. "
    append o "Each figure at its worst over the temperatures, the temperature in brackets; a value outside its spec row's limit is marked ✗, "
    append o "the lowest tuning ratio is bold.\n\n"
    set ct [corner_table $meas]
    if {$ct eq ""} {
        append o "Not measured beyond the five named corners: run `make corners`.\n"
    } else {
        lassign $ct tab nmiss
        append o $tab
        if {$nmiss} { append o "\n$nmiss of [llength [dineg::kit::all_corners]] triples have no record yet: run `make corners`.\n" }
    }

    append o "\n## Sign-off\n\n"
    append o "Layout sign-off of the core negres_core (the reference, the DAC and the top cell are not laid out yet), "
    append o "from the runs of `make` (steps drc, lvs, devices, guardring, centroid, pex, lefcheck).\n\n"
    append o [signoff_table]
    append o [caps_table]
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $o; close $fh
}

# The sign-off steps' results (their summary.txt in the run folders), one row each; a step that has
# not run says so.
proc dineg::datasheet::signoff_table {} {
    set drc [summary drc]; set lvs [summary lvs]; set cc [summary centroid]; set dv [summary devices]
    set gr [summary guardring]; set px [summary pex]; set lc [summary lefcheck]; set sz [size]
    set o "| check | result |\n|---|---|\n"
    set decks [expr {[dict exists $drc decks] ? "decks [string map {, ", "} [dict get $drc decks]]" : "decks not recorded"}]
    append o "| DRC, the kit's KLayout deck: main, extra and antenna rules; density left out (not a finished tile) | [expr {[dict exists $drc violations] ? "[dict get $drc violations] violations; $decks" : "not run"}] |\n"
    append o "| LVS, the kit's KLayout deck against the CDL of negres_core.spice | [expr {[dict exists $lvs match] ? ([dict get $lvs match] ? "match" : "MISMATCH") : "not run"}] |\n"
    append o "| device structure: every MOS drawn with ng·m fingers of w/ng and l (signoff/devices.tcl), which LVS does not compare | "
    append o "[expr {[dict exists $dv devices] ? ([dict get $dv failed] ? "[dict get $dv failed] of [dict get $dv devices] devices differ" : "[dict get $dv devices] devices as drawn in the schematic") : "not run"}] |\n"
    append o "| guard rings: every matched row inside a closed tie ring of its net and implant (signoff/guardring.py, cells/negres_core/rings.tsv) | "
    append o "[expr {[dict exists $gr groups] ? ([dict get $gr failed] ? "[dict get $gr failed] of [dict get $gr groups] groups fail" : "[dict get $gr groups] groups enclosed") : "not run"}] |\n"
    if {[dict exists $cc groups]} {
        set r [expr {[dict get $cc failed] ? "[dict get $cc failed] of [dict get $cc groups] groups fail" : "[dict get $cc groups] groups pass"}]
        if {[dict exists $cc worst_offset_pitch]} { append r ", worst centroid offset [dict get $cc worst_offset_pitch] finger pitch" }
        append o "| common centroid of the matched groups, dummies at the row ends (signoff/centroid.tcl) | $r |\n"
    } else {
        append o "| common centroid of the matched groups, dummies at the row ends (signoff/centroid.tcl) | not run |\n"
    }
    if {[dict exists $px nets]} {
        append o [format "| RC extraction (Magic): every net's capacitance against a plain C extraction (limit 5 %%), couplings against the .ext (limit 10 %%) | %d nets, worst %.3f %%; couplings %.2f fF (%+.3f %%); %d capacitors, %d resistors |\n" \
            [dict get $px nets] [dict get $px worst_net_pct] [dict get $px coupling_fF] [dict get $px coupling_pct] [dict get $px capacitors] [dict get $px resistors]]
        append o [format "| extraction warnings, each explained | %d devices missing a terminal: %d dummies, %d MOS capacitors with source = drain |\n" \
            [dict get $px warnings] [dict get $px dummies] [dict get $px moscaps]]
    } else {
        append o "| RC extraction (Magic) | not run |\n"
    }
    append o "| LEF against the GDS: size, pins with direction and use, obstructions (signoff/lefcheck.tcl) | [expr {[dict exists $lc failed] ? ([dict get $lc failed] ? "[dict get $lc failed] of [dict get $lc terms] terms differ" : "agrees in all [dict get $lc terms] terms") : "not run"}] |\n"
    if {$sz ne ""} {
        lassign $sz w h
        append o [format "| core cell size (LEF) | %s µm × %s µm = %.1f µm² |\n" $w $h [expr {$w * $h}]]
    } else {
        append o "| core cell size (LEF) | — |\n"
    }
    return $o
}

# Every net's capacitance (runs/pex/caps.tsv) by its schematic name (runs/pex/netnames.tsv): the
# plain C extraction, the extracted view the benches simulate, and Magic's own RC netlist, whose
# couplings extresist moves to the substrate (the view before issue 15).
proc dineg::datasheet::caps_table {} {
    set f [dineg::runs pex caps.tsv]
    if {![file readable $f]} { return "\nPer-net capacitance: not extracted (run `make pex`).\n" }
    set names {}
    set nf [dineg::runs pex netnames.tsv]
    if {[file readable $nf]} { set names [dineg::netnames::read_table $nf] }
    set fh [open $f]; set x [read $fh]; close $fh
    set rows {}; set tail ""
    foreach l [split [string trim $x] \n] {
        if {[string index $l 0] eq "#"} continue
        set c [split $l \t]
        if {[llength $c] != 6} { error "$f: not six columns: '$l'" }
        lassign $c net ref got dev rc rcdev
        if {$net eq "coupling-total"} {
            set tail [list "couplings between nets, in all" $ref $got $dev $rc $rcdev]
            continue
        }
        set sn [expr {[dict exists $names $net] ? [dict get $names $net] : "?"}]
        lappend rows [list $sn $net $ref $got $dev $rc $rcdev]
    }
    set rows [lsort -dictionary -index 0 $rows]
    set o "\nCapacitance of every net (fF; `make pex`, names by `make netnames`): the plain C extraction, the extracted view the benches simulate "
    append o "(Magic's resistor network with every capacitance of the same extraction's C netlist on it, tcl/extract.tcl), and Magic's own RC netlist "
    append o "(extresist moves every coupling of a net it cuts to the substrate; the extracted view before issue 15):\n\n"
    append o "| net | Magic's name | C extraction | extracted view | deviation | Magic's RC netlist | deviation |\n|---|---|---:|---:|---:|---:|---:|\n"
    foreach r $rows {
        lassign $r sn net ref got dev rc rcdev
        append o [format "| %s | `%s` | %.2f | %.2f | %+.2f %% | %.2f | %+.1f %% |\n" $sn $net $ref $got $dev $rc $rcdev]
    }
    if {$tail ne ""} {
        lassign $tail what ref got dev rc rcdev
        append o [format "| %s | | %.2f | %.2f | %+.2f %% | %.2f | %+.1f %% |\n" $what $ref $got $dev $rc $rcdev]
    }
    return $o
}
