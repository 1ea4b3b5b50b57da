# brief.tcl: the user's specification rows read from ../shared/brief.md, so a test can hold
# spec/spec.tsv against the specification's own words (figure, sense, class, conditions).

namespace eval dineg::brief {
    # brief unit -> spec.tsv unit
    variable units {{} - % % MHz MHz µA uA uA uA mV mV nV/√Hz nV/rtHz µs us us us}
    # spec row id -> the words that name its figure in the specification's row (and in spec.tsv's figure)
    variable keys {tuning_ratio {tuning ratio} view_agreement {behavioural R12} bw_z12 bandwidth thd THD
        r12_drift drift isupply_c15 {supply current} noise noise zc_offset offset ref_startup start-up}
}

# The specification's row (of rows, as dineg::brief::rows returns them) a spec row id stands for, or an
# error naming the id.
proc dineg::brief::row_of {id rows} {
    variable keys
    if {![dict exists $keys $id]} { error "row '$id' is not a row of the brief (rows: [join [dict keys $keys] {, }])" }
    set k [dict get $keys $id]
    set hit [lmap b $rows {expr {[string match -nocase "*$k*" [dict get $b text]] ? $b : [continue]}}]
    if {[llength $hit] != 1} { error "brief: [llength $hit] rows name '$k' (spec row $id), expected one" }
    return [lindex $hit 0]
}

proc dineg::brief::path {} {
    return [file normalize [dineg::path .. shared brief.md]]
}

# The rows under "Binding rows" and "Stretch rows": a list of dicts
# {class text value unit sense}. sense: "at least" -> min, "at most" -> max,
# "within ±x" and "within x% of" (a relative error) -> absmax, "within x <unit>" -> max.
proc dineg::brief::rows {{f ""}} {
    variable units
    if {$f eq ""} { set f [path] }
    if {![file readable $f]} { error "brief '$f' not readable" }
    set fh [open $f]; set text [read $fh]; close $fh
    set class ""; set out {}
    foreach l [split $text \n] {
        set l [string trim [regsub {^>\s?} $l {}]]
        if {[regexp {^Binding rows} $l]} { set class binding; continue }
        if {[regexp {^Stretch rows} $l]} { set class stretch; continue }
        if {$class eq ""} continue
        if {![string match "- *" $l]} {
            if {$l ne ""} { set class "" }
            continue
        }
        set t [string range $l 2 end]
        if {![regexp {(at least|at most|within)\s+(±)?\s*([0-9.]+)\s*(%|MHz|µA|uA|mV|nV/√Hz|µs|us)?} $t -> w pm v u]} {
            error "brief '$f': row '$t' has no figure (at least / at most / within <number><unit>)"
        }
        switch -- $w {
            "at least" { set sense min }
            "at most"  { set sense max }
            within     { set sense [expr {$pm ne "" || ($u eq "%" && [regexp {within\s+[0-9.]+%\s+of} $t]) ? "absmax" : "max"}] }
        }
        lappend out [dict create class $class text $t value $v unit [dict get $units $u] sense $sense]
    }
    if {![llength $out]} { error "brief '$f': no binding or stretch rows found" }
    return $out
}

# Conditions a brief row states, as checks on a spec row: a list of {what script}, each
# script a Tcl body over the spec row dict r that returns true when the row carries it.
proc dineg::brief::conditions {b} {
    set t [dict get $b text]
    set out {}
    set has {{pat} { return "string match {*$pat*} \[dict get \$r conditions\]" }}
    if {[regexp {codes (\d+) and (\d+)} $t -> c1 c2]} { lappend out [list "codes $c1 and $c2" [apply $has "codes $c1 and $c2"]] }
    if {[regexp {mid code} $t]} { lappend out [list "mid code (8)" [apply $has "code 8"]] }
    if {[regexp {at code (\d+)} $t -> c]} { lappend out [list "code $c" [apply $has "code $c"]] }
    if {[regexp {every code and corner} $t]} {
        lappend out [list "every code" [apply $has "codes 0..15"]]
        lappend out [list "every corner" {expr {[llength [dict get $r corners]] == 5}}]
    }
    if {[regexp {after extraction} $t]} { lappend out [list "after extraction (pex view)" {expr {[dict get $r view] eq "pex"}}] }
    if {[regexp {([0-9]+) mVpp} $t -> a]} { lappend out [list "$a mVpp" [apply $has "$a mVpp"]] }
    if {[regexp {at ([0-9]+) MHz} $t -> f]} { lappend out [list "$f MHz" [apply $has "$f MHz"]] }
    if {[regexp {from (?:−|-)(\d+) to (\d+) °C} $t -> lo hi]} {
        lappend out [list "-$lo..$hi C" "string equal \[dict get \$r temps\] {-$lo..$hi}"]
    }
    if {[regexp {coherent FFT} $t]} { lappend out [list "coherent FFT" {expr {[dict get $r bench] eq "thd"}}] }
    if {[regexp {3σ} $t]} { lappend out [list "3 sigma" [apply $has "3 sigma"]] }
    return $out
}

# The specification's units of work besides its figures: every bullet and every sentence of the Release
# 1, 2 and 3 paragraphs, the faults and the next phase, as a list of {section text}. A Release
# section runs from its opening paragraph to the next section (its bullets and later paragraphs
# belong to it); the faults and the next phase are one paragraph and its bullets. A release's
# title sentence and a one-word list head ("Benches:") are not units.
proc dineg::brief::items {{f ""}} {
    if {$f eq ""} { set f [path] }
    if {![file readable $f]} { error "brief '$f' not readable" }
    set fh [open $f]; set text [read $fh]; close $fh
    set sec ""; set open 0; set out {}
    foreach l [split $text \n] {
        if {![string match ">*" $l]} continue
        set l [string trim [regsub {^>\s?} $l {}]]
        if {$l eq ""} { set open 0; continue }
        if {[string match "- *" $l]} {
            if {$sec ne ""} { lappend out [list $sec [string trim [string range $l 2 end]]] }
            continue
        }
        if {$open} continue
        set open 1
        if {[regexp {^(Release [0-9]|Faults that CI plants|Next phase)} $l -> s]} {
            set sec $s
        } elseif {![string match "Release*" $sec]} {
            set sec ""
        }
        if {$sec eq ""} continue
        foreach u [split [regsub -all {([.]) +([A-Z])} $l "\\1\n\\2"] \n] {
            set u [string trimright [string trim $u] .]
            if {[regexp {^Release [0-9] \([^)]*\)$} $u] || [llength $u] < 2} continue
            lappend out [list $sec $u]
        }
    }
    if {![llength $out]} { error "brief '$f': no Release, fault or next-phase items found" }
    return $out
}

# The specification's text as one line (the > marks dropped, runs of white space as one space): what a
# quote of its words is looked up in.
proc dineg::brief::flat {{f ""}} {
    if {$f eq ""} { set f [path] }
    if {![file readable $f]} { error "brief '$f' not readable" }
    set fh [open $f]; set text [read $fh]; close $fh
    return [regsub -all {\s+} [regsub -all -line {^>\s?} $text {}] { }]
}
