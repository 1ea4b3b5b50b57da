# lef.tcl: abstract view (run inside magic, batch). Reads DINEG_MAG, writes DINEG_OUT/negres_core.lef.
if {[catch {
    cd $env(DINEG_OUT)
    addpath [file dirname $env(DINEG_MAG)]
    load [file rootname $env(DINEG_MAG)]
    select top cell
    lef write negres_core.lef -hide
} msg]} {
    puts stderr "lef.tcl: $msg"
    exit 1
}
quit -noprompt
