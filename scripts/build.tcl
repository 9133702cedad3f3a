# Magic batch entry: build one cell.  env: TH_CELL (cell source), TH_TEMPLATE, TH_OUT, TH_FORCE
source [file join [file dirname [file normalize [info script]]] .. thickhop thickhop.tcl]
# TH_SIZE: the sizing dict chosen by scripts/size.tcl (sn sp ln lp stack; thick only)
if {[info exists env(TH_SIZE)] && $env(TH_TEMPLATE) ne "src"} { set thickhop::sizing $env(TH_SIZE) }
set rc 0
if {[catch {
    set top [thickhop::build $env(TH_CELL) $env(TH_TEMPLATE) $env(TH_OUT) [expr {[info exists env(TH_FORCE)] ? $env(TH_FORCE) : 0}]]
    if {$env(TH_TEMPLATE) ne "src" && ![info exists env(TH_FORCE)]} {
        set src [file rootname $env(TH_CELL)].cdl
        if {[catch {thickhop::map_cdl $src [file join $env(TH_OUT) $top.cdl]} e o]} {
            foreach f $thickhop::built { file delete -force $f }
            return -options $o $e
        }
    }
    puts "built $top"
} err]} {
    puts stderr $err
    set rc 1
}
if {$rc} { exit 1 }
quit -noprompt
