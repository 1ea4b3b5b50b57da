# The Verilog-A top at every corner triple (issue 21): the bias card of each of the 45 triples
# (cells/dineg_top/bias_params.tsv, `make biasparams`), the top's view at a triple with its own
# row and its MOS corner's core card, the drop-in wrapper's corner index over all 45, and the
# agreement with the transistor top at codes 1 8 15 at two triples that are not named (`make
# corners` runs the other 38 x 3 temperatures). The refused indices of the wrapper are held by
# tests/test_21_dropin.tcl (dropin_corner_refused).

namespace eval t27 {
    # the triples the tests take beside the named ones, and their temperatures in the agreement
    # check: the hot slow MOS with best-case resistors (the largest I0 at slow MOS) and the cold
    # fast MOS with worst-case resistors
    variable agree_points {ss_bcs_bcs 125 ff_wcs_wcs -40}
}

proc t27::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}
proc t27::slurp {file} {
    set fh [open $file]; set x [read $fh]; close $fh
    return $x
}
# The data rows of a parameter file: dict corner -> the line as written.
proc t27::lines {file} {
    set out {}
    foreach l [split [slurp $file] \n] {
        if {$l eq "" || [string index $l 0] eq "#" || [string match "corner\t*" $l]} continue
        dict set out [lindex [split $l \t] 0] $l
    }
    return $out
}
# A copy of the committed parameter file with the line of corner c passed through cmd (a
# command prefix taking the line, returning its replacement lines; {} drops it). Returns {file
# line-number-of-c}.
proc t27::mutate {name c cmd} {
    set out {}; set n 0; set at 0
    foreach l [split [string trimright [slurp [dineg::va::bias::paramfile]] \n] \n] {
        incr n
        if {[lindex [split $l \t] 0] eq $c} { set at $n; lappend out {*}[{*}$cmd $l] } else { lappend out $l }
    }
    if {!$at} { error "t27: the committed bias_params.tsv has no row $c" }
    return [list [write [R t27-cases $name.tsv] [join $out \n]\n] $at]
}
proc t27::setfield {k v l} {
    set f [split $l \t]
    lset f [lsearch -exact [concat corner $dineg::va::bias::cols $dineg::va::bias::info] $k] $v
    return [list [join $f \t]]
}

test bias45_table {
    # the committed table: one row per triple, every triple, in tcl/kit.tcl's order
    set f [dineg::va::bias::paramfile]
    set have [dict keys [dineg::va::bias::params $f]]
    set all [dineg::kit::all_corners]
    set miss [lmap c $all {expr {$c in $have ? [continue] : $c}}]
    check {![llength $miss]} "bias_params.tsv has no row for [llength $miss] triple(s): [join $miss {, }] (make biasparams)"
    check {$have eq $all} "bias_params.tsv rows are not in tcl/kit.tcl's order: [join $have { }]"
    set head [t27::slurp $f]
    check {[string match "*every corner triple of tcl/kit.tcl ([llength $all])*" $head]} "bias_params.tsv's header does not say it holds every triple"
    # two rows that are not named triples regenerate as committed (tests/test_11_bias.tcl holds
    # the named ones): a scratch fit of those two only
    set two {ss_bcs_bcs ff_wcs_wcs}
    set g [R t27-fit bias_params.tsv]
    file mkdir [file dirname $g]
    ok biasparams -corners $two -out $g
    set fresh [t27::lines $g]
    check {[dict keys $fresh] eq $two} "the scratch fit wrote rows [dict keys $fresh], not $two"
    check {[string match "*the corner(s) [join $two {, }] only*" [t27::slurp $g]]} "the scratch fit's header does not say which corners it holds"
    set kept [t27::lines $f]
    foreach c $two {
        check {[dict get $fresh $c] eq [dict get $kept $c]} "row $c does not regenerate (make biasparams):\n[dict get $kept $c]\n--\n[dict get $fresh $c]"
    }
    return "[llength $have] rows in tcl/kit.tcl's order; [join $two {, }] regenerate identically"
}

test bias45_bad_table {
    dineg::kit::require
    set dir [R t27-topdut]
    # one triple's row removed: that triple fails by name, its neighbours in the file still run
    lassign [t27::mutate no_ss_bcs_bcs ss_bcs_bcs {apply {l {list}}}] f -
    refuses {dineg::va::top_dut $dir/a ss_bcs_bcs $f} "*corner 'ss_bcs_bcs' has no row in $f*make biasparams*" "top_dut at a triple without its row"
    foreach c {ss_bcs_wcs ff_typ_typ ss} {
        dineg::va::top_dut $dir/$c $c $f
        check {[string match "*.model nbva_$c dineg_bias_va*" [t27::slurp $dir/$c/dineg_bias_va.mod]]} "top_dut at $c wrote no card nbva_$c"
        check {[string match "*Nxdac * nbva_$c part=2*" [t27::slurp $dir/$c/dineg_top_va.spice]]} "top_dut at $c: the wrapper does not use the card nbva_$c"
    }
    # the same through a bench, which writes no record
    set before [glob -nocomplain [R meas iv-va-*]]
    fails {corner 'ss_bcs_bcs' has no row in .*no_ss_bcs_bcs.tsv} -env [list DINEG_BIAS_PARAMS $f] iv -view va -corner ss_bcs_bcs -temp 27 -codes 8
    check {[glob -nocomplain [R meas iv-va-*]] eq $before} "the refused iv run left a record"
    # garbled rows, each named by file and line
    set cases {
        ilsb_text   {t27::setfield ilsb 6.6e-7x}      {ilsb '6.6e-7x' is not a finite number}
        kc_zero     {t27::setfield kc_hi 0}           {kc_hi 0 is out of the model's range (> 0)}
        iq_negative {t27::setfield iqdac_mid -1e-6}   {iqdac_mid -1e-6 is out of the model's range (>= 0)}
        alpha_far   {t27::setfield alpha 12}          {alpha 12 is out of the model's range}
        unknown     {t27::setfield corner ss_bcs_xcs} {unknown HBT corner 'xcs'}
        longhand    {t27::setfield corner ss_wcs_wcs} {corner 'ss_wcs_wcs' is written 'ss'}
        field_lost  {apply {l {list [join [lrange [split $l \t] 0 end-1] \t]}}} {13 fields, expected 14}
    }
    set n 0
    foreach {name cmd msg} $cases {
        lassign [t27::mutate $name ss_bcs_bcs $cmd] g at
        refuses {dineg::va::bias::params $g} "$g:$at: $msg*" "a bias_params.tsv with a garbled row ($name)"
        incr n
    }
    # a second row for one triple: the later line is named
    lassign [t27::mutate twice ss_bcs_bcs {apply {l {list $l $l}}}] g at
    refuses {dineg::va::bias::params $g} "$g:[expr {$at + 1}]: a second row for corner ss_bcs_bcs*" "a triple with two rows"
    # a garbled row stops a bench at any triple, naming the file and line
    lassign [t27::mutate ilsb_text ss_bcs_bcs {t27::setfield ilsb 6.6e-7x}] g at
    fails "ilsb_text.tsv:$at: ilsb '6.6e-7x'" -env [list DINEG_BIAS_PARAMS $g] iv -view va -corner ff_wcs_wcs -temp 27 -codes 8
    # no file at all
    fails {parameter file .*nothing.tsv is missing} -env [list DINEG_BIAS_PARAMS [R t27-cases nothing.tsv]] iv -view va -corner ss_bcs_bcs -temp 27 -codes 8
    check {[glob -nocomplain [R meas iv-va-*]] eq $before} "a refused iv run left a record"
    return "a removed row refused by its triple's name (its neighbours run); [expr {$n + 1}] garbled rows refused by file:line; a missing file named"
}

# The user's deck around the Verilog-A drop-in (plain ngspice, the kit's .spiceinit and nothing of
# tcl/): one instance per {tag corner dtemp code}, each between its own ideal sources about Vcm;
# I0 read from the bias model's operating-point variable isink at the operating point, R12 from a
# +-1 mV sweep. Returns dict tag -> {i0 (A) r12 (ohm)}.
proc t27::user_run {name wrapper osdi insts} {
    set vdd [dineg::kit::design vdd]
    set o "* a user's deck: the Verilog-A drop-in at corner indices of triples that are not named\n.include $wrapper\n.temp 27\n"
    append o "VDD VDD 0 $vdd\nVcm CM 0 [dineg::kit::design vcm]\nVd D 0 0\n"
    foreach i $insts {
        lassign $i tag c dt code
        for {set b 0} {$b < 4} {incr b} { append o "V${tag}b$b ${tag}B$b 0 [expr {($code >> $b) & 1 ? $vdd : 0}]\n" }
        append o "X$tag ${tag}1 ${tag}2 VDD 0 ${tag}B0 ${tag}B1 ${tag}B2 ${tag}B3 dineg_top_va corner=$c dtemp=$dt\n"
        append o "E${tag}1 ${tag}1 CM D 0 0.5\nE${tag}2 ${tag}2 CM D 0 -0.5\n"
    }
    append o ".control\nset num_threads=1\npre_osdi $osdi\nop\n"
    foreach i $insts { append o "print @n.x[lindex $i 0].nbias\[isink\]\n" }
    append o "dc Vd -0.001 0.001 0.001\n"
    foreach i $insts {
        set tag [lindex $i 0]
        append o "let id_$tag=(i(E${tag}2)-i(E${tag}1))/2\nlet r12_$tag=0.002/(id_$tag\[2\]-id_$tag\[0\])\nprint r12_$tag\n"
    }
    append o ".endc\n.end\n"
    lassign [user_deck $name $o] st out
    if {$st} { error "the user's Verilog-A deck ($name) failed:\n$out" }
    set res {}
    foreach i $insts {
        set tag [lindex $i 0]
        if {![regexp -nocase -line "^@n\\.x$tag\\.nbias\\\[isink\\\] = (\\S+)" $out -> i0] || ![string is double -strict $i0]} { error "$name: the deck printed no I0 for $tag:\n$out" }
        if {![regexp -line "^r12_$tag = (\\S+)" $out -> r] || ![string is double -strict $r]} { error "$name: the deck printed no R12 for $tag:\n$out" }
        dict set res $tag [list i0 $i0 r12 $r]
    }
    return $res
}

# The drop-in's figures against the benches: I0 at code 15 within 2 % of the transistor top's
# (iv bench, schematic) and R12 within 1e-4 of the Verilog-A top's (iv bench, view va) at each
# instance's triple and temperature. want: dict tag -> {triple temp}; returns the failures.
proc t27::hold {got want} {
    set bad {}
    dict for {tag p} $want {
        lassign $p c t
        set i0 [expr {[meas_value [R meas iv-sch-$c-$t.tsv] i0_c15] * 1e-6}]
        set d [expr {[dict get $got $tag i0] / $i0 - 1}]
        if {abs($d) > 0.02} { lappend bad [format "%s (%s %s C): I0 %.4g A against the transistor top's %.4g A (%+.2f %%)" $tag $c $t [dict get $got $tag i0] $i0 [expr {100 * $d}]] }
        set r [meas_value [R meas iv-va-$c-$t.tsv] r12_c15]
        set d [expr {[dict get $got $tag r12] / $r - 1}]
        if {abs($d) > 1e-4} { lappend bad [format "%s (%s %s C): R12 %.6g ohm against the va view's %.6g ohm (%+.2e)" $tag $c $t [dict get $got $tag r12] $r $d] }
    }
    return $bad
}

test bias45_dropin_user {
    dineg::kit::require
    set dir [file normalize [dineg::path cells dineg_top dropin]]
    set order [dineg::dropin::corner_order]
    check {[llength $order] == 45 && [lrange $order 0 4] eq [dineg::kit::corner_names]} "the wrapper's index order is not the five named triples then the other 40: $order"
    set osdi [R t27-osdi dineg_top_va.osdi]
    file mkdir [file dirname $osdi]
    exec [dineg::kit::tool openvaf] $dir/dineg_top_va.va -o $osdi 2>@1
    # two triples that are not named (one cold through dtemp), and the first and last index
    set k [lsearch -exact $order ss_bcs_bcs]; set j [lsearch -exact $order ff_wcs_wcs]
    set insts [list [list k$k $k 0 15] [list k$j $j -67 15] {k0 0 0 15} {k44 44 0 15}]
    set want [dict create k$k {ss_bcs_bcs 27} k$j {ff_wcs_wcs -40} k0 [list [lindex $order 0] 27] k44 [list [lindex $order 44] 27]]
    dict for {tag p} $want {
        lassign $p c t
        # tt 27 C keeps the codes its record holds (iv_tt27, tests/run.tcl)
        if {"$c $t" eq "tt 27"} { iv_tt27 {15} } else { ok iv -view sch -corner $c -temp $t -codes {1 8 15} }
        ok iv -view va -corner $c -temp $t -codes {1 8 15}
    }
    set got [t27::user_run t27_dropin $dir/dineg_top_va.spice $osdi $insts]
    set bad [t27::hold $got $want]
    check {![llength $bad]} "the drop-in at corner indices of other triples:\n  [join $bad "\n  "]"
    # planted: index k runs on another triple's bias row (ss_wcs_typ's: I0 about 18 % low), or on
    # another MOS corner's core card (tt's); each must fail at k alone
    set other [lsearch -exact $order ss_wcs_typ]
    set seen {}
    foreach {kind a b what} [list bias $k $other "I0" core $k 0 "R12"] {
        set m [R t27-mutant-$kind]
        exec $::TCLSH [dineg::path faults dropin_index_swapped.tcl] $m $kind $a $b
        set mb [t27::hold [t27::user_run t27_dropin_$kind $m/dineg_top_va.spice $osdi $insts] $want]
        check {[llength $mb] >= 1} "the mutant wrapper ($kind: index $a takes $b's) passed the drop-in check"
        foreach x $mb {
            check {[string match "k$k (*" $x]} "the mutant wrapper ($kind) failed at another instance too: $x"
        }
        check {[llength [lsearch -all -glob $mb "k$k (*): $what *"]]} "the mutant wrapper ($kind) did not fail on $what: $mb"
        lappend seen "$kind: [regsub {^.*\((\S+ %|\S+)\)$} [lindex [lsearch -all -inline -glob $mb "k$k (*): $what *"] 0] {\1}]"
    }
    # the wrapper, like the transistor view, is refused with a double quote in it (xschem)
    refuses {dineg::dropin::no_quote "Verilog-A wrapper" "* a\n* \"quoted\" word\n"} "*Verilog-A wrapper holds a double quote (line 2)*" "a quoted wrapper"
    set rep {}
    dict for {tag p} $want { lappend rep [format "%s=%s %s C I0 %.4f uA R12 %.5g ohm" $tag [lindex $p 0] [lindex $p 1] [expr {[dict get $got $tag i0] * 1e6}] [dict get $got $tag r12]] }
    return "[join $rep {; }]; planted swaps at index $k fail there alone ([join $seen {, }])"
}

test bias45_agree {
    dineg::spec::load [dineg::path spec spec.tsv]
    # the gate on planted numbers: R12 per code (1, 8, 15) and port of both views, one port of
    # one code just past the specification's limit on either side, or just inside it, the rest
    # close; the worst must name that code and port, in either order of the codes
    set lim [dict get [dineg::spec::row view_agreement] limit]
    foreach {e pass} [list [expr {$lim + 0.01}] 0 [expr {-$lim - 0.01}] 0 [expr {$lim - 0.01}] 1 [expr {-$lim + 0.01}] 1] {
        foreach cs {{1 8 15} {15 8 1}} at {{8 2} {1 1}} {
            set res {}
            foreach c $cs {
                foreach k {g12p1 g12p2 g12} {
                    set g [expr {-1e-4 / $c}]
                    dict set res sch ${k}_c$c $g
                    set rv [expr {[list $c [string index $k end]] eq $at ? 1 + $e / 100 : 1.001}]
                    dict set res va ${k}_c$c [expr {$g / $rv}]
                }
            }
            lassign [dineg::bench::agree_r12 $res $cs] worst wat
            check {abs($worst - $e) < 1e-9 && $wat eq "code [lindex $at 0] port [lindex $at 1]"} "agree_r12 on codes $cs: worst $worst at $wat, planted $e at $at"
            check {[dineg::bench::agree_gate $worst] == $pass} "the agreement's gate [expr {$pass ? "refused" : "passed"}] a mismatch of $worst %"
        }
    }
    # a mutant bias card (ff_wcs_wcs's I_LSB 30 % high: R12 about 12 % short), in a run root of
    # its own so its records never reach the spec check
    lassign [t27::mutate ilsb_high ff_wcs_wcs {apply {l {
        set f [split $l \t]; lset f 1 [expr {[lindex $f 1] * 1.3}]; list [join $f \t]
    }}}] g -
    set root [R t27-mutant-agree]
    fails {view agreement: R12 mismatch .* \(ff_wcs_wcs -40 C\) is beyond the 5 % limit} -env [list DINEG_RUNS $root DINEG_BIAS_PARAMS $g] \
        agree -view va -corner ff_wcs_wcs -temp -40 -codes {1 8 15}
    # the real views at the two triples: every code and port within the limit
    set bad {}; set rep {}
    foreach {c t} $::t27::agree_points {
        lassign [flow agree -view va -corner $c -temp $t -codes {1 8 15}] st out
        set w [meas_value [R meas agree-va-$c-$t.tsv] view_agreement]
        set codelines [lsearch -all -inline -regexp [split $out \n] {^\s+code\s+(1|8|15)\s+R12}]
        if {[llength $codelines] != 3} { lappend bad "$c $t C: the bench printed [llength $codelines] code lines, expected 3:\n$out"; continue }
        if {$st || ![dineg::spec::hold view_agreement $w]} {
            lappend bad "$c $t C: worst R12 mismatch [format %+.2f $w] % (limit $lim %):\n[join $codelines \n]\n  [lindex [split [string trim $out] \n] end]"
        }
        lappend rep [format "%s %s C %+.2f %%" $c $t $w]
    }
    check {![llength $bad]} "the Verilog-A top against the transistors at codes 1 8 15:\n[join $bad \n]"
    return "R12 mismatch, worst of codes 1 8 15 and ports: [join $rep {, }]; gate on planted numbers at +-[expr {$lim + 0.01}] / +-[expr {$lim - 0.01}] %; a mutant bias card refused"
}
