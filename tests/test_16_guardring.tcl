# The tie-ring check (flow guardring, signoff/guardring.tcl + guardring.py): every matched group of
# cells/negres_core/rings.tsv inside a closed tie ring of its implant on its net. The real layout
# passes; the specification's fault (the ring around the quad row deleted) passes LVS and DRC and
# fails here; each term of the verdict fails alone for one group on a planted case; bad input stops.

proc gr_python {args} { return [exec [dineg::kit::tool python] {*}$args 2>@1] }

# the real layout and its guardring run (with its LVS database), made once
proc gr_need {} {
    if {![file exists [R layout negres_core.gds]]} { ok cdl; ok layout }
    if {![file exists [R guardring lvs negres_core.lvsdb]]} { ok guardring }
}

# a mutant of the real layout into dir: script args...; returns the script's message
proc gr_mutant {dir script args} {
    gr_need
    file mkdir $dir
    return [gr_python $script [R layout negres_core.gds] $dir/negres_core.gds {*}$args]
}

# the report line of a group in a guardring output
proc gr_line {out g} {
    if {![regexp -line "^[string map {/ \\/ + \\+} $g]\\s+\\d+ elements .*$" $out line]} { error "no report line for group $g:\n$out" }
    return $line
}

# every group of the real table but the named ones must pass in out
proc gr_others_pass {out failing} {
    foreach g {N1 CF P1 PBa/PBb} {
        if {$g in $failing} continue
        check {[string match "*PASS" [gr_line $out $g]]} "group $g should pass:\n$out"
    }
}

test guardring_real_layout {
    if {![file exists [R layout negres_core.gds]]} { ok cdl; ok layout }
    set out [ok guardring]
    check {[regexp {GUARDRING: 4 groups} $out]} "no GUARDRING line for 4 groups:\n$out"
    check {[regexp {guardring: LVS matches} $out]} "LVS of the real layout should match:\n$out"
    set rep {}
    foreach {g imp net} {N1 p+ VBW CF p+ VBW P1 n+ VDD PBa/PBb n+ VDD} {
        set l [gr_line $out $g]
        set ie [string map {+ \\+} $imp]
        check {[regexp "hole (.+?)  closed yes  encloses yes  implant $ie \\($ie\\)  net $net \\($net\\)  PASS\$" $l -> hole]} \
            "group $g not in a closed $imp ring on $net:\n$l"
        lappend rep "$g: $imp ring on $net, hole $hole"
    }
    return [join $rep "\n"]
}

test guardring_fault_deleted {
    # the specification's fault: the ring around the quad row N1 gone (diffusion, implant, contacts)
    set d [R gr-deleted]
    set msg [gr_mutant $d [dineg::path faults guard_ring_deleted.py]]
    set out [fails {(?n)guardring: \d group\(s\) not enclosed by a closed tie ring: .*\mN1\M} guardring -gds $d/negres_core.gds -dir $d/gr]
    check {[regexp {guardring: LVS matches} $out]} "the mutant should still pass LVS (the step's own run):\n$out"
    check {[string match "*FAIL" [gr_line $out N1]]} "N1 should fail:\n$out"
    # CF fails as well: the strip it shares with N1 went with N1's ring, which leaves CF's open
    gr_others_pass $out {N1 CF}
    set drc [ok drc -gds $d/negres_core.gds -dir $d/drc]
    regexp {DRC: \d+ violations} $drc dline
    return "$msg\nLVS matches; $dline\n[gr_line $out N1]\n[gr_line $out CF]"
}

test guardring_fault_cut_5nm {
    # one 5 nm gap in N1's ring: open, and N1 alone fails (closed no; with the gap bridged it encloses)
    set d [R gr-cut]
    set msg [gr_mutant $d [dineg::path faults guard_ring_cut.py] N1 0.005]
    set out [fails {(?n)guardring: 1 group\(s\) not enclosed by a closed tie ring: N1$} guardring -gds $d/negres_core.gds -dir $d/gr]
    check {[regexp {closed no  encloses yes  implant p\+ \(p\+\)  net VBW \(VBW\)  FAIL$} [gr_line $out N1]]} "N1 should fail on closed only:\n$out"
    gr_others_pass $out N1
    return "$msg\n[gr_line $out N1]"
}

test guardring_notch_5nm_closed {
    # the same cut leaving 5 nm of diffusion across it: still closed, every group passes
    set d [R gr-notch]
    set msg [gr_mutant $d [dineg::path faults guard_ring_cut.py] N1 0.005 0.005]
    set out [ok guardring -gds $d/negres_core.gds -dir $d/gr]
    check {[regexp {GUARDRING: 4 groups} $out]} "the notched ring should pass:\n$out"
    return "$msg; all 4 groups pass"
}

test guardring_cut_labels {
    # a cut just under the bridge (0.195 um) reads "cut open"; one just over (0.205 um) "no ring":
    # both fail. The cut changes no device and no net, so the real layout's LVS database serves.
    gr_need
    set rep {}
    foreach {gap want} {0.195 {closed no  encloses yes} 0.205 {closed -  encloses no}} {
        set d [R gr-cut-$gap]
        gr_mutant $d [dineg::path faults guard_ring_cut.py] CF $gap
        set out [fails {(?n)not enclosed by a closed tie ring: CF$} guardring -gds $d/negres_core.gds -dir $d/gr \
            -lvsdb [R guardring lvs negres_core.lvsdb]]
        check {[string match "*$want*FAIL" [gr_line $out CF]]} "CF cut by $gap um should read '$want':\n$out"
        gr_others_pass $out CF
        lappend rep "$gap um: $want"
    }
    return [join $rep "; "]
}

# A mutant of P1's ring (faults/guard_ring_mutant.py case) that keeps LVS matching and must fail
# P1 alone, on the one term its report line (pattern) shows; returns the fault's message.
proc gr_p1_term_case {dir case pattern what} {
    set msg [gr_mutant $dir [dineg::path faults guard_ring_mutant.py] $case P1]
    set out [fails {(?n)not enclosed by a closed tie ring: P1$} guardring -gds $dir/negres_core.gds -dir $dir/gr]
    check {[regexp {guardring: LVS matches} $out]} "the mutant should pass LVS:\n$out"
    check {[regexp $pattern [gr_line $out P1]]} "P1 should fail on its $what only:\n$out"
    gr_others_pass $out P1
    return "$msg; LVS matches"
}

test guardring_wrong_implant {
    return [gr_p1_term_case [R gr-implant] implant {closed yes  encloses yes  implant p\+ \(n\+\)  net VDD \(VDD\)  FAIL$} implant]
}

test guardring_wrong_net {
    return [gr_p1_term_case [R gr-nocont] nocont {closed yes  encloses yes  implant n\+ \(n\+\)  net - \(VDD\)  FAIL$} net]
}

test guardring_outside_ring {
    # the ring moved off the row (a closed n+ ring on VDD, the row below it) ...
    set d [R gr-shift]
    set msg [gr_mutant $d [dineg::path faults guard_ring_mutant.py] shift P1]
    set out [fails {(?n)not enclosed by a closed tie ring: P1$} guardring -gds $d/negres_core.gds -dir $d/gr]
    check {[regexp {encloses no .*FAIL$} [gr_line $out P1]]} "P1 should fail to be enclosed:\n$out"
    gr_others_pass $out P1
    # ... and a group with a device outside its ring (P1 naming M13 of the bias rows): the ring
    # is closed, of the implant, on the net, and does not hold the whole group
    set out2 [fails {(?n)not enclosed by a closed tie ring: P1$} guardring -rings [dineg::path tests cases rings_outside.tsv] \
        -lvsdb [R guardring lvs negres_core.lvsdb] -dir [R gr-outside]]
    check {[regexp {closed yes  encloses no  implant n\+ \(n\+\)  net VDD \(VDD\)  FAIL$} [gr_line $out2 P1]]} "P1 with M13 should fail to enclose only:\n$out2"
    check {[regexp {outside the ring's holes \(M13\)} $out2]} "M13 not named as outside:\n$out2"
    gr_others_pass $out2 P1
    # and the band count: PBa/PBb said to fill one band fills two holes
    set out3 [fails {(?n)not enclosed by a closed tie ring: PBa/PBb$} guardring -rings [dineg::path tests cases rings_bands.tsv] \
        -lvsdb [R guardring lvs negres_core.lvsdb] -dir [R gr-bands]]
    check {[regexp {fills 2 hole\(s\) of its ring, rings.tsv says 1} $out3]} "band count not caught:\n$out3"
    gr_others_pass $out3 PBa/PBb
    return "$msg\n[gr_line $out P1]\nwith M13: [gr_line $out2 P1]\nPBa/PBb as one band: [gr_line $out3 PBa/PBb]"
}

test guardring_bad_input {
    gr_need
    set db [R guardring lvs negres_core.lvsdb]
    fails {guardring: layout '.*nothing.gds' not found} guardring -gds [R nothing.gds] -dir [R gr-bad]
    fails {guardring: LVS database '.*nothing.lvsdb' not found} guardring -lvsdb [R nothing.lvsdb] -dir [R gr-bad]
    fails {guardring: rings table '.*nothing.tsv' not found} guardring -rings [R nothing.tsv] -dir [R gr-bad]
    fails {line 5: 5 columns, want 6} guardring -rings [dineg::path tests cases rings_badcols.tsv] -lvsdb $db -dir [R gr-bad]
    fails {group CF: no device M99 in the schematic} guardring -rings [dineg::path tests cases rings_unknown_device.tsv] -lvsdb $db -dir [R gr-bad]
    check {![file exists [R gr-bad guardring.tsv]]} "a refused run left a table behind"
    # a file that is no LVS database: the python stops, the step says so
    file mkdir [R gr-bad]
    set fh [open [R gr-garbled.lvsdb] w]; puts $fh "#%lvsdb-klayout\nJ(\n W(negres_core"; close $fh
    fails {guardring: the ring check failed: .*cannot read the LVS database} guardring -lvsdb [R gr-garbled.lvsdb] -dir [R gr-bad]
    # the python run alone, with no .lvsdb
    set caught [catch {gr_python [dineg::path signoff guardring.py] [R layout negres_core.gds] [R nothing.lvsdb] negres_core \
        [dineg::path cells negres_core rings.tsv] [R gr-bad x.tsv]} msg]
    check {$caught && [regexp {LVS database \(.lvsdb\) '.*' not found} $msg]} \
        "guardring.py without a .lvsdb: $msg"
    # its table, read strictly: a line cut short, a group missing, a group not in rings.tsv, a PASS over a failed term
    set groups [dineg::guardring::read_rings [dineg::path cells negres_core rings.tsv]]
    set fh [open [R guardring guardring.tsv]]; set good [split [string trimright [read $fh] \n] \n]; close $fh
    set n1 [lindex $good 1]
    foreach {what lines pat} [list \
        "a cut line" [lreplace $good 1 1 [join [lrange [split $n1 \t] 0 5] \t]] {unparsed line} \
        "a missing group" [lreplace $good 2 2] {no line for group 'CF'} \
        "a foreign group" [lreplace $good 1 1 [string map {N1 N9} $n1]] {group 'N9' is not in the rings table} \
        "a PASS over a failed term" [lreplace $good 1 1 [string map {"\tyes\tyes\t" "\tno\tyes\t"} $n1]] {does not follow from its terms}] {
        set f [R gr-bad table.tsv]
        set fh [open $f w]; puts $fh [join $lines \n]; close $fh
        set caught [catch {dineg::guardring::read_table $f $groups} msg]
        check {$caught && [regexp $pat $msg]} "$what: not refused as '$pat': $msg"
    }
    return "missing GDS, .lvsdb, rings table; bad column count; unknown device; garbled .lvsdb; 4 garbled tables: each refused"
}

test guardring_lvs_mismatch_still_checks {
    # LVS does not match (V1 shorted to V2): the check still runs on the .lvsdb, says so, and fails
    # the groups whose devices the comparison could not match (it cannot place them)
    set d [R gr-short]
    gr_mutant $d [dineg::path faults v1v2_short.py]
    set out [fails {not enclosed by a closed tie ring} guardring -gds $d/negres_core.gds -dir $d/gr]
    check {[regexp {guardring: LVS does not match} $out]} "no LVS-mismatch note:\n$out"
    check {[regexp {no matched pair in the LVS cross-reference} $out]} "no unplaced device named:\n$out"
    regexp {guardring: \d group\(s\)[^\n]*} $out line
    return $line
}
