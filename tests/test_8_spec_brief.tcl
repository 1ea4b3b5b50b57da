# The specification table against the brief's own words, and the corner map against the kit.

test spec_matches_brief {
    set rows [dineg::brief::rows]
    dineg::spec::load [dineg::path spec spec.tsv]
    set spec $dineg::spec::rows
    check {[llength $rows] == [llength $spec]} "brief has [llength $rows] rows, spec.tsv [llength $spec]"
    # a keyword of each brief row that its spec row's figure must carry, in the brief's order
    set keys {{tuning ratio} {behavioural R12} {bandwidth} {THD} {drift} {supply current} {noise} {offset} {start-up}}
    set n 0
    foreach b $rows r $spec k $keys {
        incr n
        set id [dict get $r id]
        check {[string match -nocase "*$k*" [dict get $b text]] && [string match -nocase "*$k*" [dict get $r figure]]} \
            "row $n: brief '[dict get $b text]' and spec '$id' ([dict get $r figure]) are not the same figure"
        check {[dict get $r brief] == [dict get $b value]} "$id: spec brief figure [dict get $r brief], the brief says [dict get $b value]"
        check {[dict get $r unit] eq [dict get $b unit]} \
            "$id: unit [dict get $r unit], the brief says [dict get $b unit]"
        check {[dict get $r sense] eq [dict get $b sense]} "$id: sense [dict get $r sense], the brief says [dict get $b sense]"
        check {[dict get $r class] eq [dict get $b class]} "$id: class [dict get $r class], the brief says [dict get $b class]"
        foreach c [dineg::brief::conditions $b] {
            lassign $c what script
            check {[apply [list r $script] $r]} "$id: the brief's condition '$what' is not in the spec row"
        }
        if {[dict get $b class] eq "binding"} {
            # the brief's binding rows are for the core at 1.2 V, and the project holds them over
            # -40..125 C at every MOS corner
            check {[string match "*1.2 V*" [dict get $r conditions]]} "$id: binding row without the brief's 1.2 V"
            check {[dict get $r temps] eq "-40..125" || ("-40" in [dict get $r temps] && "125" in [dict get $r temps])} \
                "$id: binding row not held at -40 and 125 C (temps '[dict get $r temps]')"
            check {[lsort [dict get $r corners]] eq [lsort [dineg::kit::corner_names]]} "$id: binding row not held at every MOS corner"
        }
    }
    # and the comparison is not vacuous: a spec row with a changed condition is caught
    set r [lindex $spec 3]
    dict set r conditions [string map {"250 mVpp" "200 mVpp"} [dict get $r conditions]]
    set seen 0
    foreach c [dineg::brief::conditions [lindex $rows 3]] {
        lassign $c what script
        if {![apply [list r $script] $r]} { incr seen }
    }
    check {$seen == 1} "a THD row at 200 mVpp was not told from the brief's 250 mVpp"
    return "[llength $rows] rows: figure, unit, sense, class and conditions as the brief gives them"
}

test brief_parser_catches_edits {
    # the comparison must see a changed figure, a flipped sense or a moved class
    set rows [dineg::brief::rows]
    set b0 [lindex $rows 0]
    check {[dict get $b0 sense] eq "min" && [dict get $b0 value] == 3.5} "tuning ratio read as [dict get $b0 sense] [dict get $b0 value]"
    check {[dict get [lindex $rows 4] sense] eq "absmax"} "the drift row (within ±10%) must read as absmax"
    check {[dict get [lindex $rows 1] sense] eq "absmax"} "the agreement row (within 5% of) must read as absmax"
    check {[dict get [lindex $rows 8] sense] eq "max" && [dict get [lindex $rows 8] class] eq "stretch"} "start-up row"
    set st [catch {dineg::brief::rows [file join $::here cases brief_nofigure.md]} msg]
    check {$st && [string match "*brief_nofigure.md*no figure*" $msg]} "a brief row without a figure was not refused: $msg"
}

test corner_map_matches_kit {
    dineg::kit::require
    # brief: corners come from cornerMOSlv, cornerHBT and cornerRES
    set fams {mos hbt res}
    foreach fam $fams {
        set secs [dineg::kit::lib_sections $fam]
        foreach c [dineg::kit::corner_names] {
            set s [dict get $dineg::kit::corners $c $fam]
            check {$s in $secs} "corner $c: $fam section '$s' is not in the kit's [dict get $dineg::kit::libfiles $fam]"
            check {"${s}_mismatch" in $secs} "corner $c: $fam section '${s}_mismatch' is missing in the kit"
        }
    }
    # the map's sense: MOS by name; slow MOS with worst-case HBT/RES, fast with best case,
    # typical and the skewed MOS corners with typical HBT/RES
    foreach {c hr} {tt typ ss wcs ff bcs sf typ fs typ} {
        check {[dict get $dineg::kit::corners $c mos] eq "mos_$c"} "corner $c: MOS section [dict get $dineg::kit::corners $c mos]"
        foreach fam {hbt res} {
            check {[dict get $dineg::kit::corners $c $fam] eq "${fam}_$hr"} "corner $c: $fam section [dict get $dineg::kit::corners $c $fam], expected ${fam}_$hr"
        }
    }
    check {[dict keys $dineg::kit::libfiles] eq $fams && [dict get $dineg::kit::libfiles mos] eq "cornerMOSlv.lib"} "family files"
    check {[dineg::kit::design temps] eq {-40 27 125}} "temperatures"
    return "5 corners x {MOS, HBT, RES} sections found in the kit"
}

test spec_gate_each_side {
    # every row's gate just past its limit on each side, for its own sense
    dineg::spec::load [dineg::path spec spec.tsv]
    foreach r $dineg::spec::rows {
        set id [dict get $r id]; set l [dict get $r limit]; set e [expr {$l * 1e-3}]
        switch [dict get $r sense] {
            min    { set good [list $l [expr {$l + $e}]]; set bad [list [expr {$l - $e}] [expr {-$l}]] }
            max    { set good [list $l [expr {$l - $e}]]; set bad [list [expr {$l + $e}]] }
            absmax { set good [list $l [expr {-$l}] [expr {$l - $e}]]; set bad [list [expr {$l + $e}] [expr {-$l - $e}]] }
        }
        foreach v $good { check {[dineg::spec::hold $id $v]} "$id: $v should pass" }
        foreach v $bad  { check {![dineg::spec::hold $id $v]} "$id: $v should fail" }
    }
    # the worst of a set under each sense (min not taken for max)
    check {[dineg::spec::worst min {3.9 3.2 4.1}] == 3.2} "worst of a min row"
    check {[dineg::spec::worst max {0.5 1.4 0.9}] == 1.4} "worst of a max row"
    check {[dineg::spec::worst absmax {8 -12 3}] == -12} "worst of an absmax row"
}

test open_figures_names_worst_and_place {
    # a synthetic measurement set: one miss among met points must make the row a miss that names
    # the worst value and where; a row measured at part of its points stays open
    set d [R spec-synthetic]
    file delete -force $d
    dineg::spec::load [dineg::path spec spec.tsv]
    set recs {}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} {
            lappend recs [list tuning_ratio [expr {$c eq "ss" && $t == 125 ? 3.2 : 3.8}] sch $c $t]
            lappend recs [list isupply_c15 90 sch $c $t]
        }
    }
    lappend recs [list thd 0.5 sch tt 27]
    dineg::spec::record $d/a.tsv $recs
    foreach s [dineg::spec::status $d] {
        lassign $s r state text w place
        switch [dict get $r id] {
            tuning_ratio { check {$state eq "miss" && $w == 3.2 && $place eq "ss/125"} "tuning ratio: $state $text" }
            isupply_c15  { check {$state eq "met"} "supply: $state $text" }
            thd          { check {$state eq "open" && [string match "*not measured at*" $text]} "thd: $state $text" }
        }
    }
    # a corner triple beyond the row's own list counts too: a miss there makes the row a miss
    # and names it; a met one joins the count; a point at a temperature the row does not name,
    # or at a corner the kit does not have, does not count
    dineg::spec::record $d/c.tsv [list [list isupply_c15 151 sch ss_bcs_typ 125] [list isupply_c15 120 sch tt_bcs_typ -40] \
        [list isupply_c15 200 sch tt 85] [list isupply_c15 200 sch zz 27] [list isupply_c15 200 sch ss_wcs_wcs 27]]
    foreach s [dineg::spec::status $d] {
        lassign $s r state text w place
        if {[dict get $r id] eq "isupply_c15"} {
            check {$state eq "miss" && $w == 151 && $place eq "ss_bcs_typ/125" && [string match "*missed at 1 of 17 points (2 at other corner triples)*" $text]} \
                "supply with a miss at a cross triple: $state $text"
        }
    }
    file delete $d/c.tsv
    set fh [open $d/b.tsv w]; puts $fh "thd\t0.5\tsch"; close $fh
    check {[catch {dineg::spec::status $d} msg] && [string match "*b.tsv*malformed*" $msg]} "a malformed record was not refused: $msg"
}

# The worst over the other corner triples, kept from a full make (spec/triples.tsv): a run of the
# named triples alone takes a row's kept miss into its status; a run that measured other triples
# itself ignores the file; the file is written only after a sweep of every other triple.
test open_figures_keep_other_triples {
    set d [R spec-triples]
    file delete -force $d
    dineg::spec::load [dineg::path spec spec.tsv]
    set recs {}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} { lappend recs [list tuning_ratio 4.0 sch $c $t] [list isupply_c15 90 sch $c $t] }
    }
    dineg::spec::record $d/named/a.tsv $recs
    set kept $d/triples.tsv
    set fh [open $kept w]
    puts $fh "# kept"
    puts $fh "tuning_ratio\tsch\t3.49\tss_bcs_bcs/125\t2\t120"
    puts $fh "isupply_c15\tsch\t149.9\tff_bcs_typ/125\t0\t120"
    close $fh
    set st {}
    foreach s [dineg::spec::status $d/named $kept] { lassign $s r state text w place; dict set st [dict get $r id] [list $state $text $w $place] }
    lassign [dict get $st tuning_ratio] state text w place
    check {$state eq "miss" && $w == 3.49 && $place eq "ss_bcs_bcs/125" && [string match "*missed at 2 of 135 points (120 at other corner triples)*" $text]} \
        "a kept miss (3.49, just under 3.5) did not make the row a miss: $state $text"
    lassign [dict get $st isupply_c15] state text w place
    check {$state eq "met" && $w == 149.9} "a kept point just inside the limit (149.9 uA) changed the row: $state $text"
    # without the file the same records meet both rows
    foreach s [dineg::spec::status $d/named] {
        lassign $s r state
        if {[dict get $r id] eq "tuning_ratio"} { check {$state eq "met"} "tuning ratio without the kept file: $state" }
    }
    # a run with its own other-triple record: the file is not added
    dineg::spec::record $d/named/b.tsv [list [list tuning_ratio 3.6 sch ss_bcs_bcs 125]]
    foreach s [dineg::spec::status $d/named $kept] {
        lassign $s r state text
        if {[dict get $r id] eq "tuning_ratio"} { check {$state eq "met" && [string match "*(1 at other corner triples)*" $text]} "own other triple and the file both taken: $state $text" }
    }
    # written only after all 40 other triples: one missing -> not written; all -> worst and count
    file delete $kept
    check {![dineg::spec::write_triples $d/named $kept] && ![file exists $kept]} "written from a partial sweep"
    set all {}
    foreach c [dineg::kit::all_corners] {
        if {$c in [dineg::kit::corner_names]} continue
        lappend all [list tuning_ratio [expr {$c eq "ss_bcs_bcs" ? 2.5 : 4.0}] sch $c 125]
    }
    dineg::spec::record $d/named/c.tsv $all
    check {[dineg::spec::write_triples $d/named $kept]} "not written after a full sweep"
    set k [dineg::spec::read_triples $kept]
    check {[dict get $k {tuning_ratio sch}] eq {2.5 ss_bcs_bcs/125 1 41}} "kept tuning ratio: [dict get $k {tuning_ratio sch}]"
    set fh [open $kept a]; puts $fh "thd\tsch\tx\ttt/27\t0\t1"; close $fh
    check {[catch {dineg::spec::read_triples $kept} msg] && [string match "*malformed*" $msg]} "a malformed kept line was not refused: $msg"
    return "kept miss 3.49 listed, 149.9 uA kept met, own other triple wins, partial sweep not written"
}

# The brief's items besides its figures: an item is built only when its path exists, and OPEN
# FIGURES lists each one that is not; the committed table holds every fault, view and practice the
# brief names.
test open_figures_list_unbuilt_items {
    set d [R deliv]
    file delete -force $d; file mkdir $d/cells
    set fh [open $d/cells/here.spice w]; close $fh
    set t $d/deliverables.tsv
    set fh [open $t w]
    puts $fh "#id\tkind\tbuilt\titem"
    puts $fh "built_one\tcell\tcells/here.spice\ta cell that is there"
    puts $fh "missing_one\tview\tcells/nothere.sym\ta view that is not"
    close $fh
    check {[lmap x [dineg::spec::unbuilt $t $d] {lindex $x 0}] eq {missing_one}} "unbuilt: [dineg::spec::unbuilt $t $d]"
    dineg::spec::load [dineg::path spec spec.tsv]
    file mkdir $d/meas
    set ch [file tempfile tmp]
    dineg::spec::print_open $d/meas $ch "" $t $d
    seek $ch 0; set out [read $ch]; close $ch; file delete $tmp
    check {[regexp {missing_one +view +not built: a view that is not} $out] && ![regexp {built_one} $out] && [regexp {1 of 2 items not built} $out]} "OPEN FIGURES:\n$out"
    set fh [open $t a]; puts $fh "short\tview"; close $fh
    check {[catch {dineg::spec::unbuilt $t $d} msg] && [string match "*fields, expected 4*" $msg]} "a malformed item was not refused: $msg"
    # the committed table: kinds, and the brief's six faults and its hand-over views all present
    set items [dineg::spec::deliverables $dineg::spec::deliverables_file]
    foreach x $items { check {[lindex $x 1] in {cell view practice fault bench {next phase}}} "item [lindex $x 0]: kind '[lindex $x 1]'" }
    set ids [lmap x $items {lindex $x 0}]
    foreach id {fault_a_halved fault_v1v2_short fault_dac_open fault_bit_stuck fault_cut_spacing fault_guard_ring symbol lef verilog_a datasheet reference_layout guard_ring shielded_bias positive_variant cascode_option} {
        check {$id in $ids} "spec/deliverables.tsv has no item $id"
    }
    return "[llength [dineg::spec::unbuilt $dineg::spec::deliverables_file $dineg::root]] of [llength $items] items not built"
}
