# plot.tcl: the datasheet's plots, drawn by gnuplot (installed by .ci/run from Debian) from the
# measurement records and the data files the benches leave in their run folders. A plot whose
# data is missing is left out (the datasheet says "not measured"); a missing gnuplot with data to
# draw is an error naming it.

namespace eval dineg::plot {
    variable term {set terminal pngcairo size 720,440 font ",10"}
}

# Read a whitespace table -> {names rows}. Column names come from a line of words without a
# number before the data (a header as a bench writes it, e.g. the DAC bench's "code s0"), else
# from the last "# ..." line before the data (its words, comment text included).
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
        set num 1; set anynum 0
        foreach v $t { if {[string is double -strict $v]} { set anynum 1 } else { set num 0 } }
        if {!$anynum && ![llength $rows]} { set names $t; continue }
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

# The plots, in the order the datasheet shows them; each is a proc of that name here.
proc dineg::plot::names {} {
    return {r12_code r12_temp i0_temp drift z12 yac df iv_views startup dac_code dac_mc serial_load}
}

# All plots; returns a dict name -> png for those made.
proc dineg::plot::all {meas outdir} {
    set work [dineg::runs plots]
    file delete -force $work; file mkdir $work
    file mkdir $outdir
    set made {}
    foreach p [names] {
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

# ---- temperature (the temp bench on the top cell) ----

# The top cell's temperature data of one corner (schematic, run at the kit's tnom): the temp
# bench's drift.dat, columns T_C R12_ohm I0_A I0_designlaw_A, in the point's run folder
# runs/temp-sch-<corner>-<tnom> (runs/temp_top-sch-... in the first Release 2 runs). A drift.dat
# without those columns (the core alone's law grid) is not the top's and is passed over. Returns
# {file f T {..} r12 {..} i0 {..} law {..}} (ohm, A), or "" when the corner has none.
proc dineg::plot::top_temp {corner} {
    set tnom [dineg::kit::design tnom]
    foreach d [list temp-sch-$corner-$tnom temp_top-sch-$corner-$tnom] {
        set f [dineg::runs $d drift.dat]
        if {![file readable $f]} continue
        lassign [table $f] names rows
        set k [lsearch -exact $names T_C]
        if {$k < 0} continue
        set cols {}
        foreach {key col} {r12 R12_ohm i0 I0_A law I0_designlaw_A} {
            set i [lsearch -exact $names $col]
            if {$i < 0} break
            dict set cols $key [expr {$i - $k}]
        }
        if {[dict size $cols] < 3} continue
        set out [dict create file $f T [lmap r $rows { lindex $r 0 }]]
        dict for {key i} $cols {
            set v {}
            foreach r $rows {
                if {$i >= [llength $r]} { error "plot data '$f': row '$r' has no column [expr {$i + 1}]" }
                lappend v [lindex $r $i]
            }
            dict set out $key $v
        }
        return $out
    }
    return ""
}

# The temperature file of one corner, or "".
proc dineg::plot::drift_file {corner} {
    set d [top_temp $corner]
    return [expr {$d eq "" ? "" : [dict get $d file]}]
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

# Drift (%) of R12 against tnom per temperature of one corner: a flat list {T drift T drift ...},
# or "" when the corner has no temperature data.
proc dineg::plot::drift_curve {corner} {
    set d [top_temp $corner]
    if {$d eq ""} { return "" }
    set i0 [ref_row [dict get $d file] [lmap t [dict get $d T] { list $t }]]
    set ref [lindex [dict get $d r12] $i0]
    set out {}
    foreach t [dict get $d T] r [dict get $d r12] { lappend out $t [expr {($r / $ref - 1) * 100}] }
    return $out
}

# The corners with temperature data, and the temperatures they span: {corners {..} tlo thi}.
proc dineg::plot::temp_corners {} {
    set cs {}; set ts {}
    foreach c [dineg::kit::corner_names] {
        set d [top_temp $c]
        if {$d eq ""} continue
        lappend cs $c
        lappend ts {*}[dict get $d T]
    }
    if {![llength $cs]} { return "" }
    return [list $cs [tcl::mathfunc::min {*}$ts] [tcl::mathfunc::max {*}$ts]]
}

# |R12| against temperature at code 8, one curve per corner: I0 from the reference and the DAC.
proc dineg::plot::r12_temp {meas work png} {
    set tc [temp_corners]
    if {$tc eq ""} { return "" }
    lassign $tc cs tlo thi
    set plots {}
    foreach c $cs {
        set d [top_temp $c]
        dat $work/r12t_$c.dat [lmap t [dict get $d T] r [dict get $d r12] { list $t [expr {abs($r) / 1e3}] }]
        lappend plots "'$work/r12t_$c.dat' using 1:2 with linespoints title '$c'"
    }
    return [gnuplot $work r12_temp "set title '|R12| at code 8 against temperature, dineg_top, schematic' noenhanced
set xlabel 'temperature (C)'; set ylabel '|R12| (kOhm)'; set xrange \[[expr {$tlo - 5}]:[expr {$thi + 5}]\]
plot [join $plots {, }]" $png]
}

# I0 at code 8 against temperature, one curve per corner, beside the design law drawn through
# that corner's I0 at tnom (dashed), and on the right I0's departure from that law (%): how
# closely the reference makes the law the core wants.
proc dineg::plot::i0_temp {meas work png} {
    set tc [temp_corners]
    if {$tc eq ""} { return "" }
    lassign $tc cs tlo thi
    set left {}; set right {}; set k 0
    foreach c $cs {
        incr k
        set d [top_temp $c]
        dat $work/i0t_$c.dat [lmap t [dict get $d T] i [dict get $d i0] l [dict get $d law] {
            list $t [expr {$i * 1e6}] [expr {$l * 1e6}] [expr {($i / $l - 1) * 100}]
        }]
        lappend left "'$work/i0t_$c.dat' using 1:2 with points pt 7 ps 0.6 lc $k title '$c'"
        lappend left "'$work/i0t_$c.dat' using 1:3 with lines dt 2 lc $k notitle"
        lappend right "'$work/i0t_$c.dat' using 1:4 with linespoints pt 7 ps 0.6 lc $k title '$c'"
    }
    set a [dineg::law::design_alpha]
    set tn [dineg::kit::design tnom]
    return [gnuplot $work i0_temp "set multiplot layout 1,2 title 'I0 at code 8 against temperature, dineg_top, schematic; design law α = [format %.6g $a] through I0 at $tn C' noenhanced
set key top left inside
set xlabel 'temperature (C)'; set xrange \[[expr {$tlo - 5}]:[expr {$thi + 5}]\]
set title 'I0 (points) and the design law (dashed)'; set ylabel 'I0 (uA)'
plot [join $left {, }]
set title 'I0 against the design law'; set ylabel 'I0 / law - 1 (%)'
plot [join $right {, }]
unset multiplot" $png]
}

# R12 drift against tnom at code 8, one curve per corner, with the spec row's limit dotted.
proc dineg::plot::drift {meas work png} {
    set tc [temp_corners]
    if {$tc eq ""} { return "" }
    lassign $tc cs tlo thi
    set plots {}
    foreach c $cs {
        dat $work/drift_$c.dat [lmap {t d} [drift_curve $c] { list $t $d }]
        lappend plots "'$work/drift_$c.dat' using 1:2 with linespoints title '$c'"
    }
    set lim [dict get [dineg::spec::row r12_drift] limit]
    return [gnuplot $work drift "set title 'R12 drift against [dineg::kit::design tnom] C at code 8, dineg_top, schematic; dotted: the limit ±$lim %' noenhanced
set xlabel 'temperature (C)'; set ylabel 'drift (%)'; set xrange \[[expr {$tlo - 5}]:[expr {$thi + 5}]\]
set yrange \[[expr {-1.2 * $lim}]:[expr {1.2 * $lim}]\]
set arrow from $tlo,$lim to $thi,$lim nohead dt 3; set arrow from $tlo,-$lim to $thi,-$lim nohead dt 3
plot [join $plots {, }]" $png]
}

# ---- start-up of the reference ----

# The start-up bench's waveform of a point (time I0 time VDD; wrdata, no header): {t_us i0_uA vdd}
# rows, or "" when the run folder has none. variant: "" (the 1 us ramp) or e.g. ramp100us.
proc dineg::plot::startup_wave {corner temp {variant ""}} {
    set f [dineg::runs startup-sch-$corner-$temp[expr {$variant eq "" ? "" : "-$variant"}] i0.dat]
    if {![file readable $f]} { return "" }
    lassign [table $f] - rows
    return [lmap r $rows {
        if {[llength $r] < 4} { error "plot data '$f': row '$r' is not time I0 time VDD" }
        list [expr {[lindex $r 0] * 1e6}] [expr {[lindex $r 1] * 1e6}] [lindex $r 3]
    }]
}

# The point of the slowest start-up among the records (view sch, named corners): {corner temp
# value}, or "".
proc dineg::plot::startup_worst {meas} {
    set w ""
    foreach p [dineg::datasheet::points $meas ref_startup sch] {
        lassign $p c t
        set v [dineg::datasheet::m $meas ref_startup sch $c $t]
        if {$w eq "" || $v > [lindex $w 2]} { set w [list $c $t $v] }
    }
    return $w
}

# I0 (code 8) after the 1 us VDD ramp at tt 27 C and at the slowest point measured, VDD on the
# right axis; a dotted line at each one's settling time (the ref_startup record).
proc dineg::plot::startup {meas work png} {
    set tnom [dineg::kit::design tnom]
    set pts [list [list tt $tnom]]
    set w [startup_worst $meas]
    if {$w ne "" && [lrange $w 0 1] ne [list tt $tnom]} { lappend pts [lrange $w 0 1] }
    set plots {}; set arrows {}; set settles {}; set k 0
    foreach p $pts {
        lassign $p c t
        set rows [startup_wave $c $t]
        if {$rows eq ""} continue
        incr k
        dat $work/startup_${c}_$t.dat $rows
        set ts [dineg::datasheet::m $meas ref_startup sch $c $t]
        set title "$c $t C"
        if {$ts ne ""} {
            append title [format ", settled in %.2f us" $ts]
            lappend arrows "set arrow from $ts,graph 0 to $ts,graph 1 nohead dt 3 lc $k"
            lappend settles $ts
        }
        lappend plots "'$work/startup_${c}_$t.dat' using 1:2 with lines lw 2 lc $k title 'I0, $title'"
        # the ramp is the same at every point: drawn once
        if {$k == 1} { lappend plots "'$work/startup_${c}_$t.dat' using 1:3 axes x1y2 with lines dt 2 lc rgb 'gray40' title 'VDD (right axis)'" }
    }
    if {![llength $plots]} { return "" }
    # the window: the settling with room after it, not the whole run
    set tmax [expr {max(5.0, 2.5 * [tcl::mathfunc::max 0 {*}$settles])}]
    return [gnuplot $work startup "set title 'I0 at code 8 after a 1 us VDD ramp from 0 V, dineg_top, schematic; dotted: settled within 1 %' noenhanced
set key below
set xlabel 'time from the ramp start (us)'; set ylabel 'I0 (uA)'; set y2label 'VDD (V)'; set y2tics; set ytics nomirror
set xrange \[0:$tmax\]; set y2range \[0:[expr {[dineg::kit::design vdd] * 1.25}]\]
[join $arrows \n]
plot [join $plots {, }]" $png]
}

# ---- the DAC ----

# The DAC bench's transfer file of a point: {names rows} (code, I0 per seed in A), or "".
# variant: "" (the plain section) or mc (the mismatch run: its first chunk's folder holds it).
proc dineg::plot::dac_file {corner temp {variant ""}} {
    set dirs [expr {$variant eq "" ? [list dac-sch-$corner-$temp] : [list dac-sch-$corner-$temp-${variant}0 dac-sch-$corner-$temp-$variant]}]
    foreach d $dirs {
        set f [dineg::runs $d i0.dat]
        if {![file readable $f]} continue
        lassign [table $f] names rows
        if {[lindex $names 0] ne "code" || [llength $rows] != 16} { error "plot data '$f': not a DAC transfer (code, I0 per seed at codes 0..15)" }
        if {$variant ne "" && [llength $names] < 3} continue
        return [list $names $rows]
    }
    return ""
}

# I0 against the code at the named corners, 27 C, with the ideal code x I_LSB dashed.
proc dineg::plot::dac_code {meas work png} {
    set tnom [dineg::kit::design tnom]
    set plots {}
    foreach c [dineg::kit::corner_names] {
        set d [dac_file $c $tnom]
        if {$d eq ""} continue
        dat $work/dac_$c.dat [lmap r [lindex $d 1] { list [lindex $r 0] [expr {[lindex $r 1] * 1e6}] }]
        lappend plots "'$work/dac_$c.dat' using 1:2 with linespoints title '$c'"
    }
    if {![llength $plots]} { return "" }
    set lsb [expr {[dineg::kit::design ilsb] * 1e6}]
    lappend plots "x * $lsb with lines dt 2 lc rgb 'gray40' title 'code x [format %.6g $lsb] uA'"
    return [gnuplot $work dac_code "set title 'I0 against the code on B0..B3, $tnom C, dineg_top, schematic' noenhanced
set key top left inside
set xlabel 'code'; set ylabel 'I0 (uA)'; set xrange \[-0.5:15.5\]; set xtics 0,1,15
plot [join $plots {, }]" $png]
}

# DNL and INL per code of every mismatch seed at tt 27 C (the dac-mc run), the 3-sigma limits
# of the DAC bench dotted.
proc dineg::plot::dac_mc {meas work png} {
    set tnom [dineg::kit::design tnom]
    set d [dac_file tt $tnom mc]
    if {$d eq ""} { return "" }
    lassign $d names rows
    set ns [expr {[llength $names] - 1}]
    set dnl {}; set inl {}
    for {set s 1} {$s <= $ns} {incr s} {
        set lin [dineg::bench::dac_linearity [lmap r $rows { lindex $r $s }]]
        lappend dnl [concat NaN [dict get $lin dnl]]
        lappend inl [dict get $lin inl]
    }
    set out {}
    for {set c 0} {$c < 16} {incr c} {
        set o [list $c]
        foreach x $dnl { lappend o [lindex $x $c] }
        foreach x $inl { lappend o [lindex $x $c] }
        lappend out $o
    }
    dat $work/dac_mc.dat $out
    set lim [dict get $dineg::bench::dac_limits dnl]
    set liminl [dict get $dineg::bench::dac_limits inl]
    return [gnuplot $work dac_mc "set multiplot layout 1,2 title 'DAC linearity per code, $ns mismatch seeds, tt $tnom C, schematic; dotted: the 3-sigma limits' noenhanced
set xlabel 'code'; set xrange \[-0.5:15.5\]; set key off
set ylabel 'DNL (LSB)'; set yrange \[[expr {-1.2 * $lim}]:[expr {1.2 * $lim}]\]
set arrow 1 from -0.5,$lim to 15.5,$lim nohead dt 3; set arrow 2 from -0.5,-$lim to 15.5,-$lim nohead dt 3
plot for \[k=2:[expr {$ns + 1}]\] '$work/dac_mc.dat' using 1:k with points pt 7 ps 0.4 lc rgb '#304080c0' notitle
set ylabel 'INL (LSB)'; set yrange \[[expr {-1.2 * $liminl}]:[expr {1.2 * $liminl}]\]
set arrow 1 from -0.5,$liminl to 15.5,$liminl nohead dt 3; set arrow 2 from -0.5,-$liminl to 15.5,-$liminl nohead dt 3
plot for \[k=[expr {$ns + 2}]:[expr {2 * $ns + 1}]\] '$work/dac_mc.dat' using 1:k with points pt 7 ps 0.4 lc rgb '#30c04040' notitle
unset multiplot" $png]
}

# ---- the tuning register ----

# The serial load's timing diagram: the load bench's waveform at tt 27 C (runs/load-sch-tt-27/
# wave.dat: time, SDI, SCLK, LOAD, RSTN, B0..B3, I0) from the power-up reset through the first
# word's load, each logic signal a lane, and below them I0, the current the DAC sinks from the
# core: the code reaching the analog side.
proc dineg::plot::serial_load {meas work png} {
    set tnom [dineg::kit::design tnom]
    set f [dineg::runs load-sch-tt-$tnom wave.dat]
    if {![file readable $f]} { return "" }
    lassign [table $f] names rows
    set want {time v(SDI) v(SCLK) v(LOAD) v(RSTN) v(B0) v(B1) v(B2) v(B3) i0t}
    if {[string tolower $names] ne [string tolower $want]} { error "plot data '$f': columns '$names', not '$want'" }
    # the first load's LOAD edge: the schedule's, whatever the word
    lassign [dineg::bench::load_schedule 0000] wins
    set tl [dict get [lindex $wins 0] tl]
    set tmax [expr {($tl + 0.6e-6) * 1e6}]
    set vdd [dineg::kit::design vdd]
    # lanes from the top: RSTN SCLK SDI LOAD B3 B2 B1 B0, each 0..1 at its own offset
    set lanes {RSTN 4 SCLK 2 SDI 1 LOAD 3 B3 8 B2 7 B1 6 B0 5}
    set out {}
    foreach r $rows {
        set t [expr {[lindex $r 0] * 1e6}]
        if {$t > $tmax} break
        set o [list $t]
        set k 0
        foreach {n col} $lanes {
            lappend o [expr {[lindex $r $col] / $vdd + 1.5 * (7 - $k)}]
            incr k
        }
        lappend o [expr {[lindex $r 9] * 1e6}]
        lappend out $o
        set last $r
    }
    # the word loaded: the outputs at the end of the window
    set word [dineg::reg::code_word [dineg::reg::readback [lrange $last 5 8]]]
    # I0's axis from its settled values before and after the load: the spikes of charge the DAC's
    # switches inject at each edge run off it
    set iset 0.0
    foreach r $out { if {abs([lindex $r 0] - ($tl * 1e6 - 0.02)) < 0.02 || $r eq [lindex $out end]} { set iset [expr {max($iset, [lindex $r end])}] } }
    set ymax [expr {max(1.6 * $iset, 0.1)}]
    dat $work/serial_load.dat $out
    set ytics [join [lmap {n col} $lanes {format "'%s' %g" $n [expr {1.5 * (7 - [lsearch [dict keys $lanes] $n]) + 0.5}]}] ", "]
    set plots [join [lmap i {2 3 4 5 6 7 8 9} {format "'%s' using 1:%d with lines lw 2 lc rgb '%s' notitle" $work/serial_load.dat $i [expr {$i <= 5 ? "#2050a0" : "#b03020"}]}] ", "]
    return [gnuplot $work serial_load "set multiplot title 'Serial load of word $word after the power-up reset (code [dineg::reg::code_word $dineg::reg::reset_code]), tune_reg (d_cosim) into dineg_top, tt $tnom C' noenhanced
set lmargin 10; set rmargin 4
set origin 0,0.34; set size 1,0.60
set xrange \[0:$tmax\]; set format x ''; unset xlabel
set yrange \[-0.3:12\]; set ytics ($ytics); set grid xtics
set key off
plot $plots
set origin 0,0.02; set size 1,0.34
set format x '%g'; set xlabel 'time (us)'
set ylabel 'I0 (uA)'; set yrange \[[expr {-0.25 * $ymax}]:$ymax\]; set ytics [format %.1g [expr {$ymax / 3}]]
plot '$work/serial_load.dat' using 1:10 with lines lw 2 lc rgb '#208040' notitle
unset multiplot" $png]
}

# -Re Y12 and the cell's capacitance against frequency at tt 27 C, codes 1 4 8 12 15 (yac bench).
proc dineg::plot::yac {meas work png} {
    set g {}; set c {}
    set pi2 [expr {2 * acos(-1)}]
    foreach code {1 4 8 12 15} {
        set f [dineg::runs yac-sch-tt-27 y12-c$code.dat]
        if {![file readable $f]} continue
        lassign [dineg::bench::yac_read $f] fs res ims
        dat $work/yac-c$code.dat [lmap x $fs r $res i $ims {list $x [expr {-$r * 1e6}] [expr {$i / ($pi2 * $x) * 1e15}]}]
        lappend g "'$work/yac-c$code.dat' using 1:2 with lines lw 2 title 'code $code'"
        lappend c "'$work/yac-c$code.dat' using 1:3 with lines lw 2 title 'code $code'"
    }
    if {![llength $g]} { return "" }
    return [gnuplot $work yac "set multiplot layout 1,2 title 'Y12 against frequency, tt 27 C, schematic'
set xlabel 'frequency (Hz)'; set logscale x; set format x '10^{%L}'; set key inside bottom left; set xrange \[1e5:2e9\]
set ylabel '-Re Y12 (uS)  (Rp,min = 1/this)'; set yrange \[-20:*\]
plot [join $g {, }], 0 notitle lc rgb 'black'
set ylabel 'C = Im Y12 / 2 pi f (fF)'; set yrange \[*:*\]
plot [join $c {, }]
unset multiplot" $png]
}

# |R_eff| against amplitude at tt 27 C (df bench): code 8 at 1, 20 and 60 MHz and codes 1 and 15
# at 20 MHz, each over its periodic range only (where a describing function exists).
proc dineg::plot::df {meas work png} {
    set plots {}
    foreach {code f tag} {8 1e+06 1M 8 2e+07 20M 8 6e+07 60M 1 2e+07 20M 15 2e+07 20M} {
        set file [dineg::runs df-sch-tt-27 df-c$code-f$f.dat]
        if {![file readable $file]} continue
        set ap [dineg::datasheet::m $meas aper_c${code}_$tag sch tt 27]
        lassign [dineg::bench::df_read $file] as rs
        set rows {}
        foreach a $as r $rs { if {$ap eq "" || $a <= $ap + 1e-12} { lappend rows [list $a [expr {abs($r) / 1e3}]] } }
        if {[llength $rows] < 2} continue
        dat $work/df-c$code-$tag.dat $rows
        lappend plots "'$work/df-c$code-$tag.dat' using 1:2 with linespoints lw 2 title 'code $code, [string map {M { MHz}} $tag]'"
    }
    if {![llength $plots]} { return "" }
    return [gnuplot $work df "set title '|R_eff| against amplitude, tt 27 C, schematic (periodic range)'
set xlabel 'A, peak of V1 - V2 (V)'; set ylabel '|R_eff| (kOhm)'; set logscale y; set key inside top left
plot [join $plots {, }]" $png]
}
