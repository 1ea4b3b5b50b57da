# The examples a user runs (examples/: an active load and an LC oscillator, each a plain ngspice
# deck, an xschem schematic on the cell's symbol and a Verilog-A twin), run as a user runs them:
# the examples, the cell's symbols and the drop-in files copied into a fresh folder under the run
# root laid out as the tree (examples/ beside cells/dineg_top/dropin/, which the decks reach by
# relative paths), only the kit's .spiceinit beside each deck, PDK=ihp-sg13g2, plain
# `ngspice -b`; nothing from tcl/ writes a deck or reads anything but the RESULT lines a deck
# prints. Their figures are held against the project's benches (iv, osc, yac) and the hand
# formulas; the schematics are netlisted by xschem in batch and give the plain decks' figures;
# symbols garbled on a copy fail the pin-order check against the drop-in's .subckt line; a
# missing drop-in, kit library, compiled model, .spiceinit or PDK fails with ngspice's own error.

# the files a user runs, all of examples/
set t24_examples {active_load.spice active_load_va.spice lc_osc.spice lc_osc_va.spice
    active_load.sch active_load_va.sch lc_osc.sch lc_osc_va.sch xschemrc README.md}
set t24_dropin {dineg_top.spice dineg_top_va.spice dineg_top_va.va}
set t24_symbols {dineg_top.sym dineg_top_va.sym}

proc t24_read {f} {
    if {![file readable $f]} { error "file $f is missing" }
    set fh [open $f]; set x [read $fh]; close $fh; return $x
}
proc t24_write {f x} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $x; close $fh; return $f }

# A fresh user tree [R examples <name>]: examples/ (every example and the kit's .spiceinit),
# cells/dineg_top/ (the symbols) and cells/dineg_top/dropin/ (the drop-in files), each file
# copied from the project tree; omit: files (by tail) left out, the case of a missing input.
# home/ is xschem's HOME: it keeps a recent-files list in ~/.xschem that grows with every run.
proc t24_tree {name {omit {}}} {
    set kit [dineg::kit::require]
    set t [R examples $name]
    file delete -force $t
    file mkdir $t/examples $t/cells/dineg_top/dropin $t/home
    foreach {from to files} [list [dineg::path examples] examples $::t24_examples \
            [dineg::path cells dineg_top] cells/dineg_top $::t24_symbols \
            [dineg::path cells dineg_top dropin] cells/dineg_top/dropin $::t24_dropin] {
        foreach f $files {
            if {$f in $omit} continue
            if {![file readable [file join $from $f]]} { error "example tree: [file join $from $f] is missing" }
            file copy [file join $from $f] [file join $t $to $f]
        }
    }
    if {".spiceinit" ni $omit} { file copy [file join $kit libs.tech ngspice .spiceinit] $t/examples/.spiceinit }
    return $t
}

# The Verilog-A model compiled as a user compiles it, in the tree's dropin folder.
proc t24_compile {tree} {
    set d $tree/cells/dineg_top/dropin
    set here [pwd]; cd $d
    set st [catch {exec [dineg::kit::tool openvaf] dineg_top_va.va -o dineg_top_va.osdi 2>@1} out]
    cd $here
    if {$st || ![file exists $d/dineg_top_va.osdi]} { error "openvaf failed on $d/dineg_top_va.va: [string trim $out]" }
}

# Start cmd in dir with the environment changed by env (a value "" unsets the variable); returns
# the pipe. The user's environment: PDK=ihp-sg13g2 and one thread unless env says otherwise.
proc t24_start {dir env cmd} {
    set env [dict merge {PDK ihp-sg13g2 OMP_NUM_THREADS 1} $env]
    set saved {}
    dict for {k v} $env {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set here [pwd]; cd $dir
    set st [catch {open |[concat $cmd {2>@1}] r} ch]
    cd $here
    dict for {k v} $env {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset -nocomplain ::env($k) }
    }
    if {$st} { error "cannot start [lindex $cmd 0]: $ch" }
    return $ch
}
# Wait for a pipe of t24_start: {exit-status output}.
proc t24_wait {ch} {
    set out [read $ch]
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "killed ([lindex $ec 2])" }
            default { set code 0 }
        }
    }
    return [list $code $out]
}

# One example deck as a user runs it: `ngspice -b deck` in its folder. The output is kept beside
# it (<deck>.out). Returns {exit-status output}.
proc t24_ngspice {dir deck {env {}}} {
    if {![file exists $dir/$deck]} { error "deck $dir/$deck is missing" }
    set r [t24_wait [t24_start $dir $env [list [dineg::kit::tool ngspice] -b $deck]]]
    t24_write $dir/$deck.out [lindex $r 1]
    return $r
}

# The figures an example printed ("RESULT <name> <value> ..."): every key present and a finite
# number, no ngspice error line, a zero exit status. what names the run in every message.
proc t24_results {run keys what} {
    lassign $run st out
    if {[regexp -line -nocase {^.*(\merror\M.*|could not find.*|not found.*|fatal.*|\mfailed!?)\s*$} $out e]} {
        error "$what: ngspice: [string trim $e]"
    }
    if {$st ne "0"} { error "$what: ngspice exited with status $st" }
    set res {}
    foreach {- k v} [regexp -all -inline -line {^RESULT\s+(\S+)[ \t]*(\S*)} $out] { dict set res $k $v }
    foreach k $keys {
        if {![dict exists $res $k]} { error "$what: no result '$k' printed" }
        set v [dict get $res $k]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "$what: result '$k' is not a number: '$v'" }
    }
    return $res
}

# got within the relative tolerance tol of want (both numbers, want not 0); returns the relative
# difference.
proc t24_near {got want tol what} {
    foreach x [list $got $want] {
        if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "$what: '$x' is not a number" }
    }
    if {$want == 0} { error "$what: the reference value is 0" }
    set d [expr {$got / double($want) - 1.0}]
    if {abs($d) > $tol} {
        error [format "%s: %.6g against %.6g, %+.3f %% off (limit %g %%)" $what $got $want [expr {100 * $d}] [expr {100 * $tol}]]
    }
    return $d
}

# The pins and parameter names of .subckt cell in a SPICE file (continuation lines joined).
proc t24_subckt {file cell} {
    set x [string map {"\n+" " "} [t24_read $file]]
    foreach l [split $x \n] {
        set t [regexp -all -inline {\S+} $l]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $cell]} {
            set pins {}; set params {}
            foreach p [lrange $t 2 end] {
                if {[string match *=* $p]} { lappend params [lindex [split $p =] 0] } else { lappend pins $p }
            }
            return [list $pins $params]
        }
    }
    error "$file: no .subckt $cell"
}

# The pin order of a netlist made from the symbol: the example schematics name the net on each pin
# of the cell after the pin itself, so the one instance of cell must connect, in order, the nets
# the drop-in's .subckt line names, and (Verilog-A) set each of its parameters to values (a dict,
# the symbol's template). Returns the instance line.
proc t24_pin_order {netlist dropin cell {values {}}} {
    lassign [t24_subckt $dropin $cell] pins params
    set hits {}
    foreach l [split [string map {"\n+" " "} [t24_read $netlist]] \n] {
        set t [regexp -all -inline {\S+} $l]
        if {![string match -nocase x* [lindex $t 0]]} continue
        # the subcircuit's name is the last token that is not a parameter (a net may share it)
        set i [llength $t]
        while {$i > 1 && [string match *=* [lindex $t $i-1]]} { incr i -1 }
        incr i -1
        if {$i > 0 && [string equal -nocase [lindex $t $i] $cell]} { lappend hits [list $l [lrange $t 1 $i-1] [lrange $t $i+1 end]] }
    }
    if {[llength $hits] != 1} { error "netlist $netlist: [llength $hits] instances of $cell, one expected" }
    lassign [lindex $hits 0] line nodes rest
    if {[string toupper $nodes] ne [string toupper $pins]} {
        error "netlist $netlist: pin order: the instance connects '$nodes' where the drop-in's .subckt $cell has '$pins' ($line)"
    }
    set got {}
    foreach p $rest {
        if {![regexp {^([^=]+)=(.*)$} $p -> k v]} { error "netlist $netlist: '$p' after $cell is not a parameter ($line)" }
        dict set got [string tolower $k] $v
    }
    set want [lmap p $params {string tolower $p}]
    if {[lsort [dict keys $got]] ne [lsort $want]} {
        error "netlist $netlist: parameters: the instance sets '[dict keys $got]' where the drop-in's .subckt $cell has '$want' ($line)"
    }
    dict for {k v} $values {
        if {![dict exists $got $k] || [dict get $got $k] ne $v} { error "netlist $netlist: parameters: $k is not $v ($line)" }
    }
    return $line
}

# xschem in batch, as a user netlists a schematic: from the tree's examples/ with its xschemrc,
# HOME inside the tree, the netlist into netlist/<name>.spice (a stale one is removed first) with
# the kit's .spiceinit beside it, xschem's messages into netlist/<name>.xschem.log (in batch it
# sends its standard output and error to /dev/null). xschem exits 0 with a symbol it cannot find
# (it writes "IS MISSING" into the netlist) and 10 on an undriven input; either, any other nonzero
# status, an error line in its log or an empty netlist fails. So do the two messages of xschem's
# own pin-order guard: with a spice_sym_def that .includes a file, xschem reads the .subckt line
# there and orders @pinlist by it (has_included_subcircuit); a symbol whose pins differ from it
# ("symbol and .subckt pins do not match. Discard port order"), or a file it cannot read as Tcl
# lists line by line ("error executing has_included_subcircuit": a comment line with a quoted
# word followed by a character other than a space), leaves the order to the symbol's pin boxes.
# Returns the netlist.
proc t24_netlist {tree sch {env {}}} {
    set name [file rootname [file tail $sch]]
    set out $tree/netlist
    file mkdir $out
    file delete -force $out/$name.spice $out/$name.xschem.log
    file copy -force $tree/examples/.spiceinit $out/.spiceinit
    lassign [t24_wait [t24_start $tree/examples [dict merge [list HOME $tree/home] $env] \
        [list [dineg::kit::tool xschem] -n -s -q -x -l $out/$name.xschem.log --rcfile $tree/examples/xschemrc -o $out -N $name.spice $sch]]] st -
    set log [expr {[file exists $out/$name.xschem.log] ? [t24_read $out/$name.xschem.log] : ""}]
    if {![file exists $out/$name.spice] || [file size $out/$name.spice] == 0} { error "xschem wrote no netlist of $sch (exit status $st)[expr {$log eq "" ? "" : ": [string trim $log]"}]" }
    set x [t24_read $out/$name.spice]
    if {[regexp -line {^.*IS MISSING.*$} $x m]} { error "xschem netlist of $sch: [string trim $m]" }
    if {[regexp {error executing has_included_subcircuit \{\S+\} \{\.include (\S+)\s*\} \S+ ([^\n]*)} $log -> inc why]} {
        set bad ""
        if {[file readable $inc]} {
            set n 0
            foreach l [split [t24_read $inc] \n] {
                incr n
                if {[catch {llength $l}]} { set bad " (line $n: '$l')"; break }
            }
        }
        error "xschem netlist of $sch: xschem could not read the .subckt line of $inc to order the pins by (its has_included_subcircuit splits every line of the file as a Tcl list: $why$bad), so its pin-order guard is off"
    }
    if {[regexp -line {^.*(Symbol not found|Error:|error executing|pins do not match).*$} $log m]} { error "xschem netlist of $sch: [string trim $m]" }
    if {$st ne "0"} { error "xschem netlist of $sch: exit status $st" }
    return $out/$name.spice
}

# A deck copy with one literal edit that must occur exactly once.
proc t24_edit {from to old new} {
    set x [t24_read $from]
    set n [regexp -all -- "***=$old" $x]
    if {$n != 1} { error "edit of [file tail $from]: '$old' occurs $n times, once expected" }
    return [t24_write $to [string map [list $old $new] $x]]
}

# The limit of a spec row (spec/spec.tsv, its fourth column).
proc t24_spec_limit {id} {
    foreach l [split [t24_read [dineg::path spec spec.tsv]] \n] {
        set f [split $l \t]
        if {[lindex $f 0] eq $id} { return [lindex $f 3] }
    }
    error "spec/spec.tsv has no row $id"
}

# A record of a bench's point in the test run root, or "" when the file or the record is missing.
proc t24_record {file id} {
    if {[catch {meas_value $file $id} v]} { return "" }
    return $v
}

# The figures of a plain example deck in the shared user tree (made once, with the model compiled).
proc t24_main {} {
    if {![info exists ::t24_main] || ![file isdirectory $::t24_main]} {
        set ::t24_main [t24_tree main]
        t24_compile $::t24_main
    }
    return $::t24_main
}
set t24_keys {
    active_load {r12 rload rpar rpar_hand} active_load_va {r12 rload rpar rpar_hand}
    lc_osc {growth freq_start amp_early amp freq ltank ctank rp} lc_osc_va {growth freq_start ltank ctank rp}
}
proc t24_plain {name} {
    if {![info exists ::t24_res] || ![dict exists $::t24_res $name]} {
        set t [t24_main]
        dict set ::t24_res $name [t24_results [t24_ngspice $t/examples $name.spice] [dict get $::t24_keys $name] "examples/$name.spice"]
    }
    return [dict get $::t24_res $name]
}

# --- the checks themselves, on made-up inputs: each limit just inside and just past on both
# sides, a non-number, a missing result, an error line, a failed status, a pin order garbled
test examples_checks {
    t24_near 1.0049 1.0 0.005 "inside above"
    t24_near 0.9951 1.0 0.005 "inside below"
    refuses {t24_near 1.0051 1.0 0.005 "past above"} "past above: *off (limit 0.5 %)" "relative limit, above"
    refuses {t24_near 0.9949 1.0 0.005 "past below"} "past below: *off (limit 0.5 %)" "relative limit, below"
    # negative references (R12): the same relative limit, in both directions
    t24_near -11893.2 [expr {-11893.2 * 1.0049}] 0.005 "negative inside"
    refuses {t24_near -11893.2 [expr {-11893.2 * 1.0051}] 0.005 "negative past"} "negative past:*" "negative, past"
    refuses {t24_near -11893.2 [expr {-11893.2 * 0.9949}] 0.005 "negative past"} "negative past:*" "negative, past the other way"
    refuses {t24_near nan 1.0 0.005 "nan"} "nan: 'nan' is not a number" "a NaN"
    set good "RESULT r12 -11893.2 ohm (the cell alone)\nRESULT rpar -29341.3 ohm"
    set r [t24_results [list 0 $good] {r12 rpar} synthetic]
    check {[dict get $r r12] == -11893.2 && [dict get $r rpar] == -29341.3} "synthetic results read as '$r'"
    refuses {t24_results [list 0 $good] {r12 rpar amp} missing} "missing: no result 'amp' printed" "a missing result"
    refuses {t24_results [list 0 "RESULT r12  ohm"] {r12} empty} "empty: result 'r12' is not a number: 'ohm'" "an empty result (a failed let)"
    refuses {t24_results [list 0 "$good\nmeas dc idp find id at=0.02 failed!"] {r12} measfail} "measfail: ngspice: *failed*" "a failed meas"
    refuses {t24_results [list 0 "Error: Could not find include file x.spice\n$good"] {r12} err} "err: ngspice: Error: Could not find include file x.spice" "an error line"
    refuses {t24_results [list 1 $good] {r12} status} "status: ngspice exited with status 1" "a failed status"
    # the pin order: right, two pins swapped, one dropped, one extra, the parameters
    set d [t24_write [R examples checks sub.spice] ".subckt c A B\n+ C D p=1 q=2\n.ends c\n"]
    set n [t24_write [R examples checks ok.spice] "x1 A B C D c p=0 q=0\nR1 A B 1k\n"]
    t24_pin_order $n $d c {p 0 q 0}
    foreach {case line msg} {
        swapped "x1 B A C D c p=0 q=0" "*pin order*'B A C D'*'A B C D'*"
        dropped "x1 A B D c p=0 q=0" "*pin order*'A B D'*"
        extra "x1 A B C D E c p=0 q=0" "*pin order*'A B C D E'*"
        noparam "x1 A B C D c p=0" "*parameters*'p'*"
        value "x1 A B C D c p=0 q=1" "*parameters: q is not 0*"
        two "x1 A B C D c p=0 q=0\nx2 A B C D c p=0 q=0" "*2 instances of c*"
    } {
        set n [t24_write [R examples checks $case.spice] "$line\n"]
        refuses {t24_pin_order $n $d c {p 0 q 0}} $msg "pin order case $case"
    }
    refuses {t24_subckt $d nothere} "*no .subckt nothere" "a cell the file lacks"
}

# --- the active load: R12 of the cell against the iv bench (tt 27 C, code 8), the parallel
# combination against R R12 / (R + R12), the Verilog-A twin against the transistors
test examples_active_load {
    set iv [R meas iv-sch-tt-27.tsv]
    iv_tt27 8
    set r12_iv [meas_value $iv r12_c8]
    set al [t24_plain active_load]
    set r12 [dict get $al r12]
    set d [t24_near $r12 $r12_iv 0.005 "active_load.spice R12 against the iv bench's r12_c8"]
    # the deck's load is 20 kOhm, and what it measures across the pair is R || R12
    t24_near [dict get $al rload] 20e3 1e-9 "active_load.spice RLOAD"
    set hand [expr {20e3 * $r12 / (20e3 + $r12)}]
    set dp [t24_near [dict get $al rpar] $hand 0.001 "active_load.spice R || R12 against R R12 / (R + R12)"]
    t24_near [dict get $al rpar_hand] $hand 0.001 "active_load.spice's own R R12 / (R + R12)"
    set va [t24_plain active_load_va]
    set lim [expr {[t24_spec_limit view_agreement] / 100.0}]
    set dv [t24_near [dict get $va r12] $r12 $lim "active_load_va.spice R12 against the transistors' (view_agreement)"]
    return [format "R12 %.1f ohm (iv bench %.1f, %+.4f %%), R || R12 %.1f ohm (hand %+.4f %%), Verilog-A R12 %.1f ohm (%+.3f %%)" \
        $r12 $r12_iv [expr {100 * $d}] [dict get $al rpar] [expr {100 * $dp}] [dict get $va r12] [expr {100 * $dv}]]
}

# The LC oscillator test's checks (examples_lc_osc); benchvar names the caller's pipe of the osc
# bench, "" once it was waited for.
proc t24_lc_osc_body {t oscf benchvar} {
    upvar 1 $benchvar bench
    set lc [t24_plain lc_osc]
    set net [t24_netlist $t lc_osc.sch]
    t24_pin_order $net $t/cells/dineg_top/dropin/dineg_top.spice dineg_top
    set lcx [t24_results [t24_ngspice [file dirname $net] [file tail $net]] [dict get $::t24_keys lc_osc] "xschem netlist of lc_osc.sch"]
    set lcva [t24_plain lc_osc_va]
    set yac [R meas yac-sch-tt-27.tsv]
    if {[t24_record $yac ccell_c12_20M] eq ""} { ok yac -view sch -corner tt -temp 27 -codes 12 }
    set ccell [meas_value $yac ccell_c12_20M]
    if {$bench ne ""} {
        set ch $bench
        set bench ""
        lassign [t24_wait $ch] st out
        if {$st ne "0"} { error "osc bench (sch tt 27 C, 20 MHz, code 12) failed: $out" }
    }
    set amp_bench [meas_value $oscf osc_amp_f20M_c12]
    # the tank the deck built is the one it says: L = Rp/(Q w0), C = 1/(w0^2 L) at 20 MHz, Q 10, 14 kOhm
    set w0 [expr {2 * acos(-1) * 20e6}]
    set l [expr {14e3 / (10 * $w0)}]
    t24_near [dict get $lc ltank] $l 1e-5 "lc_osc.spice L"
    t24_near [dict get $lc ctank] [expr {1.0 / ($w0 * $w0 * $l)}] 1e-5 "lc_osc.spice C"
    t24_near [dict get $lc rp] 14e3 1e-9 "lc_osc.spice Rp"
    set fhand [expr {1.0 / (2 * acos(-1) * sqrt([dict get $lc ltank] * ([dict get $lc ctank] + $ccell)))}]
    # at start-up the swing is small and the cell linear: the hand frequency within 0.5 %; settled
    # at 0.55 V peak the cell's harmonics pull it down (Groszkowski): within 1 %
    set dfs [t24_near [dict get $lc freq_start] $fhand 0.005 "lc_osc.spice start-up frequency against 1/(2 pi sqrt(L (C + Ccell)))"]
    set df [t24_near [dict get $lc freq] $fhand 0.01 "lc_osc.spice settled frequency against 1/(2 pi sqrt(L (C + Ccell)))"]
    t24_near [dict get $lc amp_early] [dict get $lc amp] 0.001 "lc_osc.spice amplitude settled (2.5..3 us against 3..3.5 us)"
    set da [t24_near [dict get $lc amp] $amp_bench 0.01 "lc_osc.spice amplitude against the osc bench's osc_amp_f20M_c12"]
    foreach k {amp freq freq_start growth} {
        t24_near [dict get $lcx $k] [dict get $lc $k] 0.001 "lc_osc.sch's netlist $k against lc_osc.spice"
    }
    # the twin: its start-up frequency and growth against the transistors' (the growth is the
    # difference of two conductances over C, about 3.5 times as sensitive at this code's margin)
    set dvf [t24_near [dict get $lcva freq_start] [dict get $lc freq_start] 0.005 "lc_osc_va.spice start-up frequency against lc_osc.spice"]
    set dvg [t24_near [dict get $lcva growth] [dict get $lc growth] 0.05 "lc_osc_va.spice growth against lc_osc.spice"]
    return [format "amplitude %.4f V (osc bench %.4f, %+.3f %%), f %.4f MHz settled / %.4f at start-up (hand %.4f with Ccell %.1f fF: %+.3f %% / %+.3f %%), Verilog-A start-up f %+.3f %%, growth %+.2f %%" \
        [dict get $lc amp] $amp_bench [expr {100 * $da}] [expr {[dict get $lc freq] / 1e6}] [expr {[dict get $lc freq_start] / 1e6}] \
        [expr {$fhand / 1e6}] [expr {$ccell * 1e15}] [expr {100 * $df}] [expr {100 * $dfs}] [expr {100 * $dvf}] [expr {100 * $dvg}]]
}

# --- the LC oscillator: the settled amplitude against the oscillator bench at the same tank and
# code, the frequency against 1/(2 pi sqrt(L (C + Ccell))) with Ccell from the Y12 bench, the
# schematic's netlist against the plain deck, the Verilog-A twin's start-up against the
# transistors' (the twin does not limit the amplitude: examples/lc_osc_va.spice says why)
test examples_lc_osc {
    set t [t24_main]
    set oscf [R meas osc-sch-tt-27-f20M_c12.tsv]
    # the oscillator bench runs beside the decks (two processes: the 2 cores CI gives)
    set bench ""
    if {[t24_record $oscf osc_amp_f20M_c12] eq ""} {
        set bench [t24_start [dineg::path] {} [list $::TCLSH [dineg::path tcl flow.tcl] osc -view sch -corner tt -temp 27 -code 12 -f0 20e6 -q 10 -rp 14e3]]
    }
    # the bench is waited for however this test ends: no process of it outlives the test
    try {
        return [t24_lc_osc_body $t $oscf bench]
    } finally {
        if {$bench ne ""} { catch {t24_wait $bench} }
    }
}

# --- the schematics: netlisted from the symbols by xschem in batch, the pins in the drop-in's
# order, and the same figures as the plain decks
test examples_xschem {
    set t [t24_main]
    set dropin $t/cells/dineg_top/dropin
    set out {}
    foreach {name cell values} {active_load dineg_top {} active_load_va dineg_top_va {corner 0 dtemp 0} lc_osc_va dineg_top_va {corner 0 dtemp 0}} {
        set net [t24_netlist $t $name.sch]
        t24_pin_order $net $dropin/$cell.spice $cell $values
        set x [t24_results [t24_ngspice [file dirname $net] [file tail $net]] [dict get $::t24_keys $name] "xschem netlist of $name.sch"]
        set p [t24_plain $name]
        foreach k [dict get $::t24_keys $name] {
            t24_near [dict get $x $k] [dict get $p $k] 0.001 "$name.sch's netlist $k against $name.spice"
        }
        lappend out [expr {[dict exists $x r12] ? "$name.sch R12 [dict get $x r12] ohm" : "$name.sch growth [dict get $x growth] /s"}]
    }
    return [join $out ", "]
}

# --- symbols garbled on a copy: two pins swapped in the format, a pin dropped, the names of two
# pin boxes swapped, the Verilog-A parameters dropped. Each must fail against the drop-in's
# .subckt line: the pin-order check of the netlist, or xschem's own guard (t24_netlist). The
# pin boxes merely reordered must not change the netlist (xschem orders @pinlist by the .subckt
# line's names: with the Verilog-A symbol too, which holds when its spice_sym_def names the file
# alone, README.md). A swap of V1 and V2, or of B0 and B1 at code 8 (both bits 0), leaves R12 as it
# was: the simulation cannot see it, only the order can.
test examples_symbol_garbled {
    set t [t24_tree garbled]
    set dropin $t/cells/dineg_top/dropin
    set sym $t/cells/dineg_top/dineg_top.sym
    set symva $t/cells/dineg_top/dineg_top_va.sym
    set clean [t24_read $sym]
    set cleanva [t24_read $symva]
    set seen {}
    # the untouched copy passes
    t24_pin_order [t24_netlist $t active_load.sch] $dropin/dineg_top.spice dineg_top
    set b0 {B 5 117.5 -62.5 122.5 -57.5 {name=B0 dir=in}}
    set b1 {B 5 117.5 -22.5 122.5 -17.5 {name=B1 dir=in}}
    foreach {case file edits pattern} [list \
        v1v2_swapped sym [list {format="@name @pinlist dineg_top"} {format="@name @@V2 @@V1 @@VDD @@VSS @@B0 @@B1 @@B2 @@B3 dineg_top"}] \
            "*pin order*'V2 V1 VDD VSS B0 B1 B2 B3'*" \
        vss_dropped sym [list "B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}\n" {}] \
            "*symbol and .subckt pins do not match*" \
        b0b1_names_swapped sym [list {{name=B0 dir=in}} {{name=TMP dir=in}} {{name=B1 dir=in}} {{name=B0 dir=in}} {{name=TMP dir=in}} {{name=B1 dir=in}}] \
            "*pin order*'V1 V2 VDD VSS B1 B0 B2 B3'*" \
        va_params_dropped symva [list {format="@name @pinlist dineg_top_va corner=@corner dtemp=@dtemp"} {format="@name @pinlist dineg_top_va"}] \
            "*parameters*" \
        b0b1_boxes_reordered sym [list "$b0\n$b1" "$b1\n$b0"] "" \
        va_b0b1_boxes_reordered symva [list "$b0\n$b1" "$b1\n$b0"] "" \
    ] {
        t24_write $sym $clean
        t24_write $symva $cleanva
        set f [expr {$file eq "sym" ? $sym : $symva}]
        foreach {old new} $edits { t24_edit $f $f $old $new }
        set sch [expr {$file eq "sym" ? "active_load.sch" : "active_load_va.sch"}]
        set cell [expr {$file eq "sym" ? "dineg_top" : "dineg_top_va"}]
        set vals [expr {$file eq "sym" ? {} : {corner 0 dtemp 0}}]
        if {$pattern eq ""} {
            # not a fault: the netlist is the clean one
            t24_pin_order [t24_netlist $t $sch] $dropin/$cell.spice $cell $vals
            lappend seen "$case: the same netlist"
            continue
        }
        set msg [refuses {t24_pin_order [t24_netlist $t $sch] $dropin/$cell.spice $cell $vals} $pattern "garbled symbol $case"]
        lappend seen "$case: [lindex [split $msg \n] 0]"
        if {$case eq "v1v2_swapped"} {
            # the simulation of the swapped netlist: the same R12, so only the order check sees it
            set net $t/netlist/active_load.spice
            set x [t24_results [t24_ngspice [file dirname $net] [file tail $net]] {r12} "swapped netlist"]
            t24_near [dict get $x r12] [dict get [t24_plain active_load] r12] 0.001 "the V1/V2-swapped netlist's R12"
        }
    }
    t24_write $sym $clean
    t24_write $symva $cleanva
    return [join $seen \n]
}

# --- missing inputs: each fails with ngspice's (or xschem's) own error, never with results
test examples_missing_inputs {
    # the drop-in netlist
    set t [t24_tree no_dropin dineg_top.spice]
    refuses {t24_results [t24_ngspice $t/examples active_load.spice] r12 "no drop-in"} "*Could not find include file ../cells/dineg_top/dropin/dineg_top.spice*" "missing drop-in"
    # a kit library: a kit folder that lacks cornerHBT.lib (every other file of the real kit linked)
    set kit [dineg::kit::require]
    set fake [R examples fakekit]
    file delete -force $fake
    set models $fake/ihp-sg13g2/libs.tech/ngspice/models
    file mkdir $models
    file link -symbolic $fake/ihp-sg13g2/libs.tech/ngspice/osdi $kit/libs.tech/ngspice/osdi
    foreach f [glob -directory $kit/libs.tech/ngspice/models *] {
        if {[file tail $f] ne "cornerHBT.lib"} { file link -symbolic $models/[file tail $f] $f }
    }
    set t [t24_tree nokitlib]
    refuses {t24_results [t24_ngspice $t/examples active_load.spice [list PDK_ROOT $fake]] r12 "no kit library"} "*Could not find library file*cornerHBT.lib*" "missing kit library"
    # PDK unset: the .spiceinit cannot load the kit's OSDI models
    refuses {t24_results [t24_ngspice $t/examples active_load.spice {PDK ""}] r12 "PDK unset"} "PDK unset: ngspice: Error: PDK: no such variable*" "PDK unset"
    # no .spiceinit beside the deck: the PSP models are unknown
    set t [t24_tree nospiceinit .spiceinit]
    refuses {t24_results [t24_ngspice $t/examples active_load.spice] r12 "no .spiceinit"} "no .spiceinit: ngspice: *" "missing .spiceinit"
    # the Verilog-A model not compiled
    set t [t24_tree noosdi]
    refuses {t24_results [t24_ngspice $t/examples active_load_va.spice] r12 "no osdi"} "*dineg_top_va.osdi*" "model not compiled"
    # a measurement that fails (a point outside the sweep): no figure, the failure named
    t24_edit $t/examples/active_load.spice $t/examples/meas_failed.spice "meas dc idp find id at=0.002" "meas dc idp find id at=0.02"
    refuses {t24_results [t24_ngspice $t/examples meas_failed.spice] r12 "meas failed"} "meas failed: ngspice: *" "failed meas"
    # the symbol missing from the library path: xschem's netlist names it (its exit status is 0)
    set t [t24_tree nosymbol dineg_top.sym]
    refuses {t24_netlist $t active_load.sch} "*dineg_top*MISSING*" "missing symbol"
    # the examples' xschemrc stops xschem (status 1, nothing written) on a kit it cannot find or
    # another PDK, where the kit's rc would leave every model path wrong
    refuses {t24_netlist $t active_load.sch {PDK_ROOT /nonexistent}} "xschem wrote no netlist of active_load.sch (exit status 1)*" "xschemrc, no kit"
    refuses {t24_netlist $t active_load.sch {PDK sky130A}} "xschem wrote no netlist of active_load.sch (exit status 1)*" "xschemrc, another PDK"
    # an input left undriven (B3's source deleted from a copy of the schematic): xschem's own
    # ERC error, status 10
    set t [t24_tree undriven]
    set n [regsub -all -line {^C \{vsource\.sym\} .*\{name=VB3 .*$} [t24_read $t/examples/active_load.sch] {} x]
    check {$n == 1} "undriven case: $n lines of VB3 in active_load.sch, one expected"
    t24_write $t/examples/undriven.sch $x
    refuses {t24_netlist $t undriven.sch} "*undriven node: B3*" "undriven input"
}
