# drc.tcl: the kit's full KLayout DRC deck (run_drc.py): the main rules, the extra (maximal)
# rules and the antenna rules. Density is left out (--no_density): its rules ask for the metal
# and active fill of a finished tile, which a cell on its own does not have.
# Violations are counted per rule from the result database, never taken from the exit code.
# run_drc.py runs the decks one after the other (--mp=1) and merges their databases into
# <gds>_<top>_full.lyrdb once all have finished. A run counts only when that database reads
# to its end and holds every deck's section (below); otherwise (KLayout crashed, as it can on
# exit after the extra deck) it is run once more and then fails: a crash never counts as clean.
# Each deck's KLayout takes its thread count from --density_thr, which defaults to every core
# of the machine: it is capped at DINEG_DRC_THREADS (default 2).

namespace eval dineg::drc {
    # The decks, by the name run_drc.py gives their files, and what shows each ran to its end:
    #   log   the line the deck writes last in its own log, <gds>_<top>_<deck>.log (the
    #         antenna deck writes no closing line: its last rule's)
    #   done  the line run_drc.py logs once the deck's KLayout has exited 0 (it logs none for
    #         the main deck)
    #   rules rule names the deck writes to the database, in its order: its first and its last
    #         (kit 0.3.0), for the main deck also the rules the planted faults aim at. No rule
    #         name is written by two decks (the merged database of a full run holds each once).
    variable decks {
        main {
            log {KLayout DRC run for tables 'main' completed in}
            done {}
            rules {NW.b Cnt.b M1.b V1.b forbidden.colwind}
        }
        antenna {
            log {Executing rule Ant.i}
            done {Completed running Antenna checks.}
            rules {Ant.a Ant.i}
        }
        sg13g2_maximal {
            log {KLayout DRC run for maximum ruleSet completed in}
            done {Completed running Sg13g2_maximal checks.}
            rules {NW.a LBE.f}
        }
    }
}

proc dineg::drc::slurp {f} {
    set fh [open $f]; fconfigure $fh -encoding utf-8; set x [read $fh]; close $fh
    return $x
}

# A KLayout report database (.lyrdb) read to its end: a dict of categories (every declared rule,
# in file order), rules (rule -> count of its markers, only rules with any) and violations (all
# markers). The file must be well formed (every tag closed in order, the root closed last) and
# every marker must name a declared rule; anything else is an error naming the file.
proc dineg::drc::read_lyrdb {f} {
    if {![file readable $f]} { error "DRC: result database '$f' not found" }
    set x [slurp $f]
    set what "DRC: result database $f"
    set stack {}; set cats {}; set declared {}; set rules {}; set total 0
    set prev 0; set opened ""; set rootdone 0; set item ""
    foreach {tag body} [regexp -all -indices -inline {<([^<>]*)>} $x] {
        lassign $tag s e
        set text [string range $x $prev [expr {$s - 1}]]
        set prev [expr {$e + 1}]
        set t [string range $x {*}$body]
        if {[string first < $text] >= 0 || (![llength $stack] && [string trim $text] ne "")} {
            error "$what is malformed: stray text at byte $s"
        }
        if {[string match {\?*} $t]} {
            if {$rootdone || [llength $stack] || ![string match {*\?} $t]} { error "$what is malformed: '<$t>' at byte $s" }
            continue
        }
        if {[string match {!--*--} $t]} continue
        if {![regexp {^(/?)([A-Za-z_][-\w.:]*)(?:\s[^/]*)?(/?)$} $t - close name empty]} {
            error "$what is malformed: '<[string range $t 0 40]>' at byte $s"
        }
        if {$close ne ""} {
            if {$name ne [lindex $stack end]} {
                error "$what is malformed: </$name> at byte $s closes <[lindex $stack end]>"
            }
            set path [join $stack /]
            set leaf [expr {$opened eq $path ? [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} [string trim $text]] : ""}]
            switch -- $path {
                report-database/categories/category/name {
                    lappend cats [unquote $leaf]; dict set declared [unquote $leaf] 1
                }
                report-database/items/item/category {
                    if {$item ne ""} { error "$what: a marker at byte $s names two rules" }
                    set item [unquote $leaf]
                }
                report-database/items/item {
                    if {$item eq ""} { error "$what: a marker ending at byte $s names no rule" }
                    if {![dict exists $declared $item]} { error "$what: a marker names rule '$item', which the database does not declare" }
                    dict incr rules $item; incr total
                }
                report-database { set rootdone 1 }
            }
            set stack [lrange $stack 0 end-1]; set opened ""
            continue
        }
        if {$rootdone || (![llength $stack] && $name ne "report-database")} {
            error "$what is malformed: <$name> at byte $s outside the report"
        }
        set path [join [concat $stack $name] /]
        if {$path eq "report-database/categories/category/categories/category"} {
            error "$what: a rule at byte $s has sub-rules, which this reader does not count"
        }
        if {$path eq "report-database/items/item"} { set item "" }
        if {$empty ne ""} {
            if {$path in {report-database/items/item report-database/categories/category/name report-database/items/item/category}} {
                error "$what: an empty <$name/> at byte $s"
            }
            continue
        }
        lappend stack $name; set opened $path
    }
    if {![llength $stack] && !$rootdone} { error "$what holds no report (an empty or foreign file)" }
    if {[llength $stack] || !$rootdone} {
        error "$what is cut short: it ends inside <[join $stack {><}]>"
    }
    if {[string trim [string range $x $prev end]] ne ""} { error "$what is malformed: text after the report" }
    return [dict create categories $cats rules $rules violations $total]
}

# KLayout writes a rule name with a dot in it quoted ('M1.b'), a backslash before a quote
proc dineg::drc::unquote {s} {
    if {[regexp {^'(.*)'$} $s - s]} { regsub -all {\\(.)} $s {\1} s }
    return $s
}

# The merged database of the run in dir, read (read_lyrdb).
proc dineg::drc::count {dir} {
    set fs [glob -nocomplain -directory $dir *_full.lyrdb]
    if {![llength $fs]} { error "DRC: no merged result database (*_full.lyrdb) in $dir: run_drc.py did not finish" }
    if {[llength $fs] > 1} { error "DRC: [llength $fs] merged result databases in $dir, expected one" }
    return [read_lyrdb [lindex $fs 0]]
}

# Hold the run in dir (files named <prefix>_<deck>.*, prefix <gds stem>_<top>) to every deck's
# section: its log complete, run_drc.py's word that its KLayout exited cleanly, its rules in the
# merged database in its order. Returns deck -> number of rules it wrote (the span from its
# first rule to its last); a deck missing anything is an error naming the deck and what.
proc dineg::drc::sections {dir prefix db} {
    variable decks
    set console ""
    if {[file readable [file join $dir drc.log]]} { set console [slurp [file join $dir drc.log]] }
    set cats [dict get $db categories]
    set bad {}; set span {}
    dict for {deck m} $decks {
        set why {}
        set f [file join $dir ${prefix}_$deck.log]
        if {![file readable $f]} {
            lappend why "no log [file tail $f]"
        } elseif {[string first [dict get $m log] [slurp $f]] < 0} {
            lappend why "its log [file tail $f] lacks '[dict get $m log]'"
        }
        if {[dict get $m done] ne "" && [string first [dict get $m done] $console] < 0} {
            lappend why "drc.log lacks '[dict get $m done]'"
        }
        set at [lmap r [dict get $m rules] {lsearch -exact $cats $r}]
        set gone [lmap r [dict get $m rules] i $at {expr {$i < 0 ? $r : [continue]}}]
        if {[llength $gone]} {
            lappend why "the merged database has no rule [join $gone {, }]"
        } elseif {$at ne [lsort -integer $at]} {
            lappend why "its rules [join [dict get $m rules] {, }] are out of the deck's order"
        }
        if {[llength $why]} { lappend bad "the $deck deck's section is missing ([join $why {; }])"; continue }
        dict set span $deck [list [lindex $at 0] [lindex $at end]]
    }
    if {[llength $bad]} { error "DRC: [join $bad {; }] in $dir" }
    return $span
}

# The deck a rule came from, by the spans sections found ("" when none holds it).
proc dineg::drc::deck_of {rule cats span} {
    set i [lsearch -exact $cats $rule]
    dict for {deck s} $span { if {$i >= [lindex $s 0] && $i <= [lindex $s 1]} { return $deck } }
    return ""
}

# Read a finished run in dir and hold it to every deck's section: a dict violations, rules
# (rule -> count), decks (deck -> rules it wrote), deck_of (violated rule -> its deck).
proc dineg::drc::check {dir gds topcell} {
    set db [count $dir]
    set span [sections $dir [file rootname [file tail $gds]]_$topcell $db]
    set cats [dict get $db categories]
    set decks {}; dict for {d s} $span { dict set decks $d [expr {[lindex $s 1] - [lindex $s 0] + 1}] }
    set of {}; dict for {r -} [dict get $db rules] { dict set of $r [deck_of $r $cats $span] }
    return [dict create violations [dict get $db violations] rules [dict get $db rules] decks $decks deck_of $of]
}

# Run DRC on gds/topcell in dir. Returns check's dict with seconds and tries.
proc dineg::drc::run {gds topcell dir} {
    if {![file readable $gds]} { error "DRC: layout '$gds' not found (run 'make layout' first)" }
    set py [dineg::kit::tool python]
    set deck [dineg::kit::path libs.tech/klayout/tech/drc/run_drc.py]
    set thr 2
    if {[info exists ::env(DINEG_DRC_THREADS)]} {
        set thr $::env(DINEG_DRC_THREADS)
        if {![string is integer -strict $thr] || $thr < 1} { error "DRC: DINEG_DRC_THREADS '$thr' is not a positive integer" }
    }
    set t0 [clock milliseconds]
    set why ""
    for {set try 1} {$try <= 2} {incr try} {
        file delete -force $dir; file mkdir $dir
        set st [catch {exec $py $deck --path=[file normalize $gds] --topcell=$topcell \
                   --run_dir=[file normalize $dir] --mp=1 --antenna --no_density \
                   --density_thr=$thr 2>@1} out opts]
        set fh [open [file join $dir drc.log] w]; puts $fh $out; close $fh
        set code 0
        if {$st} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : [join [lrange $ec 0 2]]}]
        }
        if {[catch {check $dir $gds $topcell} r]} { set why $r; continue }
        # run_drc.py exits 1 on violations and 0 without, and names the rules it read as
        # violated: anything else is a crash or a database read two ways
        set ours [lsort [dict keys [dict get $r rules]]]
        set kit {}
        if {[regexp -line {Violated rules are : \{(.*)\}\s*$} $out - names]} {
            set kit [lsort [regexp -all -inline {[^',\s][^',]*} $names]]
        }
        if {$code ne [expr {[llength $ours] ? 1 : 0}]} {
            set why "run_drc.py exited with status $code and the database holds [dict get $r violations] violation(s)"
            continue
        }
        if {$kit ne $ours} {
            set why "run_drc.py names the violated rules '[join $kit {, }]', the database read here '[join $ours {, }]'"
            continue
        }
        break
    }
    if {$try > 2} { error "DRC: KLayout gave no complete result in $dir after 2 tries: $why (see drc.log)" }
    return [dict merge $r [dict create tries $try seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]]
}
