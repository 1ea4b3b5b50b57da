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
    foreach p {r12_code z12 iv_views drift} {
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
        lappend plots "'$work/z12-$v-$c.dat' using 1:2 with lines lw 2 title '$v $c'"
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

# R12 drift against temperature at tt, code 8, per I0 law.
proc dineg::plot::drift {meas work png} {
    set f [dineg::runs temp-sch-tt-27 drift.dat]
    if {![file readable $f]} { return "" }
    lassign [table $f] names rows
    set i27 -1
    foreach r $rows { incr i27; if {[lindex $r 0] == 27} break }
    set out {}
    foreach r $rows {
        set o [list [lindex $r 0]]
        for {set k 1} {$k < [llength $r]} {incr k} {
            lappend o [expr {([lindex $r $k] / [lindex $rows $i27 $k] - 1) * 100}]
        }
        lappend out $o
    }
    dat $work/drift.dat $out
    set plots {}
    for {set k 1} {$k < [llength $names]} {incr k} {
        lappend plots "'$work/drift.dat' using 1:[expr {$k + 1}] with linespoints title '[lindex $names $k]'"
    }
    return [gnuplot $work drift "set title 'R12 drift against 27 C, code 8, tt, per I0 law (T/300.15 K)^n'
set xlabel 'temperature (C)'; set ylabel 'drift (%)'; set xrange \[-45:130\]
set arrow from -40,10 to 125,10 nohead dt 3; set arrow from -40,-10 to 125,-10 nohead dt 3
plot [join $plots {, }]" $png]
}
