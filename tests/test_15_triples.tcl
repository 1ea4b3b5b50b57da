# The worst of every row over all 45 corner triples, as the last full make kept it
# (spec/triples.tsv): CI re-runs each row's bench at that place (flow triples; the named triples
# are the benches' own sweeps, run by the earlier test files) and must find the kept value there
# and nothing worse at the points it measured, so the OPEN FIGURES it prints carry the full run's
# worst values. A kept file that is not what `make` would write at those points fails here.

test triples_gate_edges {
    dineg::spec::load [dineg::path spec spec.tsv]
    # one kept row of each sense; the run's record at the kept place 0.09 % and 0.11 % off, and a
    # point elsewhere just past the kept worst
    set kept {{tuning_ratio sch} {2.5 ss_bcs_bcs/125 3 135} {isupply_c15 sch} {140.0 ff/125 0 135} {r12_drift sch} {-9.0 ff_wcs_bcs/-40..125 0 45}}
    set cases {}
    foreach {id c t kw} {tuning_ratio ss_bcs_bcs 125 2.5 isupply_c15 ff 125 140.0 r12_drift ff_wcs_bcs -40..125 -9.0} {
        foreach {f bad} {1.0009 0 1.0011 1 0.9991 0 0.9989 1} {
            lappend cases [list $id [list [list $id [expr {$kw * $f}] sch $c $t]] $bad "$id at the kept place x$f"]
        }
    }
    # elsewhere: a min row lower, a max row higher, an absmax row larger in magnitude (either sign)
    lappend cases [list tuning_ratio {{tuning_ratio 2.5 sch ss_bcs_bcs 125} {tuning_ratio 2.4972 sch tt 125}} 1 "a lower ratio elsewhere"]
    lappend cases [list tuning_ratio {{tuning_ratio 2.5 sch ss_bcs_bcs 125} {tuning_ratio 2.4978 sch tt 125}} 0 "a ratio within 0.1 % elsewhere"]
    lappend cases [list isupply_c15 {{isupply_c15 140.0 sch ff 125} {isupply_c15 140.2 sch tt 125}} 1 "a higher supply elsewhere"]
    lappend cases [list r12_drift {{r12_drift -9.0 sch ff_wcs_bcs -40..125} {r12_drift 9.02 sch tt -40..125}} 1 "a larger drift of the other sign elsewhere"]
    lappend cases [list isupply_c15 {{isupply_c15 140.0 sch ff 27}} 1 "no record at the kept place"]
    foreach cs $cases {
        lassign $cs id recs bad what
        set got [dineg::spec::check_triples [dict create [list $id [lindex [dict get {tuning_ratio sch isupply_c15 sch r12_drift sch} $id] 0]] [dict get $kept [list $id sch]]] $recs]
        check {([llength $got] > 0) == $bad} "$what: [expr {$bad ? "not caught" : "refused"}]: $got"
    }
    return "[llength $cases] cases at 0.1 %, each sense, each side"
}

test worst_triples_in_ci {
    set out [ok triples]
    dineg::spec::load [dineg::path spec spec.tsv]
    set kept [dineg::spec::read_triples $dineg::spec::triples_file]
    set bad [dineg::spec::check_triples $kept [dineg::spec::measurements [R meas]]]
    check {![llength $bad]} "spec/triples.tsv is not what a full make would write (run make):\n[join $bad \n]"
    # the list this run prints takes them in: the tuning ratio's kept miss stands with its value
    set st [dineg::spec::status [R meas] $dineg::spec::triples_file]
    set lines {}
    foreach s $st {
        lassign $s r state text w place
        set id [dict get $r id]
        if {![dict exists $kept [list $id [dict get $r view]]]} continue
        lassign [dict get $kept [list $id [dict get $r view]]] kw kp
        check {$place eq $kp && abs($w - $kw) <= 1e-3 * abs($kw)} "$id: OPEN FIGURES worst [format %.6g $w] at $place, the full run's [format %.6g $kw] at $kp"
        lappend lines [format "%-15s %-5s %.4g at %s" $id $state $w $place]
    }
    return "[lindex [split [string trim $out] \n] end]\n[join $lines \n]"
}
