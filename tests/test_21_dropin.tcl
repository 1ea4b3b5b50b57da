# The drop-in files (tcl/dropin.tcl, cells/dineg_top/dropin/): what `make dropin` writes is what is
# committed, and a deck a user writes by hand around them (plain ngspice, the kit's .spiceinit and
# nothing of tcl/) gives the benches' figures: the transistor view the I-V bench's R12, the Verilog-A
# wrapper at each corner index the va view's R12, with dtemp as a temperature.

# R12 of each instance of a user deck: lines "r12 <tag> <value>" the deck prints.
proc user_r12 {out tags} {
    set r {}
    foreach t $tags {
        if {![regexp -line "^r12_$t = (\\S+)" $out -> v] || ![string is double -strict $v]} { error "user deck printed no R12 for $t:\n$out" }
        dict set r $t $v
    }
    return $r
}
# The lines of a user deck: one instance per {tag model params code}, each between its own pair of
# ideal sources about Vcm (bench parts, outside the cell), and a +-1 mV dc sweep; R12 = 2 mV over
# the change of (i1 - i2)/2.
proc user_lines {insts} {
    set vdd [dineg::kit::design vdd]
    set o "VDD VDD 0 $vdd\nVcm CM 0 [dineg::kit::design vcm]\nVd D 0 0\n"
    foreach i $insts {
        lassign $i tag model params code
        for {set b 0} {$b < 4} {incr b} { append o "V${tag}b$b ${tag}B$b 0 [expr {($code >> $b) & 1 ? $vdd : 0}]\n" }
        append o "X$tag ${tag}1 ${tag}2 VDD 0 ${tag}B0 ${tag}B1 ${tag}B2 ${tag}B3 $model $params\n"
        append o "E${tag}1 ${tag}1 CM D 0 0.5\nE${tag}2 ${tag}2 CM D 0 -0.5\n"
    }
    append o ".control\nset num_threads=1\n@PRE@\ndc Vd -0.001 0.001 0.001\n"
    foreach i $insts {
        set tag [lindex $i 0]
        append o "let id_$tag=(i(E${tag}2)-i(E${tag}1))/2\nlet r12_$tag=0.002/(id_$tag\[2\]-id_$tag\[0\])\nprint r12_$tag\n"
    }
    append o ".endc\n.end\n"
    return $o
}

test dropin_regenerates {
    set n 0
    dict for {f text} [dineg::dropin::texts] {
        set p [dineg::path cells dineg_top dropin $f]
        check {[file readable $p]} "cells/dineg_top/dropin/$f is missing (make dropin)"
        set fh [open $p]; set x [read $fh]; close $fh
        check {$x eq $text} "cells/dineg_top/dropin/$f differs from what make dropin writes now: run make dropin and commit"
        incr n
    }
    check {$n == 3} "dropin writes $n files, expected 3"
    # one subckt per block of the top in the transistor view, each once
    set t [dict get [dineg::dropin::texts] dineg_top.spice]
    foreach b $dineg::dropin::blocks {
        set k [llength [regexp -all -inline -nocase -line "^\\.subckt\\s+$b\\s" $t]]
        check {$k == 1} "the transistor drop-in defines $b $k times"
    }
    return "3 files as make dropin writes them"
}

test dropin_transistor_r12 {
    set dir [file normalize [dineg::path cells dineg_top dropin]]
    set deck "* a user's deck: the transistor drop-in at tt 27 C\n.include $dir/dineg_top.spice\n[dineg::kit::corner_libs tt].temp 27\n"
    append deck [string map {@PRE@ ""} [user_lines {{c1 dineg_top "" 1} {c8 dineg_top "" 8} {c15 dineg_top "" 15}}]]
    lassign [user_deck dropin_sch $deck] st out
    check {!$st} "the user's transistor deck failed:\n$out"
    set got [user_r12 $out {c1 c8 c15}]
    iv_tt27 {1 8 15}
    set rep {}
    foreach c {1 8 15} {
        set want [meas_value [R meas iv-sch-tt-27.tsv] r12_c$c]
        set d [expr {[dict get $got c$c] / $want - 1}]
        check {abs($d) < 1e-3} "code $c: the drop-in deck's R12 [dict get $got c$c] ohm against the iv bench's $want ohm ([format %+.3g [expr {100 * $d}]] %)"
        lappend rep [format "code %d %.4g ohm (%+.1e)" $c $want $d]
    }
    return [join $rep ", "]
}

test dropin_va_corners {
    dineg::kit::require
    set dir [file normalize [dineg::path cells dineg_top dropin]]
    set osdi [R user-osdi dineg_top_va.osdi]
    file mkdir [file dirname $osdi]
    exec [dineg::kit::tool openvaf] $dir/dineg_top_va.va -o $osdi 2>@1
    set insts {}; set i 0
    foreach c [dineg::kit::corner_names] { lappend insts [list k$i dineg_top_va "corner=$i" 8]; incr i }
    # dtemp: the ss corner 98 C above a 27 C circuit is the ss corner at 125 C
    set iss [lsearch [dineg::kit::corner_names] ss]
    lappend insts [list hot dineg_top_va "corner=$iss dtemp=98" 8]
    set deck "* a user's deck: the Verilog-A drop-in, every corner index, 27 C\n.include $dir/dineg_top_va.spice\n.temp 27\n"
    append deck [string map [list @PRE@ "pre_osdi $osdi"] [user_lines $insts]]
    lassign [user_deck dropin_va $deck] st out
    check {!$st} "the user's Verilog-A deck failed:\n$out"
    set got [user_r12 $out [concat [lmap x $insts {lindex $x 0}]]]
    set rep {}; set i 0
    foreach c [dineg::kit::corner_names] {
        ok iv -view va -corner $c -temp 27 -codes 8
        set want [meas_value [R meas iv-va-$c-27.tsv] r12_c8]
        set d [expr {[dict get $got k$i] / $want - 1}]
        check {abs($d) < 1e-4} "corner=$i ($c): the wrapper's R12 [dict get $got k$i] ohm against the va view's $want ohm"
        lappend rep [format "%s %.5g" $c $want]
        incr i
    }
    ok iv -view va -corner ss -temp 125 -codes 8
    set want [meas_value [R meas iv-va-ss-125.tsv] r12_c8]
    set d [expr {[dict get $got hot] / $want - 1}]
    check {abs($d) < 1e-4} "dtemp=98 at 27 C: the wrapper's R12 [dict get $got hot] ohm against the va view's at ss 125 C, $want ohm"
    # and the offset moved it: 125 C is not 27 C
    check {abs([dict get $got hot] / [dict get $got k$iss] - 1) > 0.05} "dtemp=98 left R12 where it was at 27 C"
    return "R12 at code 8, ohm: [join $rep {, }]; ss dtemp=98 [format %.5g $want]"
}

test dropin_corner_refused {
    dineg::kit::require
    set dir [file normalize [dineg::path cells dineg_top dropin]]
    set osdi [R user-osdi dineg_top_va.osdi]
    if {![file exists $osdi]} { file mkdir [file dirname $osdi]; exec [dineg::kit::tool openvaf] $dir/dineg_top_va.va -o $osdi 2>@1 }
    # one past each end of the indices (every corner triple: 0..44), and one between two
    set n [llength [dineg::dropin::corner_order]]
    foreach bad [list $n -1 1.5] {
        set deck "* a user's deck: corner=$bad\n.include $dir/dineg_top_va.spice\n.temp 27\n"
        append deck [string map [list @PRE@ "pre_osdi $osdi"] [user_lines [list [list b dineg_top_va "corner=$bad" 8]]]]
        lassign [user_deck dropin_bad $deck] st out
        check {$st} "corner=$bad ran:\n$out"
        check {[string match "*corner=$bad is not the index of a corner triple*" $out]} "corner=$bad stopped without naming the index:\n$out"
    }
    return "corner = $n, -1, 1.5 each stop the run, naming the index"
}

test dropin_bad_input {
    refuses {dineg::dropin::card_params ".model x y\n+ a=1\n+ b 2"} "*'+ b 2' is not '+ name=value'*" "a garbled card line"
    # a block that instantiates a subckt nobody defines
    set f [R dropin-cases negres_core.spice]
    file mkdir [file dirname $f]
    set fh [open [dineg::path cells negres_core negres_core.spice]]; set x [read $fh]; close $fh
    set x [regsub -line {^(XM1\s.*?\s)sg13_lv_nmos(\s)} $x {\1nokit_nmos\2}]
    check {[string match *nokit_nmos* $x]} "the mutant did not change XM1's model"
    set fh [open $f w]; puts -nonewline $fh $x; close $fh
    refuses {dineg::dropin::transistor [dict create negres_core $f]} "*instantiates 'nokit_nmos'*" "a block with an undefined model"
    # a double quote in a comment (xschem reads the file's lines as Tcl lists)
    set q [R dropin-cases idac4_quote.spice]
    set fh [open [dineg::path cells idac4 idac4.spice]]; set x [read $fh]; close $fh
    set fh [open $q w]; puts -nonewline $fh "* a \"quoted\") word\n$x"; close $fh
    refuses {dineg::dropin::transistor [dict create idac4 $q]} "*double quote*" "a quoted comment"
    # a block file missing
    refuses {dineg::dropin::transistor [dict create idac4 [R dropin-cases nothing.spice]]} "*nothing.spice is missing*" "a missing block"
    # a block without its subckt
    set g [R dropin-cases idac4.spice]
    set fh [open $g w]; puts $fh "* no subckt here"; close $fh
    refuses {dineg::dropin::transistor [dict create idac4 $g]} "*idac4 has no subckt*" "a block without its subckt"
    # a bias source that no longer has its own include lines: the sources changed shape
    set h [R dropin-cases bias.va]
    set fh [open [dineg::path cells dineg_top dineg_bias.va]]; set x [read $fh]; close $fh
    set fh [open $h w]; puts -nonewline $fh [regsub -all -line {^`include.*$} $x ""]; close $fh
    refuses {dineg::dropin::va_source "" $h} "*has no `include line*" "a bias source without includes"
    # nothing is half-written: a refused write leaves the target folder as it was
    set d [R dropin-cases out]
    file mkdir $d
    set st [catch {
        set saved [info body dineg::dropin::va_wrapper]
        proc dineg::dropin::va_wrapper {} { error "planted failure" }
        dineg::dropin::write $d
    } msg]
    proc dineg::dropin::va_wrapper {} $saved
    check {$st && [string match "*planted failure*" $msg]} "write went on after a failed view: $msg"
    check {![llength [glob -nocomplain -directory $d *]]} "a failed write left files: [glob -nocomplain -directory $d *]"
    return "garbled card, quoted comment, undefined model, missing block, block without subckt, source without includes: each refused; nothing written"
}
