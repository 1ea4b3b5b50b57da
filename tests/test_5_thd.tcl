# Transient THD: the Tcl FFT against exact synthetic tones, the bench's THD against ngspice
# `fourier` on the same waveform, the sweep over corners x temperatures, the spec gate at its
# limit, and bad input.

namespace eval thdtest {}

# A synthetic record of nper periods in n samples: dc + sum_h amp_h sin(h w t + phase_h);
# harm is a dict h -> amplitude. cycles may be non-integer (a non-coherent record).
proc thdtest::tone {n cycles harm {dc 0.0}} {
    set pi [expr {acos(-1.0)}]
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        set w [expr {2.0 * $pi * $cycles * $i / $n}]
        set v $dc
        dict for {h a} $harm { set v [expr {$v + $a * sin($h * $w + 0.1 * $h)}] }
        lappend x $v
    }
    return $x
}

# ngspice fourier's table in a run's log: dict harmonic -> magnitude (all 12 digits), and its
# own THD line.
proc thdtest::fourier_log {dir} {
    set fh [open [file join $dir ngspice.log]]; set log [read $fh]; close $fh
    check {[regexp {Fourier analysis for idt:\s*\n\s*No\. Harmonics: 10, THD: (\S+) %} $log -> thd]} "$dir: no fourier THD line"
    set m {}
    foreach {- h v} [regexp -all -inline -line {^\s*([0-9])\s+[0-9.e+]+\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$} $log] { dict set m $h $v }
    check {[dict size $m] == 10} "$dir: fourier table has [dict size $m] rows, expected 10 (DC and harmonics 1..9)"
    return [list $thd $m]
}

proc thdtest::meas {tag} {
    set fh [open [R meas $tag.tsv]]; set x [read $fh]; close $fh
    set out {}
    foreach l [split [string trim $x] \n] { dict set out [lindex $l 0] [lindex $l 1] }
    return $out
}

# The independent check at one point that the sweep (or a single run) left in the run root:
# the recorded THD against fourier on the same waveform file. Two tiers: fourier's own THD
# figure within 1 % (it prints 6 digits), and fourier's table (12 digits) over harmonics 2..9
# within 1e-7, which is what catches a wrong harmonic set: harmonics 4..9 carry only ~4e-6 of
# the THD here, since the differential cell's odd HD3 dominates and HD2 is nil by symmetry.
proc thdtest::against_fourier {tag} {
    set dir [R $tag]
    lassign [fourier_log $dir] fthd fm
    set rec [meas $tag]
    set thd [dict get $rec thd]
    set f1 [dict get $fm 1]
    set s 0.0
    foreach h {2 3 4 5 6 7 8 9} { set s [expr {$s + [dict get $fm $h] ** 2}] }
    set fthd_table [expr {100.0 * sqrt($s) / $f1}]
    set rel [expr {$thd / $fthd - 1}]
    set rel_table [expr {$thd / $fthd_table - 1}]
    check {abs($rel) <= 0.01} "$tag: THD $thd % vs fourier $fthd %: [format %.3g $rel] relative (limit 1 %)"
    check {abs($rel_table) <= 1e-7} "$tag: THD $thd % vs fourier table $fthd_table %: [format %.3g $rel_table] relative (limit 1e-7)"
    set hd3f [expr {100.0 * [dict get $fm 3] / $f1}]
    check {abs([dict get $rec hd3] / $hd3f - 1) <= 1e-6} "$tag: HD3 [dict get $rec hd3] % vs fourier $hd3f %"
    check {abs([dict get $rec hd2] - 100.0 * [dict get $fm 2] / $f1) <= 1e-6} "$tag: HD2 [dict get $rec hd2] % vs fourier"
    # the mutants the check must catch, computed from the same waveform of the bench's nper
    # periods: the fundamental taken at half and at twice its bin
    set nper [dict get [dineg::bench::thd_defaults] nper]
    check {$nper >= 2 && $nper % 2 == 0} "the bench's nper $nper leaves no bin at half the fundamental's for the mutant"
    lassign [dineg::fft::read_wave [file join $dir thd-wave.txt]] ts vs
    set r [dineg::fft::thd $vs $nper]
    check {abs([dict get $r thd] / $thd - 1) < 1e-12} "$tag: the record is not the FFT of the waveform file"
    set a [dict get $r amp]
    set thd23 [expr {100.0 * hypot([lindex $a 1], [lindex $a 2]) / [lindex $a 0]}]
    foreach {what bad} [list "factor 2" [expr {2 * $thd}] "harmonics 2..3" $thd23 \
        "fundamental at bin [expr {$nper / 2}]" [dict get [dineg::fft::thd $vs [expr {$nper / 2}]] thd] \
        "fundamental at bin [expr {2 * $nper}]" [dict get [dineg::fft::thd $vs [expr {2 * $nper}]] thd]] {
        check {abs($bad / $fthd_table - 1) > 1e-7} "$tag: a $what mutant would pass the fourier check"
        if {$what ne "harmonics 2..3"} { check {abs($bad / $fthd - 1) > 0.01} "$tag: a $what mutant would pass the 1 % check" }
    }
    return [format "%s: FFT %.7f %%, fourier %s %% (%+.1e), fourier table %.7f %% (%+.1e); harmonics 2..3 only would be %+.1e" \
        $tag $thd $fthd $rel $fthd_table $rel_table [expr {$thd23 / $fthd_table - 1}]]
}

test thd_bad_input {
    fails {code '16' is out of range} thd -code 16
    fails {unknown corner 'zz'} thd -corner zz
    fails {-nper 3 x -npp 1024 = 3072 samples is not a power of 2} thd -nper 3
    check {![llength [glob -nocomplain [R meas thd-*]]]} "a THD result was written for bad input: [glob -nocomplain [R meas thd-*]]"
    check {![llength [glob -nocomplain [R thd-*]]]} "a THD run folder was made for bad input"
}

test fft_synthetic_exact {
    set n 8192; set np 8
    # every harmonic 2..9 present, and 10, 11 that must stay out of the sum, plus DC
    set harm {1 1.0 2 0.01 3 0.02 4 0.003 5 0.004 6 0.0005 7 0.0006 8 0.0007 9 0.015 10 0.05 11 0.03}
    set r [dineg::fft::thd [thdtest::tone $n $np $harm 0.3] $np]
    set s 0.0
    foreach h {2 3 4 5 6 7 8 9} { set s [expr {$s + [dict get $harm $h] ** 2}] }
    set want [expr {100.0 * sqrt($s)}]
    check {abs([dict get $r thd] / $want - 1) < 1e-9} "THD [dict get $r thd] %, exact $want %"
    check {abs([lindex [dict get $r hd] 0] / 1.0 - 1) < 1e-9 && abs([lindex [dict get $r hd] 1] / 2.0 - 1) < 1e-9} \
        "HD2/HD3 [lrange [dict get $r hd] 0 1] %, exact 1 % and 2 %"
    check {[dict get $r coherent] && [dict get $r leak] < 1e-12} "a coherent tone was flagged (leak [dict get $r leak])"
    # a wrong harmonic set or bin would be off by far more than 1e-9
    set thd23 [expr {100.0 * hypot(0.01, 0.02)}]; set thd211 [expr {100.0 * sqrt($s + 0.05**2 + 0.03**2)}]
    check {abs($thd23 / $want - 1) > 0.1 && abs($thd211 / $want - 1) > 0.1} "the synthetic tone cannot tell harmonic sets apart"
    # hmax is honoured: 2..3 gives the 2..3 sum exactly
    set r3 [dineg::fft::thd [thdtest::tone $n $np $harm 0.3] $np 3]
    check {abs([dict get $r3 thd] / $thd23 - 1) < 1e-9} "hmax 3: THD [dict get $r3 thd], exact $thd23"
    return [format "THD %.12f %% vs exact %.12f %% (%.1e)" [dict get $r thd] $want [expr {[dict get $r thd] / $want - 1}]]
}

test fft_noncoherent_and_errors {
    set n 8192
    set r [dineg::fft::thd [thdtest::tone $n 8.5 {1 1.0 3 0.01}] 8]
    check {![dict get $r coherent]} "8.5 periods were taken as coherent (leak [dict get $r leak])"
    set caught [catch {dineg::fft::thd_coherent [thdtest::tone $n 8.5 {1 1.0 3 0.01}] 8 9 synth85} msg]
    check {$caught && [string match "synth85: not coherent*" $msg]} \
        "8.5 periods were not rejected: $msg"
    # the coherence gate just past its limit (1e-3 of the fundamental off the comb) on each side
    set lim $dineg::fft::maxleak
    set inside [dineg::fft::thd [thdtest::tone $n 8 [dict create 1 1.0 3 0.01 0.375 [expr {0.999 * $lim}]]] 8]
    set outside [dineg::fft::thd [thdtest::tone $n 8 [dict create 1 1.0 3 0.01 0.375 [expr {1.001 * $lim}]]] 8]
    check {[dict get $inside coherent] && abs([dict get $inside leak] / (0.999 * $lim) - 1) < 1e-9} "leak 0.999x limit: [dict get $inside leak]"
    check {![dict get $outside coherent]} "leak 1.001x limit was accepted: [dict get $outside leak]"
    foreach {samples nper pat} [list \
        [lrepeat 1000 0.0] 8 {s: sample count 1000 is not a power of 2} \
        [lrepeat 128 0.0] 8 {s: 128 samples are too few for harmonic 9 of 8 periods*} \
        [lreplace [thdtest::tone 256 1 {1 1.0}] 5 5 abc] 1 {s: sample 5 'abc' is not a number} \
        {} 8 {s: no samples}] {
        set caught [catch {dineg::fft::thd $samples $nper 9 s} msg]
        check {$caught && [string match $pat $msg]} "expected '$pat', got: $msg"
    }
    set d [R fft-cases]; file mkdir $d
    foreach {f text pat} {
        empty.txt   ""                             {*empty.txt' is empty}
        fields.txt  "0 1\n1e-9 2 3\n"               {*fields.txt' line 2: 3 fields, expected 2*}
        word.txt    "0 1\n1e-9 abc\n"               {*word.txt' line 2: 'abc' is not a number}
        nan.txt     "0 1\n1e-9 nan\n"               {*nan.txt' line 2: 'nan' is not a number}
    } {
        set fh [open $d/$f w]; puts -nonewline $fh $text; close $fh
        set caught [catch {dineg::fft::read_wave $d/$f} msg]
        check {$caught && [string match $pat $msg]} "$f: expected '$pat', got: $msg"
    }
    set caught [catch {dineg::fft::read_wave $d/none.txt} msg]
    check {$caught && [string match "*none.txt' is missing*" $msg]} "missing file: $msg"
    set caught [catch {dineg::fft::check_grid {0 1e-9 2.5e-9} 0 1e-9 g} msg]
    check {$caught && [string match "g: sample 2 *off the uniform grid*" $msg]} "grid: $msg"
    return [format "8.5 periods: leakage %.3g of the fundamental, rejected" [dict get $r leak]]
}

test thd_sweep_corners {
    set t0 [clock milliseconds]
    set out [ok sweep -bench thd -views sch -corners "tt ss ff sf fs" -temps "-40 27 125"]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set rows {}; set worst ""; set where ""
    foreach c {tt ss ff sf fs} {
        set line [format "%-3s" $c]
        foreach t {-40 27 125} {
            set v [dict get [thdtest::meas thd-sch-$c-$t] thd]
            append line [format "  %7.4f" $v]
            if {$worst eq "" || $v > $worst} { set worst $v; set where $c/$t }
        }
        lappend rows $line
    }
    # the spec status must name the same worst point (max, not min, for a max row)
    dineg::spec::load [dineg::path spec spec.tsv]
    foreach s [dineg::spec::status [R meas]] {
        lassign $s r state text w place
        if {[dict get $r id] ne "thd"} continue
        check {$w == $worst && $place eq $where} "spec status names worst $w at $place, the table $worst at $where"
        set st "$state: $text"
    }
    return "THD % (code 8, 250 mVpp, 1 MHz), columns -40 27 125 C:\n[join $rows \n]\nworst [format %.4f $worst] % at $where; spec row thd $st\n15 points in $dt s ([format %.2f [expr {$dt * 2 / 15}]] s per point on 2 jobs)"
}

test thd_against_fourier {
    set rep {}
    foreach tag {thd-sch-tt-27 thd-sch-ss--40 thd-sch-ff-125} { lappend rep [thdtest::against_fourier $tag] }
    return [join $rep \n]
}

test thd_pex_against_fourier {
    need_pex
    ok thd -view pex -corner tt -temp 27
    return [thdtest::against_fourier thd-pex-tt-27]
}

test thd_spec_gate {
    dineg::spec::load [dineg::path spec spec.tsv]
    check {![dineg::spec::hold thd 1.001]} "THD 1.001 % passed the 1 % row"
    check {[dineg::spec::hold thd 0.999]} "THD 0.999 % failed the 1 % row"
    check {[dineg::spec::hold thd 1.0]} "THD at the limit failed a max row"
}
