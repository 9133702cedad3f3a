# One-page datasheet of a thick cell (Markdown), from its Liberty files, its sizing
# and its layout picture.  usage: tclsh datasheet.tcl CELL LIBDIR SIZEDIR PNG OUT.md
# Delays are read at the table point slew 0.25 ns / load 5 fF (an index point, not
# interpolated), for every corner.  A level shifter (a cell with -supplies) gets its
# bench report (scripts/lsup_bench.tcl) as a section: usage ... OUT.md ?REPORT.txt?
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv cell libdir sizedir png out extra
source [file join $root thickhop bench.tcl]
set sup [bench::supplies $cell]
set T [source [file join $root templates thick.tcl]]
set corners [dict get [source [file join $root templates corners.tcl]] thick_lib]
set top [dict get $T prefix]$cell
set SI 2; set LI 2   ;# index of slew 0.25 ns and load 0.005 pF in char.tcl's axes

proc group {L top} {
    set i [string first "cell ($top) \{" $L]
    if {$i < 0} { error "datasheet: $top not in Liberty" }
    set j [string first "\n  cell (" $L [expr {$i + 1}]]
    if {$j < 0} { set j [string length $L] }
    return [string range $L $i $j]
}
proc tval {g name si li} {
    if {![regexp "$name \\(\\w+\\) \\x7b\\s*values \\((\[^;\]*)\\);" $g -> v]} { return "" }
    set rows [lmap {- r} [regexp -all -inline {"([^"]*)"} $v] {set r}]
    return [lindex [split [string map {" " ""} [lindex $rows $si]] ,] $li]
}
# pin groups of a cell (4-space indent): {name body ...}
proc pins_of {g} {
    set out {}
    set cur ""
    foreach line [split $g \n] {
        if {$cur eq "" && [regexp {^    pin \((\w+)\) } $line -> cur]} { set body ""; continue }
        if {$cur ne ""} {
            if {$line eq "    \}"} { lappend out $cur $body; set cur ""; continue }
            append body $line \n
        }
    }
    return $out
}
# timing groups of a cell: {pin related type sense when text}
proc timings {g} {
    set out {}
    foreach {pin body} [pins_of $g] {
        set k 0
        while {[set k [string first "timing () \{" $body $k]] >= 0} {
            set e [string first "\n      \}" $body $k]
            set t [string range $body $k $e]
            set rp ""; set tt combinational; set ts ""; set wh ""
            regexp {related_pin : "([^"]*)"} $t -> rp
            regexp {timing_type : (\w+)} $t -> tt
            regexp {timing_sense : (\w+)} $t -> ts
            regexp {when : "([^"]*)"} $t -> wh
            lappend out [list $pin $rp $tt $ts $wh $t]
            set k [expr {$e + 1}]
        }
    }
    return $out
}

set L {}
dict for {c -} $corners {
    set f [open [file join $libdir thickhop__$c.lib]]; dict set L $c [group [read $f] $top]; close $f
}
set g [dict get $L tt_025C_3v30]
regexp {area : (\S+);} $g -> area
set f [open [file join $root build thickhop $top.mag]]; set mt [read $f]; close $f
regexp {FIXED_BBOX \S+ \S+ (\S+) (\S+)} $mt -> wx hy
set W [expr {$wx * 5}]; set H [expr {$hy * 5}]
set sz [file join $sizedir $cell.scale.txt]
set sizing "-"
if {[file exists $sz]} { set ch [open $sz]; set sizing [string trim [read $ch]]; close $ch }
set v [file join $root cells $cell.v]
set func "no logic function (physical cell)"
set pins {}
foreach {p body} [pins_of $g] {
    regexp {direction : (\w+)} $body -> d
    set cap "-"; regexp {\n      capacitance : (\S+);} $body -> cap
    set fn ""; regexp {function : "([^"]*)"} $body -> fn
    lappend pins [list $p $d $cap $fn]
}
set f [open $out.tmp w]
puts $f "# $top\n"
if {[file exists $v]} {
    set vt [read [set ch [open $v]]]; close $ch
    regexp {^//\s*([^\n]*)} $vt -> func
}
puts $f "**Function:** $func  "
puts $f "**Size:** [expr {$W / [dict get $T site_w]}] sites x 1 row = [format %.2f [expr {$W / 1000.0}]] um x [format %.2f [expr {$H / 1000.0}]] um (area $area um2), site `[dict get $T site_name]`  "
set sl [dict create sn 1 sp 1 ln [dict get $T lmin] lp [dict get $T lmin] stack none]
set scf [file join $sizedir $cell.scale]
if {[file exists $scf]} { set ch [open $scf]; set sl [string trim [read $ch]]; close $ch }
if {[llength $sup]} {
    puts $f "**Devices:** nfet_g5v0d10v5 / pfet_g5v0d10v5; the input stage on [join $sup ,] is thin oxide (nfet_01v8, pfet_01v8_hvt in an n-well island on [join $sup ,]); widths and lengths in cells/$cell.tcl, chosen by scripts/lsup_size.tcl  "
    puts $f "**Supplies:** [join $sup ,] (low, input side) on a met2 strip of the cell's own; VPWR (thick, output side) on the rails  "
} else {
puts $f "**Devices:** nfet_g5v0d10v5 w = max(0.42 um, [dict get $sl sn] x w_src), L = [format %.2f [expr {[dict get $sl ln] / 1000.0}]] um; pfet_g5v0d10v5 w = max(0.42 um, [dict get $sl sp] x w_src), L = [format %.2f [expr {[dict get $sl lp] / 1000.0}]] um[expr {[dict get $sl stack] eq "none" ? "" : "; every [dict get $sl stack]-channel device as two in series"}]  "
}
puts $f "**Sizing:** [lindex [split $sizing \n] 0]  "
puts $f "**Chosen:** [string trim [lindex [split $sizing \n] end]]\n"
puts $f "!\[layout\]([file tail $png])\n"
puts $f "## Pins\n\n| pin | direction | capacitance (pF, tt) | function |\n|---|---|---|---|"
foreach p $pins { lassign $p n d c fn; puts $f "| $n | $d | $c | $fn |" }
foreach p [concat {VPWR VGND VPB VNB} $sup] { if {[string first "pg_pin ($p)" $g] >= 0} { puts $f "| $p | power | - | - |" } }
set tms [timings $g]
if {[llength $tms]} {
    puts $f "\n## Timing at input slew 0.25 ns (20-80 %), load 5 fF (ns)\n"
    puts $f "| arc | type | [join [dict keys $corners] { rise / fall | }] rise / fall |"
    puts $f "|---|---|[string repeat ---| [dict size $corners]]"
    set i 0
    foreach tm $tms {
        lassign $tm pin rp tt ts wh
        set row "| $rp -> $pin[expr {$wh ne "" ? " ($wh)" : ""}] | $tt[expr {$ts ne "" ? " $ts" : ""}] |"
        dict for {c gc} $L {
            set t [lindex [lindex [timings $gc] $i] 5]
            if {[string first "cell_rise" $t] >= 0 || [string first "cell_fall" $t] >= 0} {
                set r [tval $t cell_rise $SI $LI]; set fl [tval $t cell_fall $SI $LI]
                append row " [expr {$r eq "" ? "-" : $r}] / [expr {$fl eq "" ? "-" : $fl}] |"
            } else {
                set r ""; set fl ""
                regexp {rise_constraint \(scalar\) \{\s*values \("([^"]*)"\)} $t -> r
                regexp {fall_constraint \(scalar\) \{\s*values \("([^"]*)"\)} $t -> fl
                append row " [expr {$r eq "" ? "-" : $r}] / [expr {$fl eq "" ? "-" : $fl}] |"
            }
        }
        puts $f $row
        incr i
    }
}
puts $f "\n## Leakage (pW) per input state, tt 3.3 V\n\n| state | 25 C | 125 C |\n|---|---|---|"
set g125 [dict get $L tt_125C_3v30]
set w25 [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);} $g]
set w125 [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);} $g125]
foreach {- w a} $w25 {- - b} $w125 { puts $f "| `$w` | $a | $b |" }
regexp {cell_leakage_power : (\S+);} $g -> m25; regexp {cell_leakage_power : (\S+);} $g125 -> m125
puts $f "| mean (cell_leakage_power) | $m25 | $m125 |"
puts $f "\nLeakage is the power drawn from VPWR and VPB together (and LVPWR for a level shifter) at the\nDC operating point of each state, ngspice gmin = $bench::gmin S; internal energy counts the same supplies."
puts $f "\n## Corners\n\n| corner | process | temperature | supply | LVPWR (level shifters) |\n|---|---|---|---|---|"
dict for {c v} $corners { lassign $v p t vv vl; puts $f "| $c | $p | $t C | $vv V | $vl V |" }
if {$extra ne ""} {
    set ch [open $extra]; set rt [read $ch]; close $ch
    puts $f "\n## Level-shifter benches (scripts/lsup_bench.tcl, extracted netlist)\n\n```\n[string trim $rt]\n```"
}
puts $f "\nViews: `lib/thickhop.lef`, `lib/thickhop__<corner>.lib`, `lib/thickhop.v`; layout `build/thickhop/$top.mag`."
close $f
file rename -force $out.tmp $out
