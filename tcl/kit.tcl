# kit.tcl: the process kit, its corners and the tools, checked before any step runs.
# Every entry point calls dineg::kit::require first, so a missing kit or tool stops the
# step with a message that names it and before anything is written.

namespace eval dineg::kit {
    variable name ""
    variable root ""
    # Corner names of this project -> kit library sections. The core only needs the MOS
    # section; the HBT and RES sections ride along for the reference of a later issue.
    variable corners {
        tt {mos mos_tt hbt hbt_typ res res_typ}
        ss {mos mos_ss hbt hbt_wcs res res_wcs}
        ff {mos mos_ff hbt hbt_bcs res res_bcs}
        sf {mos mos_sf hbt hbt_typ res res_typ}
        fs {mos mos_fs hbt hbt_typ res res_typ}
    }
    # Design constants of the cell's interface (hand analysis in cells/negres_core/design.md)
    # temps: the temperatures every bench runs at (the brief's -40..125 C range and room)
    # alpha: the design I0 law, I0 = code ilsb (alpha PTAT(T) + (1 - alpha) CTAT(T)) (tcl/law.tcl,
    # bench option -law ref), the law the drift row is held at. R12 = -(8 K I0)^-1/2 wants
    # I0 ~ 1/K(T), K falling as T^-1.45 (cold) .. T^-1.84 (hot): steeper than PTAT, so alpha > 1
    # and beta = 1 - alpha < 0, the reference's PTAT current less a CTAT current. 1.32 would
    # minimise the drift alone (+5.7 % worst); 1.19..1.38 keep every corner inside +-8 %
    # (cells/negres_core/ilaw.md). The design takes 1.2, near the low end of that window: a
    # lower alpha gives I0 more current cold and less hot, and the two binding rows the quad is
    # shortest of are the THD at -40 C (Vov0 smallest) and the tuning ratio at 125 C (VGS0 at
    # code 15 largest); hand.md and explore.md give the numbers.
    # ilsb: I_LSB at 27 C (every law is normalised there).
    # ibias: I0 is drawn out of the IBIAS pin (the DAC sinks it; a PMOS diode inside the cell)
    variable design {vdd 1.2 vcm 0.6 ilsb 0.6e-6 codes {0 15} temps {-40 27 125} tnom 27 alpha 1.2 ibias out}
    # The kit file that holds each corner family, and which families this cell loads today:
    # MOS, and RES for the rhigh zero resistor of the follower loops; HBT rides along for the
    # reference (Release 2).
    variable libfiles {mos cornerMOSlv.lib hbt cornerHBT.lib res cornerRES.lib}
    variable loaded {mos res}
}

# The kit in use: DINEG_KIT from the environment (make KIT=...), default ihp-sg13g2.
proc dineg::kit::require {} {
    variable name; variable root
    set name ihp-sg13g2
    if {[info exists ::env(DINEG_KIT)] && $::env(DINEG_KIT) ne ""} { set name $::env(DINEG_KIT) }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit '$name': PDK_ROOT is not set; it must point at the folder that holds the kit"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit '$name' is not installed: no folder [file join $::env(PDK_ROOT) $name]"
    }
    if {$name ne "ihp-sg13g2"} {
        error "kit '$name' is not supported: dineg is drawn for ihp-sg13g2 only"
    }
    set root [file join $::env(PDK_ROOT) $name]
    foreach f {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/ngspice/.spiceinit
               libs.tech/magic/ihp-sg13g2.magicrc libs.tech/klayout/tech/drc/run_drc.py
               libs.tech/klayout/tech/lvs/run_lvs.py} {
        if {![file exists [file join $root $f]]} {
            error "kit '$name' is not installed: [file join $root $f] is missing"
        }
    }
    # ngspice's .spiceinit resolves the OSDI models through $PDK
    set ::env(PDK) $name
    set ::env(OMP_NUM_THREADS) 1
    return $root
}

# A kit file by relative path.
proc dineg::kit::path {rel} {
    variable root
    return [file join $root $rel]
}

# A tool on PATH, or a clear error naming it.
proc dineg::kit::tool {exe} {
    if {$exe eq "python"} {
        if {[info exists ::env(PYTHON_EXE)] && [file executable $::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
        error "tool 'python with klayout' is missing: set PYTHON_EXE to a Python that has the klayout module"
    }
    set p [auto_execok $exe]
    if {$p eq ""} { error "tool '$exe' is missing: it is not on PATH" }
    return [lindex $p 0]
}

proc dineg::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# The .lib lines of one corner, or an error naming the corner. mismatch 1 loads the
# family's _mismatch section (per-instance Pelgrom offsets, drawn anew at each reset).
proc dineg::kit::corner_libs {corner {mismatch 0}} {
    variable corners; variable libfiles; variable loaded
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner' (known corners: [join [dict keys $corners] {, }])"
    }
    set c [dict get $corners $corner]
    set o ""
    foreach fam $loaded {
        set sec [dict get $c $fam]
        if {$mismatch} { append sec _mismatch }
        append o ".lib [dict get $libfiles $fam] $sec\n"
    }
    return $o
}

# The .LIB section names a kit corner file defines (for the corner-map test).
proc dineg::kit::lib_sections {fam} {
    variable libfiles
    set f [path libs.tech/ngspice/models/[dict get $libfiles $fam]]
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach {- s} [regexp -all -inline -line {^\.LIB\s+(\S+)} $x] { lappend out $s }
    return $out
}

proc dineg::kit::design {key} {
    variable design
    return [dict get $design $key]
}

# A DAC code: an integer in 0..15, or an error naming the input.
proc dineg::kit::code {c} {
    lassign [design codes] lo hi
    if {![string is integer -strict $c] || $c < $lo || $c > $hi} {
        error "code '$c' is out of range: a 4-bit DAC code is an integer in $lo..$hi"
    }
    return [expr {int($c)}]
}

# A view of the cell: sch (schematic), pex (RC-extracted layout), va (Verilog-A).
proc dineg::kit::view {v} {
    if {$v ni {sch pex va}} { error "unknown view '$v' (known views: sch, pex, va)" }
    return $v
}

# A temperature in degrees C, or an error naming the input.
proc dineg::kit::temp {t} {
    if {![string is double -strict $t] || $t < -55 || $t > 150} {
        error "temperature '$t' is not a number of degrees C in -55..150"
    }
    return $t
}
