# plot.tcl: the datasheet's plots, drawn by gnuplot (installed by .ci/run from Debian) from the
# measurement records and the data files the benches leave in their run folders. A plot whose
# data is missing is left out (the datasheet says "not measured"); a missing gnuplot with data to
# draw is an error naming it.

namespace eval dineg::plot {
    variable term {set terminal pngcairo size 720,440 font ",10"}
}

# Read a whitespace table -> {names rows}. Column names come from the last "# ..." line before
# the data, or from a first line of words (a header as ngspice's wrdata or a bench writes it).
proc dineg::plot::table {f} {
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set names {}; set rows {}
    foreach l $lines {
        set l [string trim $l]
        if {$l eq ""} continue
        if {[string index $l 0] eq "#"} {
            if {![llength $rows]} { set names [regexp -all -inline {\S+} [string range $l 1 end]] }
            continue
        }
        set t [regexp -all -inline {\S+} $l]
        set num 1
        foreach v $t { if {![string is double -strict $v]} { set num 0 } }
        if {!$num && ![llength $rows] && ![llength $names]} { set names $t; continue }
        if {!$num} { error "plot data '$f': not a number in '$l'" }
        lappend rows $t
    }
    if {![llength $rows]} { error "plot data '$f' is empty" }
    return [list $names $rows]
}

# Write data rows to a file for gnuplot.
proc dineg::plot::dat {f rows} {
    set fh [open $f w]
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}

# Run a gnuplot script in dir; returns the PNG path.
proc dineg::plot::gnuplot {dir name script png} {
    set gp [dineg::kit::tool gnuplot]
    variable term
    set f [file join $dir $name.gp]
    set fh [open $f w]
    puts $fh $term
    puts $fh "set output '[file normalize $png]'"
    puts $fh "set grid; set key outside right"
    puts $fh $script
    close $fh
    if {[catch {exec $gp $f 2>@1} out]} { error "gnuplot failed on $f: $out" }
    if {![file exists $png]} { error "gnuplot wrote no $png" }
    return $png
}

# All plots; returns a dict name -> png for those made.
proc dineg::plot::all {meas outdir} {
    set work [dineg::runs plots]
    file delete -force $work; file mkdir $work
    file mkdir $outdir
    set made {}
    foreach p {r12_code r12_temp z12 iv_views drift} {
        set png [$p $meas $work [file join $outdir $p.png]]
        if {$png ne ""} { dict set made $p $png }
    }
    return $made
}

# |R12| against code per corner at 27 C (schematic), from the iv records.
proc dineg::plot::r12_code {meas work png} {
    set plots {}
    foreach c [dineg::kit::corner_names] {
        set rows {}
        for {set code 1} {$code <= 15} {incr code} {
            set v [dineg::datasheet::m $meas r12_c$code sch $c 27]
            if {$v ne ""} { lappend rows [list $code [expr {abs($v) / 1e3}]] }
        }
        if {[llength $rows] < 4} continue
        dat $work/r12_$c.dat $rows
        lappend plots "'$work/r12_$c.dat' using 1:2 with linespoints title '$c'"
    }
    if {![llength $plots]} { return "" }
    return [gnuplot $work r12_code "set title '|R12| against DAC code, 27 C, schematic'
set xlabel 'code'; set ylabel '|R12| (kOhm)'; set logscale y; set xrange \[0.5:15.5\]
plot [join $plots {, }]" $png]
}

# |Z12| against frequency at code 8, 27 C: schematic and extracted at tt, extracted at ss and ff.
proc dineg::plot::z12 {meas work png} {
    set plots {}
    foreach {v c} {sch tt pex tt pex ss pex ff} {
        set f [dineg::runs ac-$v-$c-27 z12.dat]
        if {![file readable $f]} continue
        lassign [table $f] - rows
        dat $work/z12-$v-$c.dat [lmap r $rows {lrange $r 0 1}]
        lappend plots "'$work/z12-$v-$c.dat' using 1:2 with lines lw 2 title '[dict get {sch schematic pex extracted} $v] $c'"
    }
    if {![llength $plots]} { return "" }
    return [gnuplot $work z12 "set title '|Z12| at code 8, 27 C'
set xlabel 'frequency (Hz)'; set ylabel '|Z12| (Ohm)'; set logscale xy; set format x '10^{%L}'
plot [join $plots {, }]" $png]
}

# I-V at V1 of both views at tt 27 C, codes 1, 8, 15 (the agreement bench's sweeps).
proc dineg::plot::iv_views {meas work png} {
    set d [dineg::runs agree-va-tt-27]
    if {![file readable $d/iv_sch.dat] || ![file readable $d/iv_va.dat]} { return "" }
    set plots {}
    foreach view {sch va} title {transistors Verilog-A} dt {1 2} {
        lassign [table $d/iv_$view.dat] names rows
        set cols {}
        foreach code {1 8 15} {
            set col [lsearch -exact $names i1_c$code]
            if {$col < 0} { error "plot data $d/iv_$view.dat: no column i1_c$code (columns: $names)" }
            lappend cols $col
        }
        dat $work/iv_$view.dat [lmap r $rows {
            set o [list [expr {[lindex $r 0] * 1e3}]]
            foreach col $cols { lappend o [expr {[lindex $r $col] * 1e6}] }
            set o
        }]
        foreach code {1 8 15} k {2 3 4} {
            lappend plots "'$work/iv_$view.dat' using 1:$k with lines lw 2 dt $dt lc $k title '$title, code $code'"
        }
    }
    return [gnuplot $work iv_views "set title 'I-V at V1, tt 27 C: transistors against Verilog-A'
set xlabel 'V1 - V2 (mV)'; set ylabel 'i1 (uA)'
plot [join $plots {, }]" $png]
}

# The temperature bench's drift.dat of one corner (schematic, run at the kit's tnom), or "".
proc dineg::plot::drift_file {corner} {
    set f [dineg::runs temp-sch-$corner-[dineg::kit::design tnom] drift.dat]
    return [expr {[file readable $f] ? $f : ""}]
}

# The column of a law in drift.dat's names (T_C n=0 a=1 a=1.2 ...): a=<alpha> for a number,
# n=<n> for "n<n>"; -1 when absent. alpha is written as the bench writes it (%.6g).
proc dineg::plot::law_col {names law} {
    if {[string match n* $law]} { set key n=[format %.6g [string range $law 1 end]] } else { set key a=[format %.6g $law] }
    return [lsearch -exact $names $key]
}

# The row of drift.dat at the reference temperature (tnom): its index, or an error naming the file.
proc dineg::plot::ref_row {f rows} {
    set i 0
    foreach r $rows {
        if {[lindex $r 0] == [dineg::kit::design tnom]} { return $i }
        incr i
    }
    error "plot data '$f': no row at [dineg::kit::design tnom] C, the reference of the drift"
}

# Drift (%) against tnom per temperature of one corner under a law (an alpha, or n<n>): a flat
# list {T drift T drift ...}, or "" when the corner's drift.dat or the law's column is missing.
proc dineg::plot::drift_curve {corner law} {
    set f [drift_file $corner]
    if {$f eq ""} { return "" }
    lassign [table $f] names rows
    set k [law_col $names $law]
    if {$k < 0} { return "" }
    set i0 [ref_row $f $rows]
    set ref [lindex $rows $i0 $k]
    set out {}
    foreach r $rows { lappend out [lindex $r 0] [expr {([lindex $r $k] / $ref - 1) * 100}] }
    return $out
}

# |R12| against temperature at code 8 under the design law, one curve per corner (the temp
# bench's drift.dat, column a=<design alpha>).
proc dineg::plot::r12_temp {meas work png} {
    set a [dineg::law::design_alpha]
    set plots {}; set ts {}
    foreach c [dineg::kit::corner_names] {
        set f [drift_file $c]
        if {$f eq ""} continue
        lassign [table $f] names rows
        set k [law_col $names $a]
        if {$k < 0} continue
        dat $work/r12t_$c.dat [lmap r $rows { list [lindex $r 0] [expr {abs([lindex $r $k]) / 1e3}] }]
        foreach r $rows { lappend ts [lindex $r 0] }
        lappend plots "'$work/r12t_$c.dat' using 1:2 with linespoints title '$c'"
    }
    if {![llength $plots]} { return "" }
    set b [expr {1.0 - $a}]
    set tlo [tcl::mathfunc::min {*}$ts]; set thi [tcl::mathfunc::max {*}$ts]
    return [gnuplot $work r12_temp "set title '|R12| at code 8 against temperature, schematic, I0 law α = [format %.6g $a], β = [format %.6g $b]'
set xlabel 'temperature (C)'; set ylabel '|R12| (kOhm)'; set xrange \[[expr {$tlo - 5}]:[expr {$thi + 5}]\]
plot [join $plots {, }]" $png]
}

# R12 drift against temperature at tt, code 8, per I0 law: the columns drift.dat has (n=0 the
# constant I0, a=1 pure PTAT, the design alpha, the grid's best alpha), each named for what it is.
proc dineg::plot::drift {meas work png} {
    set f [drift_file tt]
    if {$f eq ""} { return "" }
    lassign [table $f] names rows
    set i0 [ref_row $f $rows]
    set out {}
    foreach r $rows {
        set o [list [lindex $r 0]]
        for {set k 1} {$k < [llength $r]} {incr k} {
            lappend o [expr {([lindex $r $k] / [lindex $rows $i0 $k] - 1) * 100}]
        }
        lappend out $o
    }
    dat $work/drift.dat $out
    # the best alpha from the tt record, when there is one; the header line names it too
    set best [dineg::datasheet::m $meas abest sch tt [dict get [dineg::spec::row r12_drift] temps]]
    set fh [open $f]; set x [read $fh]; close $fh
    if {$best eq ""} { regexp {best alpha ([-0-9.eE+]+)} $x -> best }
    set ad [format %.6g [dineg::law::design_alpha]]
    set plots {}
    for {set k 1} {$k < [llength $names]} {incr k} {
        set nm [lindex $names $k]
        set what {}
        if {$nm eq "n=0"} { lappend what "constant I0" } elseif {[string match n=* $nm]} { lappend what "(T/300.15 K)^[string range $nm 2 end]" }
        if {$nm eq "a=1"} { lappend what "pure PTAT" }
        if {$nm eq "a=$ad"} { lappend what "design" }
        if {$best ne "" && [string match a=* $nm] && [string range $nm 2 end] == $best} { lappend what "best" }
        set t [expr {[string match a=* $nm] ? "α = [string range $nm 2 end]" : $nm}]
        if {[llength $what]} { append t " ([join $what {, }])" }
        lappend plots "'$work/drift.dat' using 1:[expr {$k + 1}] with linespoints title '$t'"
    }
    # the spec row's limit as dotted lines over the temperatures the bench ran
    set lim [dict get [dineg::spec::row r12_drift] limit]
    set ts [lmap r $rows { lindex $r 0 }]
    set tlo [tcl::mathfunc::min {*}$ts]; set thi [tcl::mathfunc::max {*}$ts]
    return [gnuplot $work drift "set title 'R12 drift against [dineg::kit::design tnom] C, code 8, tt, schematic, I0 = α PTAT + (1 - α) CTAT'
set xlabel 'temperature (C)'; set ylabel 'drift (%)'; set xrange \[[expr {$tlo - 5}]:[expr {$thi + 5}]\]
set arrow from $tlo,$lim to $thi,$lim nohead dt 3; set arrow from $tlo,-$lim to $thi,-$lim nohead dt 3
plot [join $plots {, }]" $png]
}
