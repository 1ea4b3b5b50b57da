# The datasheet from everything the suite measured: one table per spec row over corner x
# temperature with the worst case marked, and the plots a designer looks at.

test datasheet_full {
    set d [R datasheet-full]
    file delete -force $d
    # R12 against every code at 27 C for the tuning plot (a superset of the codes 1, 8, 15 records)
    ok sweep -bench iv -views sch -temps 27 -args "-codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}"
    ok datasheet -out $d/negres_core.md
    set fh [open $d/negres_core.md]; set x [read $fh]; close $fh
    foreach s {"## Specification" "### Tuning ratio" "## View agreement" "## Impedance" "## Linearity"
               "## Temperature" "## Supply current" "## Noise" "## Zero-crossing offset" "## Sign-off"} {
        check {[string first $s $x] >= 0} "datasheet lacks '$s'"
    }
    # every corner x temperature table carries one worst case in bold
    set n [regexp -all {\| \*\*[-+0-9.]+( ✗)?\*\* \|} $x]
    check {$n >= 8} "only $n worst cases marked in the datasheet"
    # a row the core misses is marked where it misses (tuning ratio at 125 C)
    check {[regexp {\| tt \| [0-9.]+ \| [0-9.]+ \| \*?\*?[0-9.]+ ✗} $x]} "the tuning-ratio miss at 125 C is not marked"
    set made {}
    foreach p {r12_code z12 iv_views drift} {
        if {[file exists $d/$p.png]} { lappend made $p; check {[file size $d/$p.png] > 5000} "$p.png is too small to be a plot" }
        check {[string first "($p.png)" $x] >= 0 == [file exists $d/$p.png]} "$p.png and the datasheet's link to it disagree"
    }
    check {[llength $made] == 4} "plots made: $made (expected r12_code z12 iv_views drift)"
    return "plots: $made"
}

test plot_bad_data {
    set f [R bad.dat]
    set fh [open $f w]; puts $fh "# f z\n1e5 abc"; close $fh
    check {[catch {dineg::plot::table $f} msg] && [string match "*bad.dat*not a number*" $msg]} "bad plot data not refused: $msg"
    set fh [open $f w]; puts $fh "# f z"; close $fh
    check {[catch {dineg::plot::table $f} msg] && [string match "*bad.dat*empty*" $msg]} "empty plot data not refused: $msg"
    fails {tool .gnuplot. is missing} -env {PATH /nonexistent} datasheet -out [R ds-nognuplot/x.md]
    check {![file exists [R ds-nognuplot/x.md]]} "a datasheet was written without its plots"
}
