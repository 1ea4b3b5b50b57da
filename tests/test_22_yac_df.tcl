# The Y12 bench (yac) and the describing-function bench (df): their finders on synthetic curves
# and tables (first crossings in both orders, the conventions at the sweep's ends, compression
# just either side of 1 %), garbled and missing input, and the independent checks at tt 27 C:
# Re Y12 at 100 kHz against the I-V bench's R12, the port currents against the I-V bench's
# common-mode current, the describing function at its smallest amplitude against Y12 (transient
# against ac), at 1 MHz against the describing function of the DC I-V curve at every amplitude,
# and the amplitude stair against separate runs.

namespace eval t22 {}

proc t22::meas {tag} {
    set f [R meas $tag.tsv]
    if {![file readable $f]} { error "no record file $f" }
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach l [split [string trim $x] \n] { dict set out [lindex [split $l \t] 0] [lindex [split $l \t] 1] }
    return $out
}

proc t22::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

# Relative difference a/b - 1.
proc t22::rel {a b} { return [expr {double($a) / $b - 1}] }

# A Y12 table from Re Y12 given at the frequencies fs, Im Y12 = 2 pi f C.
proc t22::ytab {fs res c} {
    return [list $fs $res [lmap f $fs {expr {2 * acos(-1) * $f * $c}}]]
}

test yac_df_bad_input {
    set before [concat [run_files yac] [run_files df]]
    foreach {pat args} {
        {code '16' is out of range} {yac -codes {1 16}}
        {names a code twice} {yac -codes {8 8}}
        {points per decade '10'} {yac -ppd 10}
        {variant 'a-b'} {yac -variant a-b}
        {does not increase at 0.05} {df -amps {0.1 0.05}}
        {amplitude 'nan'} {df -amps {0.01 nan}}
        {exceeds 1.2 V} {df -amps {0.01 1.3}}
        {names a frequency twice} {df -freqs {1e6 1000000}}
        {frequency '-1e6'} {df -freqs -1e6}
        {-meas '1'} {df -meas 1}
        {exceed the -hold} {df -meas 4}
        {-npp '8'} {df -npp 8}
        {names a code twice} {df -codes {4 4}}
        {unknown option '-amp'} {df -amp 0.1}
    } {
        fails $pat {*}$args -view sch -corner tt -temp 27
    }
    check {[concat [run_files yac] [run_files df]] eq $before} "a refused run left files behind"
}

test yac_finders {
    # the first crossing, whichever of two crossings is the deeper: deep first, then shallow first
    set fs {1e5 1e6 1e7 1e8 1e9}
    set deep_first {1.0 0.2 0.7 0.45 0.9}
    set shallow_first {1.0 0.45 0.7 0.2 0.9}
    set a [dineg::bench::yac_cross $fs $deep_first 0.5]
    set b [dineg::bench::yac_cross $fs $shallow_first 0.5]
    set ea [expr {exp(log(1e5) + (0.5 - 1.0) / (0.2 - 1.0) * log(10))}]
    set eb [expr {exp(log(1e5) + (0.5 - 1.0) / (0.45 - 1.0) * log(10))}]
    check {abs([t22::rel $a $ea]) < 1e-12} "deep crossing first: $a Hz, expected $ea Hz"
    check {abs([t22::rel $b $eb]) < 1e-12} "shallow crossing first: $b Hz, expected $eb Hz (the deeper, later one taken?)"
    check {[dineg::bench::yac_cross $fs {1 0.9 0.8 0.7 0.6} 0.5] eq ""} "a curve that never reaches the level crossed it"
    check {[dineg::bench::yac_cross $fs {0.4 0.9 0.8 0.7 0.6} 0.5] == 1e5} "a curve below the level from the start is not at the sweep's bottom"
    # the figures of a sweep: gneg falls from 80 uS (R12 -12.5 kohm) log-linearly to 40 uS at
    # 10 MHz (f2x) and to 0 at 100 MHz (fzero), C 250 fF throughout
    set fs {1e5 1e6 1e7 1e8 1e9 2e9}
    set g [dineg::bench::yac_figures {*}[t22::ytab $fs {-80e-6 -60e-6 -40e-6 0.0 20e-6 30e-6} 250e-15]]
    check {abs([t22::rel [dict get $g r12] -12500]) < 1e-12} "r12 [dict get $g r12], expected -12500"
    check {abs([t22::rel [dict get $g f2x] 1e7]) < 1e-9 && ![dict get $g f2x_beyond]} "f2x [dict get $g f2x], expected 1e7"
    check {abs([t22::rel [dict get $g fzero] 1e8]) < 1e-9 && ![dict get $g fzero_beyond]} "fzero [dict get $g fzero], expected 1e8"
    check {abs([t22::rel [dict get $g at 2e7 gneg] [expr {40e-6 * (1 - log(2) / log(10))}]]) < 1e-9} "gneg at 20 MHz [dict get $g at 2e7 gneg]"
    check {abs([t22::rel [dict get $g at 2e8 ccell] 250e-15]) < 1e-9} "C at 200 MHz [dict get $g at 2e8 ccell]"
    # never halved within the sweep: the sweep's top, flagged
    set g [dineg::bench::yac_figures {*}[t22::ytab $fs {-80e-6 -79e-6 -70e-6 -60e-6 -50e-6 -41e-6} 250e-15]]
    check {[dict get $g f2x] == 2e9 && [dict get $g f2x_beyond] && [dict get $g fzero] == 2e9 && [dict get $g fzero_beyond]} "beyond the sweep: $g"
    # halved just past the top's value (41 uS against 40 uS): beyond; just below it (39 uS): inside
    set g [dineg::bench::yac_figures {*}[t22::ytab $fs {-80e-6 -79e-6 -70e-6 -60e-6 -50e-6 -39e-6} 250e-15]]
    check {![dict get $g f2x_beyond] && [dict get $g f2x] < 2e9 && [dict get $g f2x] > 1e9} "39 uS at the top: f2x [dict get $g f2x]"
    # not a negative resistor at 100 kHz: both at the sweep's bottom, R12 positive
    set g [dineg::bench::yac_figures {*}[t22::ytab $fs {1e-9 -60e-6 -40e-6 0.0 20e-6 30e-6} 250e-15]]
    check {[dict get $g f2x] == 1e5 && [dict get $g fzero] == 1e5 && [dict get $g r12] > 0} "Re Y12 > 0 at 100 kHz: $g"
    refuses {dineg::bench::yac_figures {*}[t22::ytab $fs {0.0 -60e-6 -40e-6 0.0 20e-6 30e-6} 250e-15]} "*exactly 0*" "Re Y12 = 0 at 100 kHz"
    # the files: a good one, then garbled and missing ones
    set dir [R t22-yac-files]; file delete -force $dir
    set good [t22::write $dir/good.dat "frequency re_y12 im_y12\n1e5 -8e-5 1.6e-7\n1e6 -8e-5 1.6e-6\n1e7 -7e-5 1.5e-5\n"]
    lassign [dineg::bench::yac_read $good] fs res ims
    check {$fs eq {1e5 1e6 1e7}} "read frequencies $fs"
    set at [dineg::bench::yac_at $good 1e6]
    check {abs([t22::rel [dict get $at gneg] 8e-5]) < 1e-12 && abs([t22::rel [dict get $at ccell] [expr {1.6e-6 / (2 * acos(-1) * 1e6)}]]) < 1e-12} "yac_at 1 MHz: $at"
    refuses {dineg::bench::yac_at $good 2e7} "*outside its sweep*" "a frequency above the sweep"
    refuses {dineg::bench::yac_at $good 5e4} "*outside its sweep*" "a frequency below the sweep"
    refuses {dineg::bench::yac_read $dir/none.dat} "*missing*" "a missing file"
    foreach {what text pat} {
        nan "frequency re_y12 im_y12\n1e5 -8e-5 1.6e-7\n1e6 nan 1.6e-6\n" "*line 3*'nan' is not a number*"
        order "frequency re_y12 im_y12\n1e6 -8e-5 1.6e-7\n1e5 -8e-5 1.6e-6\n" "*frequency 1e5 does not increase*"
        columns "frequency re_y12 im_y12\n1e5 -8e-5\n1e6 -8e-5 1.6e-6\n" "*line 2: expected frequency re_y12 im_y12*"
        empty "" "*fewer than 2 points*"
        one "frequency re_y12 im_y12\n1e5 -8e-5 1.6e-7\n" "*fewer than 2 points*"
    } {
        refuses [list dineg::bench::yac_read [t22::write $dir/$what.dat $text]] $pat "Y12 file, $what"
    }
    return "first crossings in both orders, the conventions at both ends of the sweep, 5 garbled files refused"
}

test yac_against_iv {
    set cs {1 8 15}
    ok yac -view sch -corner tt -temp 27 -codes $cs
    set ivout [ok iv -view sch -corner tt -temp 27 -codes $cs]
    set y [t22::meas yac-sch-tt-27]
    set iv [t22::meas iv-sch-tt-27]
    set dir [R yac-sch-tt-27]
    check {![llength [glob -nocomplain -directory $dir *.raw]]} "raw sweeps left in $dir"
    set lines {}
    foreach c $cs {
        # R12 at 100 kHz against the I-V bench's slope at the origin: 1 %, which a factor of 2 or a
        # sign breaks by 50 % or more (measured: within 0.03 %)
        set ry [dict get $y yac_r12_c$c]; set ri [dict get $iv r12_c$c]
        set d [t22::rel $ry $ri]
        check {abs($d) <= 0.01} "code $c: Y12 R12 $ry ohm against the I-V bench's $ri ohm ([format %+.3f [expr {100 * $d}]] %, limit 1 %)"
        foreach {what bad} [list "factor 2" [expr {2 * $ry}] "sign" [expr {-$ry}]] {
            check {abs([t22::rel $bad $ri]) > 0.01} "code $c: a $what mutant would pass the 1 % check"
        }
        # the port currents: what the cell sources at V1 and V2 is what the I-V bench's sources take
        # (its icm, the current into the cell, printed), to its print's 3 decimals of uA
        check {[regexp -line "code +$c +R12.*Icm (\\S+) uA" $ivout -> icm]} "code $c: no Icm in the I-V bench's output"
        set src [expr {([dict get $y yac_i1_c$c] + [dict get $y yac_i2_c$c]) * 1e6}]
        check {abs($src + $icm) <= 0.0015} "code $c: the ports source [format %.4f $src] uA, the I-V bench's Icm into the cell is $icm uA"
        # the records are the file's
        set file [dineg::bench::yac_file {view sch corner tt temp 27} $c]
        set at [dineg::bench::yac_at $file 1e6]
        check {abs([t22::rel [dict get $at gneg] [dict get $y gneg_c${c}_1M]]) < 1e-9} "code $c: gneg_1M record against $file"
        lassign [dineg::bench::yac_read $file] fs res
        check {abs([t22::rel [expr {1.0 / [lindex $res 0]}] $ry]) < 1e-8} "code $c: r12 record against the file's 100 kHz row"
        foreach id [list f2x_c$c fzero_c$c ccell_c${c}_100M gneg_c${c}_200M] {
            check {[dict exists $y $id] && [string is double -strict [dict get $y $id]]} "code $c: record $id missing or not a number"
        }
        lappend lines [format "code %2d: R12 %+.4f %% from the I-V bench, sources %.4f uA against Icm %s uA" $c [expr {100 * $d}] $src $icm]
    }
    return [join $lines "; "]
}

test df_finders {
    # a conductance falling as g0 (1 - k A^2), the leading term of an odd-symmetric cell's
    # describing function: A^2 interpolation of the conductance is exact for it
    set amps {0.01 0.05 0.1 0.2 0.4 0.8}
    set k 0.5
    set reffs [lmap a $amps {expr {-1.0 / (1e-4 * (1 - $k * $a * $a))}}]
    set a1 [dineg::bench::df_compress $amps $reffs 1.0]
    # |R| 1 % over its value at 10 mV: the conductance at 1/1.01 of its value there
    set want [expr {sqrt((1 - (1 - $k * 1e-4) / 1.01) / $k)}]
    check {abs([t22::rel $a1 $want]) < 1e-12} "compression of a quadratic table at $a1 V, expected $want V"
    # the oscillation amplitude for rp 12.5 kohm: g0 (1 - k A^2) = 1/rp at A^2 = 0.4
    set ao [dineg::bench::df_amplitude $amps $reffs 12.5e3]
    check {abs([t22::rel $ao [expr {sqrt(0.4)}]]) < 1e-12} "oscillation amplitude $ao V, expected [expr {sqrt(0.4)}] V"
    # no start: |R_eff| at the smallest amplitude above, or equal to, the tank's rp; R_eff positive
    check {[dineg::bench::df_amplitude $amps $reffs 9e3] eq ""} "rp 9 kohm below |R_eff| 10 kohm started"
    check {[dineg::bench::df_amplitude $amps $reffs [expr {-[lindex $reffs 0]}]] eq ""} "rp equal to |R_eff(A0)| started"
    check {[dineg::bench::df_amplitude $amps [lmap r $reffs {expr {-$r}}] 15e3] eq ""} "a positive R_eff started"
    # never settles within the sweep: an error that names the sweep's top
    refuses {dineg::bench::df_amplitude $amps $reffs 1e6} "*sweep's top, 0.8 V peak*" "rp above |R_eff| over the whole sweep"
    # the first crossing in both orders: the deeper excursion first, then the shallower first
    set a {0.1 0.2 0.3 0.4 0.5}
    set up_first {-10e3 -10.3e3 -9.9e3 -10.05e3 -10.5e3}
    set dip_first {-10e3 -9.9e3 -10.05e3 -10.3e3 -10.5e3}
    set x [dineg::bench::df_compress $a $up_first 1.0]
    set y [dineg::bench::df_compress $a $dip_first 1.0]
    check {$x > 0.1 && $x < 0.2} "rise first: compression at $x V, expected between 0.1 and 0.2 V"
    check {$y > 0.3 && $y < 0.4} "dip first: compression at $y V, expected between 0.3 and 0.4 V"
    set x [dineg::bench::df_amplitude $a $up_first 10.2e3]
    set y [dineg::bench::df_amplitude $a $dip_first 10.2e3]
    check {$x > 0.1 && $x < 0.2} "rise first: amplitude $x V for 10.2 kohm, expected between 0.1 and 0.2 V"
    check {$y > 0.3 && $y < 0.4} "dip first: amplitude $y V for 10.2 kohm, expected between 0.3 and 0.4 V"
    # compression just either side of 1 % at the sweep's top: 0.99 % is not reached, 1.01 % is,
    # just below the top
    set a {0.01 0.4 0.8}
    check {[dineg::bench::df_compress $a {-10e3 -10.05e3 -10.099e3} 1.0] eq ""} "0.99 % at the top taken as 1 % compression"
    set z [dineg::bench::df_compress $a {-10e3 -10.05e3 -10.101e3} 1.0]
    check {$z ne "" && $z > 0.79 && $z < 0.8} "1.01 % at the top: compression at '$z' V, expected just below 0.8 V"
    # R_eff through infinity and the sign: counted on the conductance, before the flip
    set z [dineg::bench::df_compress {0.1 0.2 0.3} {-10e3 -10.05e3 50e3} 1.0]
    check {$z > 0.2 && $z < 0.3} "compression across a sign change at $z V"
    # garbled tables fail with a clear message
    foreach {script pat} {
        {dineg::bench::df_compress {} {} 1} "*empty table*"
        {dineg::bench::df_compress {0.1 0.2} {-1e4} 1} "*2 amplitudes and 1 R_eff*"
        {dineg::bench::df_compress {0.1 0.1} {-1e4 -1e4} 1} "*does not increase at 0.1*"
        {dineg::bench::df_compress {0.2 0.1} {-1e4 -1e4} 1} "*does not increase at 0.1*"
        {dineg::bench::df_compress {0.1 0.2} {-1e4 nan} 1} "*R_eff 'nan' is not a number*"
        {dineg::bench::df_compress {0.1 0.2} {-1e4 0} 1} "*R_eff is 0*"
        {dineg::bench::df_compress {0.1 0.2} {-1e4 -2e4} 0} "*'0' is not a positive percentage*"
        {dineg::bench::df_amplitude {0.1 0.2} {-1e4 -2e4} -5} "*'-5' is not a positive number*"
        {dineg::bench::df_amplitude {0.1 0.2} {-1e4 -2e4} nan} "*'nan' is not a positive number*"
        {dineg::bench::df_amplitude {0 0.2} {-1e4 -2e4} 1e4} "*amplitude '0' is not a positive number*"
    } {
        refuses $script $pat $script
    }
    # the files
    set dir [R t22-df-files]; file delete -force $dir
    set good [t22::write $dir/good.dat "amplitude reff ceff isupply\n0.01 -1e4 2.5e-13 5e-5\n0.4 -1.1e4 3e-13 8e-5\n"]
    lassign [dineg::bench::df_read $good] as rs cs ss
    check {$as eq {0.01 0.4} && $rs eq {-1e4 -1.1e4} && $ss eq {5e-5 8e-5}} "df_read gave $as / $rs / $ss"
    refuses {dineg::bench::df_read $dir/none.dat} "*missing*" "a missing describing-function file"
    foreach {what text pat} {
        header "amplitude reff isupply\n0.01 -1e4 5e-5\n" "*header 'amplitude reff isupply'*"
        nan "amplitude reff ceff isupply\n0.01 -1e4 2.5e-13 5e-5\n0.4 nan 3e-13 8e-5\n" "*line 3: 'nan' is not a number*"
        order "amplitude reff ceff isupply\n0.4 -1e4 2.5e-13 5e-5\n0.01 -1.1e4 3e-13 8e-5\n" "*does not increase at 0.01*"
        zero "amplitude reff ceff isupply\n0.01 0 2.5e-13 5e-5\n" "*R_eff is 0*"
        empty "amplitude reff ceff isupply\n" "*holds no amplitude*"
        columns "amplitude reff ceff isupply\n0.01 -1e4 2.5e-13\n" "*line 2: expected amplitude reff ceff isupply*"
    } {
        refuses [list dineg::bench::df_read [t22::write $dir/$what.dat $text]] $pat "describing-function file, $what"
    }
    refuses [list dineg::bench::df_nonper_read [t22::write $dir/per.dat "amplitude nonper\n0.01 0.1\n0.01 0.2\n"]] "*does not increase*" "periodicity file out of order"
    # the quasi-static describing function: a linear curve gives its resistance, a cubic
    # i = g v + k v^3 gives I_p = g A + 3/4 k A^3
    set vs {}; for {set i -1000} {$i <= 1000} {incr i} { lappend vs [expr {$i * 1e-3}] }
    set q [dineg::bench::df_quasistatic $vs [lmap v $vs {expr {-1e-4 * $v}}] {0.01 0.5 0.9}]
    foreach r $q { check {abs([t22::rel $r -1e4]) < 1e-9} "linear curve: R_eff $r, expected -1e4" }
    set q [dineg::bench::df_quasistatic $vs [lmap v $vs {expr {-1e-4 * $v + 5e-5 * $v ** 3}}] {0.1 0.5 0.9}]
    foreach a {0.1 0.5 0.9} r $q {
        set want [expr {$a / (-1e-4 * $a + 0.75 * 5e-5 * $a ** 3)}]
        check {abs([t22::rel $r $want]) < 1e-5} "cubic curve at $a V: R_eff $r, expected $want"
    }
    refuses {dineg::bench::df_quasistatic {-0.5 0 0.5} {1 0 -1} {0.6}} "*does not span +-0.6 V*" "an amplitude beyond the DC curve"
    refuses {dineg::bench::df_quasistatic {-0.5 0.5 0} {1 0 -1} {0.2}} "*does not increase*" "a DC curve out of order"
    # the fundamental over two periods: sine and cosine parts exact, a harmonic and the dc left out;
    # a period-2 subharmonic kept out of them and seen as non-periodic
    set npp 128; set pi [expr {acos(-1)}]
    set clean {}; set sub {}
    for {set j 0} {$j < 2 * $npp} {incr j} {
        set th [expr {2 * $pi * $j / $npp}]
        set x [expr {3e-6 + 8e-7 * sin($th) + 2e-8 * cos($th) + 1e-7 * sin(3 * $th + 0.3)}]
        lappend clean $x
        lappend sub [expr {$x + 2e-7 * sin($th / 2 + 0.4)}]
    }
    set ms [lrepeat [expr {2 * $npp}] 5e-5]
    lassign [dineg::bench::df_fundamental $clean $ms $npp 0 2] ip iq m np
    check {abs([t22::rel $ip 8e-7]) < 1e-10 && abs([t22::rel $iq 2e-8]) < 1e-8 && abs([t22::rel $m 5e-5]) < 1e-12 && $np < 1e-6} \
        "clean record: ip $ip iq $iq mean $m nonper $np %"
    lassign [dineg::bench::df_fundamental $sub $ms $npp 0 2] ip2 iq2 - np2
    check {abs([t22::rel $ip2 8e-7]) < 1e-10 && abs([t22::rel $iq2 2e-8]) < 1e-8} "subharmonic record: ip $ip2 iq $iq2 (leaked)"
    check {$np2 > 10} "a subharmonic of a quarter of the fundamental seen only $np2 % from periodic"
    # a window one grid point late: the capacitive part (iq) moves by far more than the 1 % the
    # bench's check holds it to
    lassign [dineg::bench::df_fundamental [concat [lrange $clean 1 end] [lrange $clean 0 0]] $ms $npp 0 2] - iq3
    check {abs([t22::rel $iq3 2e-8]) > 0.5} "a window one point late moved iq only to $iq3"
    refuses {dineg::bench::df_fundamental $clean $ms $npp 0 1} "*two at least*" "one measured period"
    refuses {dineg::bench::df_fundamental $clean $ms $npp 10 2} "*runs past the record*" "a window past the record"
    return "compression and amplitude finders exact on A^2 tables, first crossings in both orders, 1 % either side, 16 garbled inputs refused"
}

test df_against_yac_dc_and_separate_runs {
    dineg::kit::require
    # what the checks hold the describing function to, made here when missing (the test may run alone)
    if {![file exists [dineg::bench::yac_file {view sch corner tt temp 27} 8]]} { ok yac -view sch -corner tt -temp 27 -codes 8 }
    set t0 [clock milliseconds]
    ok df -view sch -corner tt -temp 27 -codes 8
    set dfsecs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set pt {view sch corner tt temp 27}
    set dir [dineg::bench::df_dir $pt]
    check {![llength [glob -nocomplain -directory $dir *.raw]]} "raw records left in $dir"
    set rec [t22::meas df-sch-tt-27]
    set yfile [dineg::bench::yac_file $pt 8]
    set lines {}
    foreach f {1e6 20e6 60e6} {
        lassign [dineg::bench::df_read [dineg::bench::df_file $pt 8 $f]] amps reffs ceffs sups
        set t [dineg::bench::ftag $f]
        # (1) the smallest amplitude (10 mV) against Y12 at the same frequency, the transient against
        # the ac analysis: R_eff within 0.2 % of -1/gneg and C_eff within 1 % of Im Y12/(2 pi f)
        # (measured: R_eff within 0.07 %, at 60 MHz, where 10 mV already compresses it by about
        # 0.04 %, C_eff within 0.02 %);
        # a factor 2 or a sign fails R by 50 % or more, a window one grid point off fails C (df_finders)
        set y [dineg::bench::yac_at $yfile $f]
        set ry [expr {-1.0 / [dict get $y gneg]}]
        set dr [t22::rel [lindex $reffs 0] $ry]
        set dc [t22::rel [lindex $ceffs 0] [dict get $y ccell]]
        check {abs($dr) <= 0.002} "$t: R_eff(10 mV) [lindex $reffs 0] ohm against Y12's $ry ohm ([format %+.3f [expr {100 * $dr}]] %, limit 0.2 %)"
        check {abs($dc) <= 0.01} "$t: C_eff(10 mV) [lindex $ceffs 0] F against Y12's [dict get $y ccell] F ([format %+.3f [expr {100 * $dc}]] %, limit 1 %)"
        foreach {what bad} [list "factor 2" [expr {2 * [lindex $reffs 0]}] "sign" [expr {-[lindex $reffs 0]}]] {
            check {abs([t22::rel $bad $ry]) > 0.002} "$t: a $what mutant would pass the 0.2 % check"
        }
        # the records are the file's
        check {abs([t22::rel [dict get $rec reff0_c8_$t] [lindex $reffs 0]]) < 1e-9} "$t: reff0 record [dict get $rec reff0_c8_$t], file [lindex $reffs 0]"
        set i4 [lsearch -real $amps 0.4]
        check {$i4 >= 0 && abs([t22::rel [dict get $rec isw_c8_$t] [lindex $sups $i4]]) < 1e-8} "$t: isw record against the 0.4 V row"
        foreach k {a1pct aper isup0} { check {[string is double -strict [dict get $rec ${k}_c8_$t]]} "$t: record ${k}_c8_$t not a number" }
        lappend lines [format "%s: R_eff(10 mV) %+.3f %%, C_eff %+.3f %% from Y12" $t [expr {100 * $dr}] [expr {100 * $dc}]]
    }
    # (2) 1 MHz against the describing function of the DC I-V curve of the same cell (a DC sweep of
    # vd over +-0.8 V in 2 mV steps, benches/ivsweep.spice) at every amplitude: within 0.25 %.
    # Measured 0.04 % at small amplitude (the cell's delays, which the capacitance does not
    # touch: a quasi-static capacitance C(v) of any shape adds nothing in phase) up to 0.11 % about
    # 0.4-0.5 V, where |R_eff| turns from falling to rising; a quarter of the 1 % the compression
    # figure is taken at, so the check resolves the compression curve itself.
    set o [dict create view sch corner tt temp 27 law ref dut top cell "" top "" variant t22dc norecord 1]
    set deck [dineg::bench::deck ivsweep $o [dict create CODES 8 VDMAX 0.8 VDSTEP 0.002]]
    # the test's own copy of the deck also writes the supply current along the sweep
    set fh [open $deck]; set dt [read $fh]; close $fh
    set wl "  wrdata iv_c{\$c}.dat i1 idf"
    check {[string first $wl $dt] >= 0} "benches/ivsweep.spice no longer writes '$wl'"
    set fh [open $deck w]; puts -nonewline $fh [string map [list $wl "$wl\n  let isp=-i(VDD)\n  wrdata isup_c{\$c}.dat isp"] $dt]; close $fh
    dineg::bench::run $deck g12_c8
    set fh [open [file join [file dirname $deck] iv_c8.dat]]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set vs [lmap l $rows {lindex $l 0}]; set is [lmap l $rows {lindex $l 3}]
    set fh [open [file join [file dirname $deck] isup_c8.dat]]; set srows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set sps [lmap l $srows {lindex $l 1}]
    check {[llength $sps] == [llength $vs]} "the supply along the sweep has [llength $sps] points, the I-V [llength $vs]"
    lassign [dineg::bench::df_read [dineg::bench::df_file $pt 8 1e6]] amps reffs - isups
    set worst 0.0; set wat ""; set sworst 0.0; set swat ""
    foreach a $amps r $reffs q [dineg::bench::df_quasistatic $vs $is $amps] isx $isups {
        set d [t22::rel $r $q]
        check {abs($d) <= 0.0025} "1 MHz at $a V: R_eff $r ohm against the DC curve's $q ohm ([format %+.3f [expr {100 * $d}]] %, limit 0.25 %)"
        if {abs($d) > abs($worst)} { set worst $d; set wat $a }
        # the supply under the swing: at 1 MHz the mean over a period of the DC supply curve at
        # vd = A sin(wt), 256 points a period; within 0.5 % (a factor of 2, the supply at rest
        # for the swing's, or the peak for the mean would each be tens of %)
        set m 0.0
        for {set j 0} {$j < 256} {incr j} { set m [expr {$m + [dineg::bench::lin_at $vs $sps [expr {$a * sin(2 * acos(-1) * $j / 256.0)}]]}] }
        set m [expr {$m / 256.0}]
        set ds [t22::rel $isx $m]
        check {abs($ds) <= 0.005} "1 MHz at $a V: the supply $isx A against the DC curve's mean $m A ([format %+.3f [expr {100 * $ds}]] %, limit 0.5 %)"
        if {abs($ds) > abs($sworst)} { set sworst $ds; set swat $a }
    }
    lappend lines [format "1 MHz against the DC curve: worst %+.3f %% at %g V, supply %+.3f %% at %g V" [expr {100 * $worst}] $wat [expr {100 * $sworst}] $swat]
    # (3) the stair against separate runs, each amplitude from the op on its own and held 10
    # periods before its measured two (the stair: 3): 0.3 V at 20 and 60 MHz (at 60 MHz the last
    # step before the response stops settling within a period, the hardest case the stair must
    # hold), 0.8 V at 1 MHz; R_eff and the supply within 0.1 %, C_eff within 1 %
    ok df -view sch -corner tt -temp 27 -codes 8 -freqs {20e6 60e6} -amps 0.3 -hold 10 -variant t22s3
    ok df -view sch -corner tt -temp 27 -codes 8 -freqs 1e6 -amps 0.8 -hold 10 -variant t22s8
    foreach {v a f} {t22s3 0.3 20e6 t22s3 0.3 60e6 t22s8 0.8 1e6} {
        lassign [dineg::bench::df_read [dineg::bench::df_file $pt 8 $f]] amps reffs ceffs sups
        set i [lsearch -real $amps $a]
        lassign [dineg::bench::df_read [dineg::bench::df_file [dict replace $pt variant $v] 8 $f]] - r1 c1 s1
        foreach {what x y tol} [list R_eff [lindex $reffs $i] $r1 0.001 C_eff [lindex $ceffs $i] $c1 0.01 supply [lindex $sups $i] $s1 0.001] {
            set d [t22::rel $x $y]
            check {abs($d) <= $tol} "[dineg::bench::ftag $f] $a V: the stair's $what $x against a separate run's $y ([format %+.4f [expr {100 * $d}]] %)"
        }
        lappend lines [format "stair/separate %s %g V: R_eff %+.4f %%" [dineg::bench::ftag $f] $a [expr {100 * [t22::rel [lindex $reffs $i] $r1]}]]
    }
    return "df code 8 in [format %.0f $dfsecs] s; [join $lines {; }]"
}
