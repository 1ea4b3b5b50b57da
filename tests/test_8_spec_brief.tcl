# The specification table against the specification's own words, and the corner map against the kit.

test spec_matches_brief {
    set rows [dineg::brief::rows]
    dineg::spec::load [dineg::path spec spec.tsv]
    set spec $dineg::spec::rows
    check {[llength $rows] == [llength $spec]} "brief has [llength $rows] rows, spec.tsv [llength $spec]"
    # a keyword of each brief row that its spec row's figure must carry, in the specification's order
    set keys {{tuning ratio} {behavioural R12} {bandwidth} {THD} {drift} {supply current} {noise} {offset} {start-up}}
    set n 0
    foreach b $rows r $spec k $keys {
        incr n
        set id [dict get $r id]
        check {[string match -nocase "*$k*" [dict get $b text]] && [string match -nocase "*$k*" [dict get $r figure]]} \
            "row $n: brief '[dict get $b text]' and spec '$id' ([dict get $r figure]) are not the same figure"
        check {[dict get $r limit] == [dict get $b value]} "$id: limit [dict get $r limit], the brief says [dict get $b value]"
        check {[dict get $r unit] eq [dict get $b unit]} \
            "$id: unit [dict get $r unit], the brief says [dict get $b unit]"
        check {[dict get $r sense] eq [dict get $b sense]} "$id: sense [dict get $r sense], the brief says [dict get $b sense]"
        check {[dict get $r class] eq [dict get $b class]} "$id: class [dict get $r class], the brief says [dict get $b class]"
        foreach c [dineg::brief::conditions $b] {
            lassign $c what script
            check {[apply [list r $script] $r]} "$id: the specification's condition '$what' is not in the spec row"
        }
        if {[dict get $b class] eq "binding"} {
            # the specification's binding rows are for the core at 1.2 V, and the project holds them over
            # -40..125 C at every MOS corner
            check {[string match "*1.2 V*" [dict get $r conditions]]} "$id: binding row without the specification's 1.2 V"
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
    check {$seen == 1} "a THD row at 200 mVpp was not told from the specification's 250 mVpp"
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
    set caught [catch {dineg::spec::status $d} msg]
    check {$caught && [string match "*b.tsv*malformed*" $msg]} "a malformed record was not refused: $msg"
}

# The worst of every row over all 45 triples, kept from a full make (spec/triples.tsv): a run of
# the named triples takes a row's kept worst and counts into its status; a run that measured the
# kept place itself shows its own value there; a run that measured as many points as the file
# ignores it; the file is written only after a sweep of every other triple.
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
    puts $fh "tuning_ratio\tsch\t3.49\tss_bcs_bcs/125\t2\t135"
    puts $fh "isupply_c15\tsch\t149.9\tff_bcs_typ/125\t0\t135"
    close $fh
    set st {}
    foreach s [dineg::spec::status $d/named $kept] { lassign $s r state text w place; dict set st [dict get $r id] [list $state $text $w $place] }
    lassign [dict get $st tuning_ratio] state text w place
    check {$state eq "miss" && $w == 3.49 && $place eq "ss_bcs_bcs/125" && [string match "*missed at 2 of 135 points (15 measured in this run, *" $text]} \
        "a kept miss (3.49, just under 3.5) did not make the row a miss: $state $text"
    lassign [dict get $st isupply_c15] state text w place
    check {$state eq "met" && $w == 149.9 && $place eq "ff_bcs_typ/125"} "a kept point just inside the limit (149.9 uA) changed the row: $state $text"
    # without the file the same records meet both rows
    foreach s [dineg::spec::status $d/named] {
        lassign $s r state
        if {[dict get $r id] eq "tuning_ratio"} { check {$state eq "met"} "tuning ratio without the kept file: $state" }
    }
    # the run re-measured the kept place (CI: flow triples): its own value stands there
    dineg::spec::record $d/named/b.tsv [list [list tuning_ratio 3.45 sch ss_bcs_bcs 125]]
    foreach s [dineg::spec::status $d/named $kept] {
        lassign $s r state text w place
        if {[dict get $r id] eq "tuning_ratio"} { check {$state eq "miss" && $w == 3.45 && $place eq "ss_bcs_bcs/125" && [string match "*of 135 points*" $text]} "re-measured kept place: $state $text" }
    }
    # a run with as many points as the file (a full make) ignores it
    set all {}
    foreach c [dineg::kit::all_corners] {
        if {$c in [dineg::kit::corner_names]} continue
        foreach t {-40 27} { lappend all [list tuning_ratio 4.0 sch $c $t] }
        lappend all [list tuning_ratio [expr {$c eq "ss_bcs_bcs" ? 2.5 : 4.0}] sch $c 125]
    }
    file delete $d/named/b.tsv
    dineg::spec::record $d/named/c.tsv $all
    foreach s [dineg::spec::status $d/named $kept] {
        lassign $s r state text w place
        if {[dict get $r id] eq "tuning_ratio"} { check {$state eq "miss" && $w == 2.5 && [string match "*missed at 1 of 135 points (120 at other corner triples)*" $text]} "a full run took the file in: $state $text" }
    }
    # written only after all 40 other triples: one missing -> not written; all -> the worst of all
    # 135 points, where, and the counts
    file delete $kept
    file rename $d/named/c.tsv $d/c.tsv
    check {![dineg::spec::write_triples $d/named $kept] && ![file exists $kept]} "written from a partial sweep"
    file rename $d/c.tsv $d/named/c.tsv
    check {[dineg::spec::write_triples $d/named $kept]} "not written after a full sweep"
    set k [dineg::spec::read_triples $kept]
    check {[dict get $k {tuning_ratio sch}] eq {2.5 ss_bcs_bcs/125 1 135}} "kept tuning ratio: [dict get $k {tuning_ratio sch}]"
    check {[lrange [dict get $k {isupply_c15 sch}] 2 3] eq {0 15}} "kept supply: [dict get $k {isupply_c15 sch}]"
    set fh [open $kept a]; puts $fh "thd\tsch\tx\ttt/27\t0\t1"; close $fh
    set caught [catch {dineg::spec::read_triples $kept} msg]
    check {$caught && [string match "*malformed*" $msg]} "a malformed kept line was not refused: $msg"
    return "kept miss 3.49 listed, 149.9 uA kept met, a re-measured place shows its own value, a full run ignores the file, partial sweep not written"
}

# The specification's items besides its figures: an item is built only when every check of its line holds
# (its files exist, its tests passed in this run), and OPEN FIGURES lists each one that is not.
test open_figures_list_unbuilt_items {
    set d [R deliv]
    file delete -force $d; file mkdir $d/cells
    set fh [open $d/cells/here.spice w]; close $fh
    set t $d/deliverables.tsv
    set fh [open $t w]
    puts $fh "#id\tkind\tcheck\twords\tnote"
    puts $fh "built_one\tcell\tfile:cells/here.spice test:passed_one\ta cell that is there\t"
    puts $fh "missing_one\tview\tfile:cells/nothere.sym\ta view that is not\tof the top"
    puts $fh "failed_one\tbench\tfile:cells/here.spice test:failed_test\ta bench whose test failed\t"
    puts $fh "unrun_one\tbench\ttest:never_run\ta bench whose test did not run\t"
    close $fh
    set res {passed_one ok failed_test FAIL}
    set ub [dineg::spec::unbuilt $t $d $res]
    set got [lmap x $ub {dict get [lindex $x 0] id}]
    check {$got eq {missing_one failed_one unrun_one}} "unbuilt: $got"
    check {[lindex $ub 0 1] eq {{cells/nothere.sym missing}} && [lindex $ub 1 1] eq {{test failed_test failed}} && [lindex $ub 2 1] eq {{test never_run not in the last test run}}} "reasons: $ub"
    # a line marked built loses its file: listed
    file delete $d/cells/here.spice
    set got [lmap x [dineg::spec::unbuilt $t $d $res] {dict get [lindex $x 0] id}]
    check {"built_one" in $got} "a built item whose file went missing was not listed: $got"
    # without a test run, no test-checked item counts as built
    set fh [open $d/cells/here.spice w]; close $fh
    check {[lindex [dineg::spec::unbuilt $t $d ""] 0 1] eq {{test passed_one not run}}} "an item counted built with no test run"
    dineg::spec::load [dineg::path spec spec.tsv]
    file mkdir $d/meas
    set ch [file tempfile tmp]
    dineg::spec::print_open $d/meas $ch [dict create deliverables $t root $d results $res]
    seek $ch 0; set out [read $ch]; close $ch; file delete $tmp
    check {[regexp {missing_one +view +not built: "a view that is not" \(of the top\): cells/nothere.sym missing} $out] && ![regexp {built_one} $out] && [regexp {3 of 4 items not built} $out]} "OPEN FIGURES:\n$out"
    foreach {line pat} [list "short\tview" {fields, expected 5} "odd\twidget\tfile:x\tw\t" {kind 'widget'} "odd\tview\tfile x\tw\t" {neither file:} "built_one\tview\tfile:x\tw\t" {given twice}] {
        set fh [open $t a]; puts $fh $line; close $fh
        set caught [catch {dineg::spec::deliverables $t} msg]
        check {$caught && [string match "*$pat*" $msg]} "'$line' was not refused with '$pat': $msg"
        set fh [open $t]; set x [read $fh]; close $fh
        set fh [open $t w]; puts -nonewline $fh [string range $x 0 end-[expr {[string length $line] + 1}]]; close $fh
    }
    return "a missing file, a failed test, a test not run each leave an item unbuilt; malformed lines refused"
}

# Every bullet and sentence of Release 1-3, the faults and the next phase in ../shared/brief.md has
# a line in spec/deliverables.tsv quoting its words, and every line's words are the specification's: a line
# dropped or a misquote is caught.
test deliverables_cover_brief {
    set units [dineg::brief::items]
    set flat [dineg::brief::flat]
    set items [dineg::spec::deliverables $dineg::spec::deliverables_file]
    set cover {{items units} {
        set lost {}
        foreach u $units {
            set hit 0
            foreach d $items { if {[string first [regsub -all {\s+} [dict get $d words] { }] [lindex $u 1]] >= 0} { set hit 1; break } }
            if {!$hit} { lappend lost $u }
        }
        return $lost
    }}
    set lost [apply $cover $items $units]
    check {![llength $lost]} "items of the brief with no line in spec/deliverables.tsv: $lost"
    foreach d $items {
        check {[string first [dict get $d words] $flat] >= 0} "item [dict get $d id]: words '[dict get $d words]' are not the specification's"
    }
    # the check sees a dropped line: each fault's line removed in turn leaves its bullet uncovered
    foreach id {fault_cut_spacing fault_guard_ring cascode_compare guard_ring} {
        set less [lmap d $items {expr {[dict get $d id] eq $id ? [continue] : $d}}]
        check {[llength [apply $cover $less $units]] == 1} "dropping $id was not seen"
    }
    # the specification's sections are all read: 4 + 10 + 7 units of Release 1-3, the faults, the next phase
    foreach {sec n} {{Release 1} 4 {Release 2} 10 {Release 3} 7 {Faults that CI plants} 7 {Next phase} 2} {
        set k [llength [lmap u $units {expr {[lindex $u 0] eq $sec ? 1 : [continue]}}]]
        check {$k == $n} "brief section '$sec': $k units read, expected $n"
    }
    set ids [lmap d $items {dict get $d id}]
    foreach id {symbol lef verilog_a datasheet top_lef top_layout dac_layout reference_layout} {
        check {$id in $ids} "spec/deliverables.tsv has no item $id"
    }
    return "[llength $units] units of the brief, each quoted by one of [llength $items] lines"
}

# A release (spec.tsv release >= 1) is refused while an item is not built, a row is not measured,
# or a row is missed with fewer than three recorded attempts whose design and analysis exist; a row
# with three stands, printed unmet with its best figure.
test release_refused_while_open {
    set d [R release]
    file delete -force $d; file mkdir $d/meas $d/cells
    dineg::spec::load [dineg::path spec spec.tsv]
    set recs {}
    foreach r $dineg::spec::rows {
        set id [dict get $r id]; set l [dict get $r limit]
        # every row met at every point, the tuning ratio missed at one
        set good [expr {[dict get $r sense] eq "min" ? $l * 1.5 : $l * 0.5}]
        foreach p [dineg::spec::points $r] {
            lassign [split $p /] c t
            lappend recs [list $id [expr {$id eq "tuning_ratio" && $p eq "ss/125" ? 3.4 : $good}] [dict get $r view] $c $t]
        }
    }
    dineg::spec::record $d/meas/a.tsv $recs
    foreach f {a1.spice a2.spice a3.spice why.md} { set fh [open $d/cells/$f w]; close $fh }
    set att {{n} {
        set fh [open $::d/attempts.tsv w]
        for {set k 1} {$k <= $n} {incr k} {
            puts $fh "tuning_ratio\t$k\ttry $k\tcells/a$k.spice\t[expr {3.0 + $k / 10.0}]\tss/125\tcells/why.md"
        }
        close $fh
        return $::d/attempts.tsv
    }}
    set ::d $d
    set st [dineg::spec::status $d/meas]
    foreach {n blocked} {2 1 3 0} {
        set atts [dineg::spec::attempts [apply $att $n]]
        set bl [dineg::spec::release_blockers $st {} $atts $d]
        check {[llength $bl] == $blocked && (!$blocked || [string match "row tuning_ratio missed with 2 recorded attempt(s)*" [lindex $bl 0]])} "$n attempts: blockers $bl"
    }
    # three attempts stand: the row is still printed unmet, with its best figure
    set ch [file tempfile tmp]
    lassign [dineg::spec::print_open $d/meas $ch [dict create attempts $d/attempts.tsv root $d]] nmiss bl
    seek $ch 0; set out [read $ch]; close $ch; file delete $tmp
    check {$nmiss == 1 && ![llength $bl] && [regexp {tuning_ratio +binding +worst 3.4 at ss/125} $out] && [regexp {attempts recorded: 3, best 3.3 at ss/125 \(attempt 3\)} $out]} "three attempts:\n$out"
    # the analysis gone: the three attempts no longer count
    file delete $d/cells/why.md
    set bl [dineg::spec::release_blockers $st {} [dineg::spec::attempts $d/attempts.tsv] $d]
    check {[llength $bl] == 1 && [string match "*0 recorded attempt(s) (cells/why.md missing)*" [lindex $bl 0]]} "analysis missing: $bl"
    # an unbuilt item and a row not measured refuse it too
    set fh [open $d/cells/why.md w]; close $fh
    set bl [dineg::spec::release_blockers $st [list [list [dict create id symbol] {x}]] [dineg::spec::attempts $d/attempts.tsv] $d]
    check {$bl eq {{item symbol not built}}} "unbuilt item: $bl"
    file delete $d/meas/a.tsv
    dineg::spec::record $d/meas/a.tsv [lmap x $recs {expr {[lindex $x 0] eq "thd" && [lindex $x 3] eq "fs" ? [continue] : $x}}]
    set bl [dineg::spec::release_blockers [dineg::spec::status $d/meas] {} [dineg::spec::attempts $d/attempts.tsv] $d]
    check {$bl eq {{row thd not measured at every point}}} "row not measured: $bl"
    # malformed attempt lines are refused
    foreach {line pat} {"nosuchrow\t1\tx\ty\t1\ttt/27\tz" {not a row of the spec table} "tuning_ratio\t0\tx\ty\t1\ttt/27\tz" {not a positive whole number}
                        "tuning_ratio\t1\tx\ty\t1\ttt/27\tz" {given twice} "tuning_ratio\t4\tx\ty\tbest\ttt/27\tz" {not a number}} {
        apply $att 3
        set fh [open $d/attempts.tsv a]; puts $fh $line; close $fh
        set caught [catch {dineg::spec::attempts $d/attempts.tsv} msg]
        check {$caught && [string match "*$pat*" $msg]} "'$line': $msg"
    }
    # the committed table reads, and the tuning ratio (missed) has its three attempts
    set atts [dineg::spec::attempts $dineg::spec::attempts_file]
    check {[lindex [dineg::spec::attempt_summary [dineg::spec::row tuning_ratio] $atts $dineg::root] 0] == 3} "spec/attempts.tsv: the tuning ratio's attempts"
    return "2 attempts refused, 3 stand (printed unmet, best 3.3), analysis missing refused, unbuilt item and unmeasured row refused"
}
