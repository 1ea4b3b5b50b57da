# Common-mode admittance bench: Ycm = (i1 + i2)/vc, the admittance the cell presents to a voltage vc
# that moves both ports together (i1, i2 the currents into the cell at V1, V2), against frequency,
# per DAC code and per DC differential offset vd0 (benches/cmy.spice: V1 = Vcm + vd0/2 + vc,
# V2 = Vcm - vd0/2 + vc). The cell has no common-mode path meant to hold Vcm
# (cells/negres_core/design.md: the circuit around it holds it); a passive cell presents
# Re Ycm >= 0 at every frequency, and a view with Re Ycm < 0 where the cell has none lets an
# oscillator's common mode oscillate in that view alone (the Verilog-A view did, at 260..320 MHz,
# in LC oscillator cases of issue 21). The offsets put the cell at the large-signal operating
# points an oscillator's swing passes through.
#   tclsh tcl/flow.tcl cmy -view sch|pex|va -corner tt -temp 27 [-codes {1 8 15}]
#       [-offsets {0 0.3 0.6}] [-ppd 20] [-against sch|none] [-model mutant.va]
# Offsets (V): default 0, 0.3, 0.6 for sch and va (both symmetric under V1 <-> V2:
# cmy_default_offsets), their negatives too for pex.
# The verdict (cmy_check), per code and offset: passive when Re Ycm >= -tol at every frequency of the
# sweep (1 kHz .. 2 GHz, 20 points a decade), tol = cmy_tolrel (1e-3) x |Ycm| at that frequency.
# Why a fraction of |Ycm|: it is the same test at 1 kHz, where |Ycm| is nS, as at 1 GHz, where it
# is mS, and where Ycm is mostly the ports' capacitance C it reads as a Q: a conductance -g with
# g <= 1e-3 |Ycm| cannot undamp a common-mode resonance of C with an external inductor of Q below
# 1000 (the tank loses omega C / Q > 1e-3 omega C >= g), while the numerical floor of the ac solve
# lies decades below it (Ycm at +vd0 and -vd0 agree within 1e-7 of |Ycm| at tt 27 C).
# Who is held to it:
#   -view va (the Verilog-A top; with -model a mutant source of the core) runs the transistor top
#            (sch) at the same point as well (-against sch, the default) and holds the Verilog-A
#            view to it at every frequency: Re Ycm_va >= min(0, Re Ycm_sch) - tol, i.e. passive
#            wherever the transistors are, and no more negative than they are, less tol, where they
#            are not. The step fails naming each failing code, offset and frequency, after writing
#            the files and records. -against none holds the va view alone to passivity.
#   -view sch|pex: the transistors are what the cell does, so their verdict is reported (printed,
#            and recorded per sweep), never a failure of the step. Measured (schematic, the named
#            corners at -40/27/125 C, codes 1 8 15): not passive at vd0 = 0 in 41 of 45 sweeps,
#            Re Ycm < 0 between about 5 and 200 MHz (down to -76 uS, code 15, ss -40 C; at ff 27 C
#            code 1 also below 0.7 MHz, a DC common-mode conductance of -9.5 nS), and at
#            vd0 = 0.3 V in 10 of 45 (codes 1 and 8, down to -26 uS, ff -40 C); passive at
#            vd0 = 0.6 V in all 45.
# Writes, in the run folder runs/cmy-<view>-<corner>-<temp> of each view run, one file per code and
# offset, ycm-c<code>-<offset tag>.dat: the header "frequency re_ycm im_ycm", then Hz, S, S. The
# offset tag is vd0 in mV: vd0, vdp300, vdn300 (cmy_otag). The files and records are written only
# after every sweep of every view was read and checked.
# Records per view (runs/meas/cmy-<view>-<corner>-<temp>.tsv; a -model mutant's under
# runs/meas-mutant), per code c and offset tag o:
#   cmy_remin_c<c>_<o>   (S) the least Re Ycm over the sweep (the lowest frequency of equal ones)
#   cmy_fmin_c<c>_<o>    (MHz) its frequency
#   cmy_nmin_c<c>_<o>    the least Re Ycm / |Ycm| over the sweep (the verdict without a reference
#                        holds it to -cmy_tolrel)
#   cmy_fail_c<c>_<o>    1 when the sweep fails the view's check (va: against the transistors;
#                        sch, pex: not passive), else 0
#   cmy_fails            how many sweeps fail it
# Cost at tt 27 C, codes 1 8 15 x 3 offsets, 127 points a sweep, one core: sch about 2.6 s, va
# 0.3 s, so a -view va point (both) about 3 s; pex (5 offsets) about 25 s.

namespace eval dineg::bench {
    # the sweep: 1 kHz (below the mirrors' poles, where the output conductances show) to 2 GHz
    variable cmy_fstart 1e3
    variable cmy_fstop 2e9
    # the verdict's tolerance, a fraction of |Ycm| at each frequency (header above)
    variable cmy_tolrel 1e-3
}

proc dineg::bench::cmy_defaults {} {
    return {codes {1 8 15} offsets default ppd 20 against auto}
}

# The tag of a DC differential offset vd0 (V): vd0 in whole mV, p or n for its sign (vd0, vdp300,
# vdn300). An offset that is not a whole number of mV, or beyond the supply, is an error.
proc dineg::bench::cmy_otag {vd0} {
    if {![string is double -strict $vd0] || [regexp -nocase {nan|inf} $vd0]} { error "cmy: offset '$vd0' is not a number (V)" }
    if {abs($vd0) > [dineg::kit::design vdd]} { error "cmy: offset '$vd0' V exceeds the supply [dineg::kit::design vdd] V" }
    set mv [expr {$vd0 * 1e3}]
    if {abs($mv - round($mv)) > 1e-6} { error "cmy: offset '$vd0' V is not a whole number of mV" }
    set mv [expr {int(round($mv))}]
    return [expr {$mv == 0 ? "vd0" : $mv > 0 ? "vdp$mv" : "vdn[expr {-$mv}]"}]
}

# The offsets, checked: numbers, whole mV, within the supply, none twice. Returns {vd0 tag} pairs
# in the given order.
proc dineg::bench::cmy_offsets {offs} {
    if {![llength $offs]} { error "cmy: no offset given" }
    set out {}; set tags {}
    foreach v $offs {
        set t [cmy_otag $v]
        if {$t in $tags} { error "cmy: offset list '$offs' names the offset $v V twice" }
        lappend tags $t
        lappend out [list [format %.6g $v] $t]
    }
    return $out
}

# The run folder of a point and the file of one code and offset there (o: see point_opts).
proc dineg::bench::cmy_file {o code otag} {
    return [file join [dineg::runs [tag cmy [point_opts $o]]] ycm-c[dineg::kit::code $code]-$otag.dat]
}

# Read a Ycm table (header "frequency re_ycm im_ycm"): admittance_read's {fs res ims}
# (tcl/bench_yac.tcl).
proc dineg::bench::cmy_read {file {npoints ""}} { return [admittance_read $file Ycm {frequency re_ycm im_ycm} $npoints] }

# The verdict on one sweep: fs (Hz), res, ims (S) of the view; ref, the reference view's Re Ycm at
# the same frequencies ("" for none: passivity alone). The bound at each frequency is
#   min(0, ref) - tolrel |Ycm|
# (0 without a reference): passive where the reference is, no worse than it less the tolerance
# where it is not. Returns a dict
#   remin fmin   the least Re Ycm and its frequency (the lowest of equal ones)
#   nmin fnmin   the least Re Ycm / |Ycm| and its frequency
#   fails        {f re bound} per frequency below its bound, in frequency order
#   worst        the failing row furthest below its bound ({} when none fails)
proc dineg::bench::cmy_check {fs res ims {ref ""} {tolrel ""}} {
    variable cmy_tolrel
    if {$tolrel eq ""} { set tolrel $cmy_tolrel }
    set n [llength $fs]
    if {!$n || [llength $res] != $n || [llength $ims] != $n || ($ref ne "" && [llength $ref] != $n)} {
        error "Ycm check: frequency, Re, Im[expr {$ref ne "" ? " and reference" : ""}] lists are empty or differ in length"
    }
    foreach v [concat $fs $res $ims $ref] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "Ycm check: '$v' is not a number" }
    }
    set remin ""; set nmin ""; set fails {}; set worst {}
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex $fs $i]; set re [lindex $res $i]; set im [lindex $ims $i]
        set mag [expr {hypot($re, $im)}]
        if {$mag == 0} { error "Ycm check: |Ycm| is exactly 0 at $f Hz" }
        if {$remin eq "" || $re < $remin} { set remin $re; set fmin $f }
        set nr [expr {$re / $mag}]
        if {$nmin eq "" || $nr < $nmin} { set nmin $nr; set fnmin $f }
        set r0 [expr {$ref eq "" ? 0.0 : min(0.0, [lindex $ref $i])}]
        set bound [expr {$r0 - $tolrel * $mag}]
        if {$re < $bound} {
            lappend fails [list $f $re $bound]
            if {![llength $worst] || $re - $bound < [lindex $worst 1] - [lindex $worst 2]} { set worst [list $f $re $bound] }
        }
    }
    return [dict create remin $remin fmin $fmin nmin $nmin fnmin $fnmin fails $fails worst $worst]
}

# The failures of a view over its sweeps: checks, a dict "code otag" -> cmy_check's dict. Returns
# one line per failing sweep, naming code, offset and frequency, in the order of checks.
proc dineg::bench::cmy_failures {checks} {
    set out {}
    dict for {k ck} $checks {
        lassign $k c ot
        set fl [dict get $ck fails]
        if {![llength $fl]} continue
        lassign [dict get $ck worst] f re b
        lappend out [format "code %d offset %s: Re Ycm %.4g S at %s, below its bound %.4g S (%d of the sweep's frequencies fail, %s..%s)" \
            $c [cmy_vd0_text $ot] $re [cmy_fmt_f $f] $b [llength $fl] [cmy_fmt_f [lindex $fl 0 0]] [cmy_fmt_f [lindex $fl end 0]]]
    }
    return $out
}

# The offset of a tag, as text: "vd0 = +300 mV".
proc dineg::bench::cmy_vd0_text {otag} {
    if {![regexp {^vd(p|n)?(\d+)$} $otag -> s mv]} { error "cmy: '$otag' is not an offset tag" }
    return [format "vd0 = %s%d mV" [expr {$s eq "n" ? "-" : $mv == 0 ? "" : "+"}] $mv]
}

# The lines of the deck that sweep every code and offset (benches/cmy.spice @SWEEPS@), and the
# results they print.
proc dineg::bench::cmy_lines {o cs offs ppd} {
    variable cmy_fstart
    variable cmy_fstop
    set alt [dict get [codelines $o 0 [ilsb [dict get $o temp] [law $o]] IB 0] altcode]
    set lines {}; set want {}
    foreach c $cs {
        # altcode reads the code from the control loop's variable c: here the lines are unrolled
        lappend lines "* code $c" [string map [list \$c $c] $alt]
        foreach off $offs {
            lassign $off v t
            # i(E) is the current into the source's + node, the current the cell sources out of its
            # pin: the current into the cell at both ports is -(i(E1) + i(E2)), over vc = 1
            lappend lines "alter Vd dc=$v" "ac dec $ppd $cmy_fstart $cmy_fstop" "let ycm=-(i(E1)+i(E2))" \
                "let re_ycm=real(ycm)" "let im_ycm=imag(ycm)" "wrdata ycm-c$c-$t.raw re_ycm im_ycm" \
                "let npoints=length(re_ycm)" "echo \"@@RES npoints_c${c}_$t \$&npoints\"" "destroy all"
            lappend want npoints_c${c}_$t
        }
    }
    return [list [join $lines \n] $want]
}

# Write a Ycm file from checked lists.
proc dineg::bench::cmy_write {file fs res ims} {
    set fh [open $file.tmp w]
    puts $fh "frequency re_ycm im_ycm"
    foreach f $fs r $res i $ims { puts $fh [format "%.10g %.10g %.10g" $f $r $i] }
    close $fh
    file rename -force $file.tmp $file
}

# Read every sweep of a run (deck's folder, its parsed results): a dict "code otag" -> {fs res ims},
# each checked against the sweep the deck asked for.
proc dineg::bench::cmy_tables {deck res cs offs} {
    variable cmy_fstart
    variable cmy_fstop
    set dir [file dirname $deck]
    set out {}
    foreach c $cs {
        foreach off $offs {
            set t [lindex $off 1]
            set raw [file join $dir ycm-c$c-$t.raw]
            set tab [cmy_read $raw [expr {int([dict get $res npoints_c${c}_$t])}]]
            set fs [lindex $tab 0]
            if {abs([lindex $fs 0] / $cmy_fstart - 1) > 1e-6 || abs([lindex $fs end] / $cmy_fstop - 1) > 1e-6} {
                error "Ycm file '$raw': sweep [lindex $fs 0]..[lindex $fs end] Hz, the deck asked for $cmy_fstart..$cmy_fstop Hz"
            }
            dict set out [list $c $t] $tab
        }
    }
    return $out
}

# The figures of one view (checks: "code otag" -> cmy_check dict) as records.
proc dineg::bench::cmy_records {checks} {
    set recs {}; set nfail 0
    dict for {k ck} $checks {
        lassign $k c t
        set bad [expr {[llength [dict get $ck fails]] > 0}]
        lappend recs [list cmy_remin_c${c}_$t [dict get $ck remin]] [list cmy_fmin_c${c}_$t [expr {[dict get $ck fmin] / 1e6}]] \
            [list cmy_nmin_c${c}_$t [dict get $ck nmin]] [list cmy_fail_c${c}_$t $bad]
        incr nfail $bad
    }
    lappend recs [list cmy_fails $nfail]
    return $recs
}

# The printed table of one view: per code, the least Re Ycm and its frequency at each offset.
proc dineg::bench::cmy_print {title checks cs offs {mark FAIL}} {
    set out [list $title]
    foreach c $cs {
        set row [format "  code %2d" $c]
        foreach off $offs {
            set ck [dict get $checks [list $c [lindex $off 1]]]
            # an exact 0 (the Verilog-A view at balance) printed without its sign
            append row [format "  %+5.0f mV: %+.3g S @ %s%s" [expr {[lindex $off 0] * 1e3}] [expr {[dict get $ck remin] == 0 ? 0.0 : [dict get $ck remin]}] \
                [dineg::bench::cmy_fmt_f [dict get $ck fmin]] [expr {[llength [dict get $ck fails]] ? " $mark" : ""}]]
        }
        lappend out $row
    }
    return [join $out \n]
}

# A frequency (Hz) as text: 1 kHz, 312 MHz, 2 GHz.
proc dineg::bench::cmy_fmt_f {f} {
    if {$f >= 1e9} { return [format "%.3g GHz" [expr {$f / 1e9}]] }
    if {$f >= 1e6} { return [format "%.3g MHz" [expr {$f / 1e6}]] }
    return [format "%.3g kHz" [expr {$f / 1e3}]]
}


# The default offsets of a view: the schematic and the Verilog-A view are symmetric under
# V1 <-> V2 (Ycm at -vd0 is Ycm at +vd0 within 1e-7 of |Ycm| at tt 27 C, both views; held by
# tests/test_28_cmy.tcl), so their negatives are left out; the extracted layout is not drawn
# mirror-exact and takes both signs.
proc dineg::bench::cmy_default_offsets {view} {
    return [expr {$view eq "pex" ? {0 0.3 0.6 -0.3 -0.6} : {0 0.3 0.6}}]
}

proc dineg::bench::cmy {argv} {
    variable cmy_tolrel
    variable cmy_fstart
    variable cmy_fstop
    set o [options [cmy_defaults] $argv]
    if {[dutof $o] ne "top"} { error "cmy runs the top cell (the common-mode path of the cell as a user wires it): -dut core is not taken" }
    set cs [codes_unique [dict get $o codes]]
    set view [dict get $o view]
    if {[dict get $o offsets] eq "default"} { dict set o offsets [cmy_default_offsets $view] }
    set offs [cmy_offsets [dict get $o offsets]]
    set ppd [dict get $o ppd]
    if {![string is integer -strict $ppd] || $ppd < 10 || $ppd > 1000} { error "cmy: points per decade '$ppd' is not an integer in 10..1000" }
    set against [dict get $o against]
    if {$against eq "auto"} { set against [expr {$view eq "va" ? "sch" : "none"}] }
    if {$against ni {sch none}} { error "cmy: -against '$against' is neither sch (the transistor top) nor none" }
    if {$against eq "sch" && $view ne "va"} { error "cmy: -against sch holds the Verilog-A view to the transistors: it goes with -view va, not '$view'" }
    if {[dict get $o top] ne "" && $view eq "va"} { error "cmy: -top (a mutant transistor top) is not a reference the Verilog-A view is held to: run it with -view sch" }
    lassign [cmy_lines $o $cs $offs $ppd] sweeps want
    set fields [dict create SWEEPS $sweeps]
    # every deck written before any runs
    set views [expr {$against eq "sch" ? {sch va} : [list $view]}]
    set pts {}; set decks {}
    foreach v $views {
        set p [expr {$v eq $view ? $o : [dict replace $o view $v model ""]}]
        lappend pts $p
        lappend decks [deck cmy $p $fields]
    }
    set t0 [clock milliseconds]
    set tabs {}
    foreach text [dineg::hand::run_decks $decks 1] d $decks v $views {
        dict set tabs $v [cmy_tables $d [dineg::sim::parse $text $want $d] $cs $offs]
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # every sweep read and checked before any file is written or any figure recorded
    set checks {}
    foreach v $views {
        dict for {k tab} [dict get $tabs $v] {
            set ref ""
            if {$v eq "va" && $against eq "sch"} {
                lassign [dict get $tabs sch $k] sfs ref
                if {$sfs ne [lindex $tab 0]} { error "cmy code [lindex $k 0] [cmy_vd0_text [lindex $k 1]]: the va and sch sweeps are not at the same frequencies" }
            }
            dict set checks $v $k [cmy_check {*}$tab $ref]
        }
    }
    foreach v $views p $pts d $decks {
        set dir [file dirname $d]
        dict for {k tab} [dict get $tabs $v] {
            lassign $k c t
            cmy_write [file join $dir ycm-c$c-$t.dat] {*}$tab
            file delete [file join $dir ycm-c$c-$t.raw]
        }
        record cmy $p [cmy_records [dict get $checks $v]]
    }
    set where "[dict get $o corner] [dict get $o temp] C"
    set range "[cmy_fmt_f $cmy_fstart]..[cmy_fmt_f $cmy_fstop]"
    set msgs {}
    foreach v $views {
        set what [expr {$v eq "va" && [dict get $o model] ne "" ? "va (model [dict get $o model])" : $v}]
        set held [expr {$v eq "va" && $against eq "sch" ? "held: passive where the transistors are, within tol of them where they are not"
            : $v eq "va" ? "held: passive" : "reported: passive or not"}]
        puts [cmy_print "Ycm $what $where: least Re Ycm over $range per code and offset ($held; tol [format %g $cmy_tolrel] |Ycm|)" \
            [dict get $checks $v] $cs $offs [expr {$v eq "va" ? "FAIL" : "(not passive)"}]]
        set fl [cmy_failures [dict get $checks $v]]
        if {$v eq "va"} {
            foreach m $fl { lappend msgs "$what $where $m" }
        } elseif {[llength $fl]} {
            # the transistors are what the cell does: their Re Ycm below 0 is a figure of the
            # design (the datasheet's), and the bound the Verilog-A view is held to there
            puts "  the transistors ($v) are not passive in common mode at:\n    [join $fl "\n    "]"
        } else {
            puts "  $v: passive at every code, offset and frequency"
        }
    }
    puts [format "  %d sweep(s) of %d points in %.1f s" [expr {[llength $views] * [llength $cs] * [llength $offs]}] \
        [llength [lindex [dict get $tabs [lindex $views 0] [list [lindex $cs 0] [lindex $offs 0 1]]] 0]] $secs]
    if {[llength $msgs]} {
        error "common-mode admittance of the Verilog-A view not passive[expr {$against eq "sch" ? " where the transistors are" : ""}]:\n  [join $msgs "\n  "]"
    }
    return $checks
}

# The least Re Ycm of a view in records meas ({id value view corner temp} rows, as
# dineg::spec::measurements reads them) over corners x temps (every corner or temperature for
# ""): {value where count-of-failing-sweeps}, where = "corner temp C code c vd0 = ..", the first
# of equal values in the order of the rows; {"" "" 0} when none is recorded.
proc dineg::bench::cmy_least {meas view {corners ""} {temps ""}} {
    set w ""; set at ""; set nf 0
    foreach r $meas {
        lassign $r rid val vw cc tt
        if {$vw ne $view || ($corners ne "" && $cc ni $corners) || ($temps ne "" && $tt ni $temps)} continue
        if {![string match cmy_* $rid]} continue
        if {![string is double -strict $val]} { error "cmy: record $rid ($vw $cc $tt) '$val' is not a number" }
        if {[regexp {^cmy_fail_c\d+_vd\w+$} $rid]} { incr nf [expr {$val != 0}] }
        if {[regexp {^cmy_remin_c(\d+)_(vd\w+)$} $rid -> k ot] && ($w eq "" || $val < $w)} {
            set w $val; set at "$cc $tt C code $k [cmy_vd0_text $ot]"
        }
    }
    return [list $w $at $nf]
}

# After a sweep (tcl/flow.tcl sweep): per corner, each view's least Re Ycm over the temperatures
# run, and its failing sweeps (va: against the transistors; sch, pex: not passive).
proc dineg::bench::cmy_summary {views corners temps {bargs ""}} {
    set meas [dineg::spec::measurements [file dirname [measfile cmy [dict create view va corner tt temp 27 law ref dut top]]]]
    set vs [expr {"va" in $views ? [lsort -unique [concat $views sch]] : $views}]
    set out [list "cmy: least Re Ycm per corner over [join $temps /] C, and the sweeps failing each view's check (va: against the transistors; sch, pex: not passive)"]
    foreach c $corners {
        set line [format "  %-12s" $c]
        foreach v $vs {
            lassign [cmy_least $meas $v $c $temps] w at nf
            append line [expr {$w eq "" ? "  $v not measured" : [format "  %s %+.3g S (%s), %d failing" $v $w $at $nf]}]
        }
        lappend out $line
    }
    return [join $out \n]
}

# A least Re Ycm record as a datasheet cell: uS and its frequency, "—" when missing, with a mark
# when its sweep failed the view's check.
proc dineg::bench::cmy_cell {re fmhz fail} {
    if {$re eq "" || $fmhz eq ""} { return "—" }
    set f [cmy_fmt_f [expr {$fmhz * 1e6}]]
    return [format "%s µS @ %s%s" [format %.3g [expr {$re == 0 ? 0.0 : $re * 1e6}]] $f [expr {$fail ne "" && $fail != 0 ? " ✗" : ""}]]
}

# The datasheet's section (tcl/datasheet.tcl appends it): the least Re Ycm of both views, per named
# corner, temperature, code and offset, from the records meas ({id value view corner temp} rows,
# dineg::spec::measurements of runs/meas). Returns markdown.
proc dineg::bench::cmy_section {meas} {
    variable cmy_tolrel
    set o "\n## Common-mode admittance\n\n"
    append o "Ycm = (i1 + i2)/vc is the admittance the cell presents to a voltage vc that moves V1 and V2 together "
    append o "(cmy bench, `make cmy`: V1 = 0.6 V + vd0/2 + vc, V2 = 0.6 V − vd0/2 + vc, an ac sweep 1 kHz..2 GHz per code and DC "
    append o "differential offset vd0, the large-signal points an oscillator's swing passes through). A common-mode one-port "
    append o "with Re Ycm < 0 can sustain a common-mode oscillation in the circuit around the cell; a sweep is passive when "
    append o "Re Ycm ≥ −[format %g $cmy_tolrel]·|Ycm| at every frequency. Each cell of the table: the least Re Ycm over the sweep "
    append o "and its frequency, transistors (sch) and Verilog-A view (va); ✗ on sch: not passive there (a figure of the cell, "
    append o "which the circuit's common-mode loss must exceed); ✗ on va: the model is negative where the transistors are "
    append o "passive, or more negative than they are.\n\n"
    set idx {}; set offs {}
    foreach r $meas {
        lassign $r rid val vw cc tt
        if {![string match cmy_* $rid] || $vw ni {sch va}} continue
        dict set idx [list $rid $vw $cc $tt] $val
        if {[regexp {^cmy_remin_c\d+_(vd\w+)$} $rid -> ot] && $ot ni $offs} { lappend offs $ot }
    }
    if {![llength $offs]} { return "$o not measured (`make cmy`)\n" }
    # offsets in order of vd0: 0, then positive, then negative
    set offs [lsort -command [list apply {{a b} {
        set ka [dineg::bench::cmy_otag_key $a]; set kb [dineg::bench::cmy_otag_key $b]
        expr {$ka < $kb ? -1 : $ka > $kb}
    }}] $offs]
    foreach v {sch va} {
        lassign [cmy_least $meas $v [dineg::kit::corner_names] [dineg::kit::design temps]] w at nf
        append o [expr {$w eq "" ? "- $v: not measured\n" : [format "- %s: least Re Ycm %s µS at %s; %d sweep(s) %s\n" $v \
            [format %.3g [expr {$w == 0 ? 0.0 : $w * 1e6}]] $at $nf [expr {$v eq "va" ? "failing against the transistors" : "not passive"}]]}]
    }
    append o "\n"
    set head [list point code]
    foreach ot $offs { lappend head "[cmy_vd0_text $ot] sch" "va" }
    set rows {}
    foreach c [dineg::kit::corner_names] {
        foreach t [dineg::kit::design temps] {
            set codes {}
            dict for {k -} $idx {
                lassign $k rid vw cc tt
                if {$cc eq $c && $tt eq $t && [regexp {^cmy_remin_c(\d+)_} $rid -> code] && $code ni $codes} { lappend codes $code }
            }
            foreach code [lsort -integer $codes] {
                set r [list "$c $t °C" $code]
                foreach ot $offs {
                    foreach v {sch va} {
                        set g {}
                        foreach id {remin fmin fail} {
                            set k [list cmy_${id}_c${code}_$ot $v $c $t]
                            lappend g [expr {[dict exists $idx $k] ? [dict get $idx $k] : ""}]
                        }
                        lappend r [cmy_cell {*}$g]
                    }
                }
                lappend rows $r
            }
        }
    }
    append o "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append o "| [join $r { | }] |\n" }
    return $o
}

# The sort key of an offset tag: vd0 first, then +, then -, each by size.
proc dineg::bench::cmy_otag_key {ot} {
    if {![regexp {^vd(p|n)?(\d+)$} $ot -> s mv]} { error "cmy: '$ot' is not an offset tag" }
    return [expr {$s eq "" ? 0 : $s eq "p" ? 1e4 + $mv : 2e4 + $mv}]
}
