# The common-mode admittance bench (tcl/bench_cmy.tcl, issue 21): its verdict on planted sweeps
# (just either side of the tolerance, with and without the transistors' reference, one failing
# frequency among passing ones, one failing code among passing ones), its least values on unequal
# inputs in both orders, garbled and missing ac output, refused options; then both views at tt 27 C
# and ss 125 C (the Verilog-A view held to the transistors), the transistors' Re Ycm at 1 kHz
# against the common-mode bench's DC slope and the symmetry under V1 <-> V2 that leaves the
# negative offsets out, and the planted model fault faults/va_cm_active.tcl, which must fail
# naming code, offset and frequency while Y12 stays the model's.

namespace eval t28 {}

proc t28::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

proc t28::meas {tag {dir meas}} {
    set f [R $dir $tag.tsv]
    if {![file readable $f]} { error "no record file $f" }
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach l [split [string trim $x] \n] { dict set out [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
    return $out
}

# A planted sweep: fs, Re Ycm, Im Ycm = 2 pi f C (C = 100 fF), with Re at index i set so that
# Re = -a |Ycm| exactly (a: the depth in units of |Ycm|).
proc t28::sweep {fs res {sets {}}} {
    set ims [lmap f $fs {expr {2 * acos(-1) * $f * 100e-15}}]
    foreach {i a} $sets {
        set im [lindex $ims $i]
        lset res $i [expr {-$a * $im / sqrt(1 - $a * $a)}]
    }
    return [list $fs $res $ims]
}

test cmy_bad_input {
    set before [run_files cmy]
    foreach {pat args} {
        {offset '0.0005' V is not a whole number of mV} {-offsets {0 0.0005}}
        {offset '1.3' V exceeds the supply} {-offsets 1.3}
        {names the offset 0.30 V twice} {-offsets {0.3 0.30}}
        {offset 'abc' is not a number} {-offsets abc}
        {no offset given} {-offsets {}}
        {points per decade '5'} {-ppd 5}
        {-against sch holds the Verilog-A view .* not 'sch'} {-view sch -against sch}
        {-against 'pex' is neither} {-view va -against pex}
        {-dut core is not taken} {-dut core}
        {code '16' is out of range} {-codes {1 16}}
        {names a code twice} {-codes {8 8}}
        {Verilog-A source .* not found} {-view va -model /nonexistent/negres_core_va.va}
        {unknown option '-offset'} {-offset 0.3}
    } {
        fails $pat cmy -corner tt -temp 27 {*}$args
    }
    check {[run_files cmy] eq $before} "a refused run left files behind"
    return "13 bad options refused, nothing written"
}

test cmy_verdict_planted {
    set tol $dineg::bench::cmy_tolrel
    set fs {1e3 1e4 1e5 1e6 1e7 1e8 1e9}
    set pos [lrepeat 7 1e-9]
    # one frequency (100 MHz) at Re = -1.01 tol |Ycm| among passing ones: fails there, and only there
    set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [list 5 [expr {1.01 * $tol}]]]]
    check {[llength [dict get $ck fails]] == 1 && [lindex [dict get $ck fails] 0 0] == 1e8} "Re just below -tol at 100 MHz: fails [dict get $ck fails]"
    check {[lindex [dict get $ck worst] 0] == 1e8} "the worst failing row is not 100 MHz: [dict get $ck worst]"
    # at -0.99 tol |Ycm| it passes
    set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [list 5 [expr {0.99 * $tol}]]]]
    check {![llength [dict get $ck fails]]} "Re just above -tol at 100 MHz fails: [dict get $ck fails]"
    # the same just either side at the sweep's first and last frequency
    foreach i {0 6} {
        set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [list $i [expr {1.01 * $tol}]]]]
        check {[llength [dict get $ck fails]] == 1 && [lindex [dict get $ck fails] 0 0] == [lindex $fs $i]} "Re just below -tol at [lindex $fs $i] Hz: [dict get $ck fails]"
        set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [list $i [expr {0.99 * $tol}]]]]
        check {![llength [dict get $ck fails]]} "Re just above -tol at [lindex $fs $i] Hz fails"
    }
    # the transistors' reference: where it is negative (-5 uS at 100 MHz) the bound is its value
    # less tol, where it is positive the bound stays -tol (a positive reference asks no more)
    set sw [t28::sweep $fs $pos]
    set im5 [lindex $sw 2 5]
    set ref [lreplace [lrepeat 7 1e-6] 5 5 -5e-6]
    foreach {k want} {1.01 1 0.99 0} {
        # Re = -5 uS - k tol |Ycm|: |Ycm| solved from Re itself
        set re [expr {-5e-6}]
        for {set it 0} {$it < 50} {incr it} { set re [expr {-5e-6 - $k * $tol * hypot($re, $im5)}] }
        set ck [dineg::bench::cmy_check $fs [lreplace [lindex $sw 1] 5 5 $re] [lindex $sw 2] $ref]
        check {[llength [dict get $ck fails]] == $want} "reference -5 uS at 100 MHz, Re [format %.6g $re] S ($k tol below it): [llength [dict get $ck fails]] failing, expected $want"
    }
    set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [list 5 [expr {0.99 * $tol}]]] [lrepeat 7 1e-3]]
    check {![llength [dict get $ck fails]]} "a positive reference tightened the bound: [dict get $ck fails]"
    # the least Re Ycm and the least Re/|Ycm|, on unequal inputs in both orders (the deeper first,
    # then the deeper last), and the lowest frequency of equal ones
    foreach {sets fwant} [list [list 1 [expr {3 * $tol}] 5 [expr {2 * $tol}]] 1e4 [list 1 [expr {2 * $tol}] 5 [expr {3 * $tol}]] 1e8] {
        set ck [dineg::bench::cmy_check {*}[t28::sweep $fs $pos $sets]]
        check {[dict get $ck fnmin] == $fwant} "least Re/|Ycm| at [dict get $ck fnmin] Hz, expected $fwant"
    }
    foreach {res fwant} {{1e-9 -2e-6 1e-9 1e-9 1e-9 -1e-6 1e-9} 1e4 {1e-9 -1e-6 1e-9 1e-9 1e-9 -2e-6 1e-9} 1e8 {1e-9 -2e-6 1e-9 1e-9 1e-9 -2e-6 1e-9} 1e4} {
        set ck [dineg::bench::cmy_check $fs $res [lindex $sw 2]]
        check {[dict get $ck fmin] == $fwant && [dict get $ck remin] == -2e-6} "least Re Ycm [dict get $ck remin] at [dict get $ck fmin] Hz, expected -2e-6 at $fwant"
    }
    # the worst of two failing frequencies, the deeper first and then last (|Ycm| equal at both)
    foreach {res fwant} {{1e-9 -2e-6 -1e-6 1e-9} 1e7 {1e-9 -1e-6 -2e-6 1e-9} 1e8} {
        set ck [dineg::bench::cmy_check {1e6 1e7 1e8 1e9} $res {1e-4 1e-4 1e-4 1e-4}]
        check {[llength [dict get $ck fails]] == 2 && [lindex [dict get $ck worst] 0] == $fwant} "worst failing row [dict get $ck worst], expected at $fwant Hz"
    }
    # one failing code among passing ones: code 8 at +300 mV, of codes 1 8 15 x 0, +300 mV
    set checks {}
    foreach c {1 8 15} {
        foreach ot {vd0 vdp300} {
            set bad [expr {$c == 8 && $ot eq "vdp300"}]
            dict set checks [list $c $ot] [dineg::bench::cmy_check {*}[t28::sweep $fs $pos [expr {$bad ? [list 5 [expr {1.01 * $tol}]] : {}}]]]
        }
    }
    set fl [dineg::bench::cmy_failures $checks]
    check {[llength $fl] == 1 && [string match "code 8 offset vd0 = +300 mV: Re Ycm * at 100 MHz, below its bound *" [lindex $fl 0]]} "one failing code: [join $fl {; }]"
    set recs [dineg::bench::cmy_records $checks]
    check {[lsearch -exact $recs {cmy_fails 1}] >= 0 && [lsearch -exact $recs {cmy_fail_c8_vdp300 1}] >= 0 && [lsearch -exact $recs {cmy_fail_c15_vdp300 0}] >= 0} "records of one failing sweep: $recs"
    # bad sweeps
    refuses {dineg::bench::cmy_check {1e3 1e4} {1e-9} {1e-9 1e-9}} "*differ in length*" "lists of unequal length"
    refuses {dineg::bench::cmy_check {1e3 1e4} {1e-9 nan} {1e-9 1e-9}} "*'nan' is not a number*" "a nan"
    refuses {dineg::bench::cmy_check {1e3 1e4} {0 1e-9} {0 1e-9}} "*|Ycm| is exactly 0 at 1e3 Hz*" "a zero admittance"
    # offsets and their tags
    check {[lmap v {0 0.3 -0.3 0.6 -0.012} {dineg::bench::cmy_otag $v}] eq {vd0 vdp300 vdn300 vdp600 vdn12}} "offset tags"
    check {[dineg::bench::cmy_vd0_text vdn300] eq "vd0 = -300 mV" && [dineg::bench::cmy_vd0_text vd0] eq "vd0 = 0 mV"} "offset texts"
    return "just either side of tol at 1 kHz, 100 MHz, 1 GHz, and of the transistors' value less tol; least values in both orders; one failing code among six sweeps named"
}

test cmy_least_section {
    # the least over records, unequal in both orders, and the section's cells
    set a {{cmy_remin_c8_vd0 -2e-5 va tt 27} {cmy_fmin_c8_vd0 89.3 va tt 27} {cmy_fail_c8_vd0 1 va tt 27}
           {cmy_remin_c8_vdp300 -1e-5 va ss 125} {cmy_fmin_c8_vdp300 200 va ss 125} {cmy_fail_c8_vdp300 0 va ss 125}}
    foreach meas [list $a [lreverse $a]] {
        lassign [dineg::bench::cmy_least $meas va] w at nf
        check {$w == -2e-5 && $at eq "tt 27 C code 8 vd0 = 0 mV" && $nf == 1} "least over records: $w at '$at', $nf failing"
    }
    lassign [dineg::bench::cmy_least $a sch] w at nf
    check {$w eq "" && $nf == 0} "a view with no record has a least value '$w'"
    lassign [dineg::bench::cmy_least $a va ss] w at
    check {$w == -1e-5 && $at eq "ss 125 C code 8 vd0 = +300 mV"} "least at ss: $w at $at"
    refuses {dineg::bench::cmy_least {{cmy_remin_c8_vd0 abc va tt 27}} va} "*'abc' is not a number*" "a record that is no number"
    set s [dineg::bench::cmy_section $a]
    check {[string match "*| tt 27 °C | 8 | — | -20 µS @ 89.3 MHz ✗ |*" $s]} "section row tt 27 C:\n$s"
    check {[string match "*| ss 125 °C | 8 | — | — | — | -10 µS @ 200 MHz |*" $s]} "section row ss 125 C:\n$s"
    check {[string match "*- va: least Re Ycm -20 µS at tt 27 C code 8 vd0 = 0 mV; 1 sweep(s)*" $s]} "section's least:\n$s"
    check {[string match "*not measured*" [dineg::bench::cmy_section {}]]} "a section with no record"
    return "least over records in both orders; the section's rows and marks"
}

test cmy_files_garbled {
    set dir [R t28-files]; file delete -force $dir
    set good [t28::write $dir/good.dat "frequency re_ycm im_ycm\n1e3 1e-9 4e-10\n1e4 1e-9 4e-9\n"]
    check {[lindex [dineg::bench::cmy_read $good] 0] eq {1e3 1e4}} "a good file read wrong"
    refuses {dineg::bench::cmy_read $dir/none.dat} "*Ycm file*none.dat' is missing*" "a missing file"
    foreach {what text pat} {
        nan "frequency re_ycm im_ycm\n1e3 1e-9 4e-10\n1e4 nan 4e-9\n" "*line 3*'nan' is not a number*"
        order "frequency re_ycm im_ycm\n1e4 1e-9 4e-10\n1e3 1e-9 4e-9\n" "*frequency 1e3 does not increase*"
        columns "frequency re_ycm im_ycm\n1e3 1e-9\n1e4 1e-9 4e-9\n" "*line 2: expected frequency re_ycm im_ycm*"
        word "frequency re_ycm im_ycm\n1e3 1e-9 4e-10\n1e4 1e-9 garbled\n" "*line 3: 'garbled' is not a number*"
        empty "" "*fewer than 2 points*"
    } {
        refuses [list dineg::bench::cmy_read [t28::write $dir/$what.dat $text]] $pat "Ycm file, $what"
    }
    # a run's output as the bench reads it (cmy_tables): one sweep missing, one cut short of the
    # points the run counted, one that does not span the deck's sweep
    set deck [t28::write $dir/run/cmy.sp "* stands for the deck\n"]
    set fs {}
    for {set k 0} {$k <= 126} {incr k} { lappend fs [expr {1e3 * 10 ** ($k / 20.0)}] }
    set fs [lreplace $fs end end 2e9]
    set rows [join [lmap f $fs {format "%.10g 1e-9 %.6g" $f [expr {6e-13 * $f}]}] \n]
    t28::write $dir/run/ycm-c8-vd0.raw "frequency re_ycm im_ycm\n$rows\n"
    set res {npoints_c8_vd0 127 npoints_c8_vdp300 127}
    check {[llength [lindex [dict get [dineg::bench::cmy_tables $deck $res 8 {{0 vd0}}] {8 vd0}] 0]] == 127} "a whole sweep read wrong"
    refuses {dineg::bench::cmy_tables $deck $res 8 {{0 vd0} {0.3 vdp300}}} "*ycm-c8-vdp300.raw' is missing*" "a sweep the run did not write"
    t28::write $dir/run/ycm-c8-vdp300.raw "frequency re_ycm im_ycm\n[join [lrange [split $rows \n] 0 99] \n]\n"
    refuses {dineg::bench::cmy_tables $deck $res 8 {{0 vd0} {0.3 vdp300}}} "*ycm-c8-vdp300.raw': 100 points, the run made 127*" "a sweep cut short"
    t28::write $dir/run/ycm-c8-vdp300.raw "frequency re_ycm im_ycm\n[join [lrange [split $rows \n] 0 99] \n]\n"
    refuses {dineg::bench::cmy_tables $deck {npoints_c8_vd0 127 npoints_c8_vdp300 100} 8 {{0 vd0} {0.3 vdp300}}} "*the deck asked for 1e3..2e9 Hz*" "a sweep that stops short of 2 GHz"
    return "a missing sweep, 5 garbled files, a sweep cut short and one that stops short of the deck's range refused"
}

test cmy_tt27 {
    # both views; -0.6 V besides the default offsets holds the symmetry the default relies on
    lassign [flow cmy -view va -corner tt -temp 27 -offsets {0 0.3 0.6 -0.6}] st out
    set lines {}
    foreach v {sch va} {
        set m [t28::meas cmy-$v-tt-27]
        foreach c {1 8 15} {
            foreach ot {vd0 vdp300 vdp600 vdn600} {
                foreach id {remin fmin nmin fail} {
                    check {[dict exists $m cmy_${id}_c${c}_$ot] && [string is double -strict [dict get $m cmy_${id}_c${c}_$ot]]} "$v: record cmy_${id}_c${c}_$ot missing or not a number"
                }
                # the record is the file's least
                set file [dineg::bench::cmy_file [dict create view $v corner tt temp 27] $c $ot]
                lassign [dineg::bench::cmy_read $file] fs res ims
                set least [tcl::mathfunc::min {*}$res]
                # (the file holds 10 digits, the record all of them)
                check {abs($least - [dict get $m cmy_remin_c${c}_$ot]) <= 1e-9 * abs($least)} "$v code $c $ot: record [dict get $m cmy_remin_c${c}_$ot], the file's least $least"
                check {[llength $fs] == 127} "$v code $c $ot: [llength $fs] points, expected 127 (20 a decade, 1 kHz..2 GHz)"
            }
            # V1 <-> V2 symmetry: Ycm at -0.6 V is Ycm at +0.6 V (measured: within 1e-7 of |Ycm|)
            lassign [dineg::bench::cmy_read [dineg::bench::cmy_file [dict create view $v corner tt temp 27] $c vdp600]] fs rp ip
            lassign [dineg::bench::cmy_read [dineg::bench::cmy_file [dict create view $v corner tt temp 27] $c vdn600]] - rn in
            set d 0.0
            foreach a $rp b $rn x $ip y $in { set d [expr {max($d, hypot($a - $b, $x - $y) / hypot($a, $x))}] }
            check {$d <= 1e-5} "$v code $c: Ycm at -0.6 V differs from +0.6 V by [format %.2g $d] of |Ycm| (the default offsets leave the negatives out as symmetric)"
        }
        lappend lines [format "%s least Re Ycm %.3g uS" $v [expr {[tcl::mathfunc::min {*}[lmap {k x} $m {expr {[string match cmy_remin_* $k] ? $x : [continue]}}]] * 1e6}]]
    }
    # the transistors' Re Ycm at 1 kHz against the common-mode bench's DC slope d(i1 + i2)/dVcm at
    # 0.6 V (its central difference over +-10 mV, in a run root of its own): 2 %, which a sign or
    # a factor of 2 breaks (measured: within 0.01 % at code 8)
    set cmroot [R t28-cm]
    ok -env [list DINEG_RUNS $cmroot] cm -view sch -corner tt -temp 27 -codes {1 8 15} -span 0.02 -step 0.01
    foreach c {1 8 15} {
        set fh [open [file join $cmroot cm-sch-tt-27 cm-c$c.dat]]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
        set src {}
        foreach r $rows { dict set src [format %.2f [lindex $r 0]] [expr {[lindex $r 2] + [lindex $r 3]}] }
        # the cm bench's currents are sourced out of the pins: into the cell is their negative
        set gdc [expr {-([dict get $src 0.61] - [dict get $src 0.59]) / 0.02}]
        set g1k [lindex [dineg::bench::cmy_read [dineg::bench::cmy_file {view sch corner tt temp 27} $c vd0]] 1 0]
        check {abs($g1k / $gdc - 1) <= 0.02} "code $c: Re Ycm(1 kHz) $g1k S, the cm bench's DC slope $gdc S"
        lappend lines [format "code %d Re Ycm(1 kHz) %+.2f %% from the DC slope" $c [expr {100 * ($g1k / $gdc - 1)}]]
    }
    check {!$st} "the Verilog-A view at tt 27 C fails its check against the transistors:\n$out"
    return [join $lines "; "]
}

test cmy_ss125 {
    lassign [flow cmy -view va -corner ss -temp 125] st out
    check {!$st} "the Verilog-A view at ss 125 C fails its check against the transistors:\n$out"
    set m [t28::meas cmy-va-ss-125]
    check {[dict get $m cmy_fails] == 0} "ss 125 C: the va record counts [dict get $m cmy_fails] failing sweeps on a passing run"
    return "ss 125 C: va held to the transistors at codes 1 8 15, offsets 0 0.3 0.6 V"
}

test cmy_model_fault {
    set dir [R t28-fault]; file delete -force $dir
    set mut [lindex [exec [info nameofexecutable] [dineg::path faults va_cm_active.tcl] $dir] end]
    check {[file readable $mut]} "the fault wrote no mutant ($mut)"
    # the model without the fault at the same point: the run of cmy_tt27, or one of its own
    if {![file readable [R meas cmy-va-tt-27.tsv]]} { flow cmy -view va -corner tt -temp 27 }
    set good [t28::meas cmy-va-tt-27]
    set out [fails {common-mode admittance of the Verilog-A view not passive} cmy -view va -corner tt -temp 27 -model $mut]
    set lines {}
    foreach c {1 8 15} {
        # at vd0 = 0 the model is passive (Re Ycm = 0: its port capacitance), so a failure there is the fault's
        check {[dict get $good cmy_fail_c${c}_vd0] == 0} "code $c: the model without the fault fails at vd0 = 0 already"
        check {[regexp -line "^  va \\(model \\S+\\) tt 27 C code $c offset vd0 = 0 mV: Re Ycm (\\S+) S at (\\S+) (kHz|MHz|GHz), below its bound" $out -> re f u]} "code $c, vd0 = 0 not named in:\n$out"
        # named where the planted path is at its full -100 uS: above its 100 MHz corner
        set fhz [expr {$f * [dict get {kHz 1e3 MHz 1e6 GHz 1e9} $u]}]
        check {$fhz > 1e8 && $re < -50e-6} "code $c: the fault named at $re S, $f $u (expected below -50 uS above 100 MHz)"
        set f "$f $u"
        lappend lines "code $c $re S at $f"
    }
    check {[file readable [R meas-mutant cmy-va-tt-27.tsv]]} "the mutant's records are not under meas-mutant"
    # the fault is a common-mode path only: Y12 (the differential admittance, and at 100 kHz R12)
    # is the model's to the last digit written
    ok yac -view va -corner tt -temp 27 -codes {1 8 15} -variant t28
    set ys {}
    foreach c {1 8 15} { set fh [open [dineg::bench::yac_file {view va corner tt temp 27 variant t28} $c]]; dict set ys $c [read $fh]; close $fh }
    ok yac -view va -corner tt -temp 27 -codes {1 8 15} -variant t28 -model $mut
    foreach c {1 8 15} {
        set fh [open [dineg::bench::yac_file {view va corner tt temp 27 variant t28} $c]]; set x [read $fh]; close $fh
        check {$x eq [dict get $ys $c]} "code $c: Y12 of the mutant differs from the model's"
    }
    return "named at vd0 = 0: [join $lines {, }]; Y12 unchanged at codes 1 8 15"
}
