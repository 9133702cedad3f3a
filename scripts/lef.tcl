# LEF macro of one built cell, written by Magic's own `lef write`.
# env: TH_DIR (library dir with the .mag), TH_TOP (cell, e.g. thickhop__nand2_1),
#      TH_TEMPLATE (row template, default thick: its site_name is the SITE),
#      TH_OUT (dir) -> OUT/<top>.lef
# The class follows the cell's role: tap is a well tap, fill_* and decap_* are
# spacers, every other cell is CORE.  Pins are Magic's: each port's connected
# geometry on its real layers, USE from the port (VPWR VPB power, VGND VNB ground).
# After writing, the macro is checked: ORIGIN 0 0, SIZE = the cell's FIXED_BBOX,
# the class and site asked for, the power pins' USE, every layout port a PIN.  A failed
# check removes the file (TH_KEEP=1 keeps it to look at) and exits 1.
set top $env(TH_TOP)
set root [file dirname [file dirname [file normalize [info script]]]]
set tname [expr {[info exists env(TH_TEMPLATE)] ? $env(TH_TEMPLATE) : "thick"}]
set site [dict get [source [file join $root templates $tname.tcl]] site_name]
set out [file join $env(TH_OUT) $top.lef]
file mkdir $env(TH_OUT)
file delete -force $out
set rc [catch {
    set cell [string range $top [expr {[string first __ $top] + 2}] end]
    switch -glob -- $cell {
        tap     { set class "CORE WELLTAP" }
        fill_*  - decap_* { set class "CORE SPACER" }
        default { set class "CORE" }
    }
    if {![file exists [file join $env(TH_DIR) $top.mag]]} { error "cell $top not found in $env(TH_DIR)" }
    # other checks of the same cell run in parallel and hold its file lock; a
    # read-only cell would silently drop the LEF properties set below
    locking disable
    addpath $env(TH_DIR)
    load $top
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y"
    lef write $out

    # --- check what was written ---
    set f [open [file join $env(TH_DIR) $top.mag]]; set mag [read $f]; close $f
    set scale [expr {[regexp {magscale 1 2} $mag] ? 5 : 10}]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $mag -> x0 y0 x1 y1]} {
        error "$top.mag has no FIXED_BBOX"
    }
    set want [list [expr {($x1-$x0)*$scale}] [expr {($y1-$y0)*$scale}]]
    set f [open $out]; set lef [read $f]; close $f
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;} $lef -> w h]} { error "$top: no SIZE in LEF" }
    set got [list [expr {round($w*1000)}] [expr {round($h*1000)}]]
    if {$got ne $want} { error "$top: LEF SIZE $got nm differs from FIXED_BBOX $want nm" }
    if {$x0 != 0 || $y0 != 0} { error "$top: FIXED_BBOX does not start at 0 0" }
    if {![regexp -line {^\s*ORIGIN (\S+) (\S+) ;} $lef -> ox oy] || $ox != 0 || $oy != 0} {
        error "$top: LEF ORIGIN is not 0 0"
    }
    if {![regexp -line "^\\s*CLASS $class ;" $lef]} { error "$top: LEF CLASS is not $class" }
    if {![regexp -line "^\\s*SITE $site ;" $lef]} { error "$top: LEF SITE is not $site" }
    foreach {pin use} {VPWR POWER VPB POWER VGND GROUND VNB GROUND} {
        if {[regexp "\n\\s*PIN $pin\n" $lef] &&
            ![regexp "\n\\s*PIN $pin\n\\s*DIRECTION \\S+ ;\n\\s*USE $use ;" $lef]} {
            error "$top: pin $pin is not USE $use"
        }
    }
    # every port of the layout is a PIN of the macro
    foreach {- name} [regexp -all -inline -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport } $mag] {
        if {![regexp "\n\\s*PIN $name\n" $lef]} { error "$top: port $name is not a PIN of the macro" }
    }
} err]
if {$rc} {
    puts "thickhop: lef: $err"
    if {![info exists env(TH_KEEP)]} { file delete -force $out }
    exit 1
}
quit -noprompt
