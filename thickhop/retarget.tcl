# thick-hop retargeter: source cell -> thick cell.
# The layout is redrawn by the same engine on the thick template (map_devices
# chooses model, W and L and refuses L below the template minimum); the thick
# CDL is the hand-written source CDL with each device mapped the same way.
# Width rule (template key width_rule): w_thick = max(wmin, s_kind * w_src), L per kind
# from the sizing (thickhop::sizing), a stacked device as two in series.

proc thickhop::map_cdl {srccdl dstcdl} {
    variable T
    variable C
    set devs [map_devices]
    set name [dict get $C name]
    set f [open $srccdl]
    set lines [split [read $f] \n]
    close $f
    set src [source [file join $::thickhop::root templates src.tcl]]
    set out {}
    set seen {}
    set pairs {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> sub rest]} {
            set base [string range $sub [string length [dict get $src prefix]] end]
            if {$sub ne "[dict get $src prefix]$base" || $base ne $name} {
                fail $name "source CDL subckt '$sub' is not [dict get $src prefix]$name"
            }
            lappend out ".SUBCKT [dict get $T prefix]$name$rest"
        } elseif {[regexp -nocase {^\s*X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> dn d g s b model params]} {
            set i [lsearch -exact [lmap x $devs {dict get $x name}] $dn]
            if {$i < 0} { fail $name "CDL device X$dn is not in the cell source" }
            set dev [lindex $devs $i]
            set kind [expr {[dict get $dev kind] eq "n" ? "nfet" : "pfet"}]
            if {$model ne [dict get [dict get $src devices] $kind]} {
                fail $name "CDL device X$dn: unknown device '$model' (expected [dict get [dict get $src devices] $kind])"
            }
            lappend seen $dn
            set w [format %.3f [expr {[dict get $dev w] / 1000.0}]]
            set l [format %.3f [expr {[dict get $dev l] / 1000.0}]]
            # a stacked device (sizing stack n|p): two in series, drain side first
            set j [lsearch -exact [lmap x $devs {expr {[dict get $x src] eq $dn && [dict get $x name] ne $dn}}] 1]
            if {$j < 0} {
                lappend out "X$dn $d $g $s $b [dict get $dev model] w=$w l=$l"
            } else {
                set mid st_$dn
                lappend out "X$dn $d $g $mid $b [dict get $dev model] w=$w l=$l"
                lappend out "X[dict get [lindex $devs $j] name] $mid $g $s $b [dict get $dev model] w=$w l=$l"
                lappend pairs X$dn/X[dict get [lindex $devs $j] name]
            }
        } else {
            lappend out $line
        }
    }
    set nsrc [llength [lsearch -all -exact [lmap x $devs {expr {[dict get $x src] eq [dict get $x name]}}] 1]]
    if {[llength $seen] != $nsrc} {
        fail $name "source CDL has [llength $seen] devices, the cell source $nsrc"
    }
    set tmp $dstcdl.tmp
    set f [open $tmp w]
    puts $f "* [dict get $T prefix]$name: mapped by thick-hop from [file tail $srccdl] (never extracted)"
    # the stacked pairs, each a source device drawn as two in series (the device count
    # of scripts/check_cell.sh expects one more device per pair than the source has)
    if {[llength $pairs]} { puts $f "* stacked: $pairs" }
    puts -nonewline $f [join $out \n]
    close $f
    file rename -force $tmp $dstcdl
}
