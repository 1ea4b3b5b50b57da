# The device-structure check (signoff/devices.tcl, flow step `devices`): every MOS device of the
# CDL drawn with ng*m fingers of w/ng and l, within 5 nm, which neither the kit's KLayout LVS
# (W*m and L only) nor its Netgen setup (ng deleted) looks at.

proc t17_case {name} { return [dineg::path tests cases devices $name] }

# A synthetic finger table against cases/devices/cell.cdl (M1, M13, MC1, MDW and a resistor).
# bad: the one device that must fail ("" for none); every other MOS device must pass and the
# error must name that device alone. Returns the output.
proc t17_synthetic {tsv bad} {
    set args [list devices -cdl [t17_case cell.cdl] -fingers [t17_case $tsv]]
    if {$bad eq ""} {
        set out [ok {*}$args]
        check {[string match "*DEVICES: 4 MOS devices drawn as the schematic*" $out]} "$tsv: no passing summary:\n$out"
    } else {
        set out [fails "(?n)devices: 1 device\\(s\\) drawn unlike the schematic: $bad\$" {*}$args]
        check {[regexp -line "^$bad\\s.*FAIL\$" $out]} "$tsv: $bad has no FAIL line:\n$out"
    }
    foreach d {M1 M13 MC1 MDW} {
        if {$d eq $bad} continue
        check {[regexp -line "^$d\\s.*PASS\$" $out]} "$tsv: $d should pass:\n$out"
    }
    check {[regexp -line {^RRZ1\s+rhigh: not checked} $out]} "$tsv: the resistor is not listed as unchecked:\n$out"
    return $out
}

test devices_real_layout {
    if {![file exists [R cdl negres_core.cdl]]} { ok cdl }
    if {![file exists [R layout negres_core.gds]]} { ok layout }
    set out [ok devices]
    set fh [open [R cdl negres_core.cdl]]; set cdl [read $fh]; close $fh
    set devs [lmap {- d} [regexp -all -inline -line {^(M\S+) } $cdl] {set d}]
    check {[llength $devs] > 30} "only [llength $devs] MOS devices in the CDL"
    foreach d $devs {
        check {[regexp -line "^$d\\s+fingers\\s.*PASS\$" $out]} "device $d not reported as PASS:\n$out"
    }
    foreach r {RRZ1 RRZ2} {
        check {[regexp -line "^$r\\s+rhigh: not checked" $out]} "resistor $r not listed as unchecked:\n$out"
    }
    check {[regexp -line "^DEVICES: [llength $devs] MOS devices drawn as the schematic" $out]} "no passing DEVICES line:\n$out"
    set tab [lmap l [split $out \n] {expr {[regexp {^(M\S+|R\S+)\s|^DEVICES:} $l] ? $l : [continue]}}]
    return [join $tab \n]
}

test fault_finger_added_devices {
    # M26 drawn as two 2 um fingers at the schematic's w=4u ng=1: the same W*m and L, so the kit
    # LVS still matches the true CDL and only the device check catches it
    if {![file exists [R cdl negres_core.cdl]]} { ok cdl }
    set fh [open [R cdl negres_core.cdl]]; set good [read $fh]; close $fh
    set d [R fault-finger-added]
    set msg [exec $::TCLSH [dineg::path faults finger_added.tcl] [R cdl negres_core.cdl] $d 2>@1]
    set fh [open [R cdl negres_core.cdl]]; set after [read $fh]; close $fh
    check {$after eq $good} "the fault changed the schematic CDL"
    set lvs [ok lvs -gds $d/layout/negres_core.gds -dir $d/lvs]
    check {[string match "*netlists match*" $lvs]} "the kit LVS should match the mutant:\n$lvs"
    set out [fails {(?n)devices: 1 device\(s\) drawn unlike the schematic: M26$} devices -gds $d/layout/negres_core.gds -dir $d/devices]
    check {[regexp -line {^M26\s+fingers\s+2/1 .*FAIL$} $out]} "M26 not reported with 2 fingers of 1:\n$out"
    check {[regexp -all -line {^M\S+\s+fingers\s.*PASS$} $out] == 32} "the other 32 MOS devices should pass:\n$out"
    # the layout is the mutant CDL's: the same finger table against it passes
    ok devices -cdl $d/mutant.cdl -fingers $d/devices/fingers.tsv
    regexp -line {^M26\s.*$} $out m26
    return "$msg\nkit LVS matches the true CDL; $m26; the same table against the mutant CDL passes"
}

test devices_synthetic_one_device {
    set rep {}
    # sizes 5.0 nm off on each side (w and l, fingers of M1, M13, MC1, MDW) pass
    t17_synthetic good.tsv ""
    t17_synthetic inside.tsv ""
    set out [t17_synthetic finger_more.tsv M13]
    check {[string match "*5 finger(s) in the layout, ng\*m = 2\*2 = 4*" $out]} "finger more: wrong reason:\n$out"
    set out [t17_synthetic finger_less.tsv M1]
    check {[string match "*1 finger(s) in the layout, ng\*m = 2\*1 = 2*" $out]} "finger less: wrong reason:\n$out"
    # 5.1 nm off fails on each side; the reported range is min..max whatever the fingers' order
    # (w_over lists the wide finger first, w_under the narrow one first)
    set out [t17_synthetic w_over.tsv M1]
    check {[regexp -line {^M1\s+fingers\s+2/2\s+w 1\.0000\.\.1\.0051 um} $out]} "w over: range wrong:\n$out"
    check {[string match "*1 of 2 finger(s) with w more than 5 nm from w/ng 1.0000 um: 1.0051*" $out]} "w over: wrong reason:\n$out"
    set out [t17_synthetic w_under.tsv M1]
    check {[regexp -line {^M1\s+fingers\s+2/2\s+w 0\.9949\.\.1\.0000 um} $out]} "w under: range wrong:\n$out"
    check {[string match "*with w more than 5 nm from w/ng 1.0000 um: 0.9949*" $out]} "w under: wrong reason:\n$out"
    set out [t17_synthetic l_over.tsv MC1]
    check {[string match "*with l more than 5 nm from l 4.0000 um: 4.0051*" $out]} "l over: wrong reason:\n$out"
    set out [t17_synthetic l_under.tsv MDW]
    check {[regexp -line {^MDW\s.* l 2\.4949\.\.2\.5000 um} $out]} "l under: range wrong:\n$out"
    check {[string match "*with l more than 5 nm from l 2.5000 um: 2.4949*" $out]} "l under: wrong reason:\n$out"
    set out [t17_synthetic missing.tsv MC1]
    check {[string match "*MC1 *not in the layout*" $out]} "missing device: wrong reason:\n$out"
    set out [t17_synthetic unknown.tsv M7]
    check {[string match "*paired with a device the CDL does not have*" $out]} "unknown device: wrong reason:\n$out"
    check {[string match "*0 of 4 MOS devices drawn unlike the schematic, 1 layout device(s) not in the CDL*" $out]} \
        "unknown device: summary wrong:\n$out"
    return "good and 5.0 nm off pass; a finger more (M13), less (M1), w +5.1/-5.1 nm (M1), l +5.1 (MC1)/-5.1 nm (MDW),\
        a device missing (MC1), a layout device not in the CDL (M7) each fail that device alone"
}

test devices_bad_input {
    set cdl [t17_case cell.cdl]
    fails {devices: finger table '[^']*nothing\.tsv' not found} devices -cdl $cdl -fingers [R nothing.tsv]
    fails {devices: bad line in .*bad_fields\.tsv} devices -cdl $cdl -fingers [t17_case bad_fields.tsv]
    fails {bad_number\.tsv: gate w '1\.O000' is not a number} devices -cdl $cdl -fingers [t17_case bad_number.tsv]
    fails {empty\.tsv holds no gate} devices -cdl $cdl -fingers [t17_case empty.tsv]
    fails {devices: CDL '[^']*nothing\.cdl' not found} devices -cdl [R nothing.cdl] -fingers [t17_case good.tsv]
    fails {cell_no_w\.cdl: M13 has no w} devices -cdl [t17_case cell_no_w.cdl] -fingers [t17_case good.tsv]
    fails {cell_no_subckt\.cdl has no subckt negres_core} devices -cdl [t17_case cell_no_subckt.cdl] -fingers [t17_case good.tsv]
    fails {M13 and M14 are in parallel .*cannot be told apart} devices -cdl [t17_case cell_parallel.cdl] -fingers [t17_case good.tsv]
    # a layout the kit LVS does not match to the CDL: no finger can be named, so the check fails
    if {![file exists [R cdl negres_core.cdl]]} { ok cdl }
    if {![file exists [R layout negres_core.gds]]} { ok layout }
    fails {devices: no finger table: LVS does not match} devices -cdl $cdl -dir [R devices-mismatch]
    # a missing layout stops the step before its run folder is touched
    set dir [R devices-nolayout]
    file mkdir $dir
    close [open $dir/keep w]
    fails {devices: layout '[^']*nothing\.gds' not found} devices -gds [R nothing.gds] -cdl $cdl -dir $dir
    check {[file exists $dir/keep]} "the step cleared its run folder for a layout that does not exist"
    return "a missing, short-lined, non-numeric or empty table; a missing CDL, one without a w, without the cell,\
        with parallel devices; a layout LVS does not match to the CDL;\
        a missing layout: each a clear error"
}
