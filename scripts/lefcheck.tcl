# LEF pins against the built layout (Magic batch).
# env: TH_LEF (a LEF file: one cell's or the library's), TH_DIR (library dir with the .mag),
#      TH_WORK (scratch dir, default TH_DIR/lefchk)
# For every MACRO: every PORT RECT of every PIN must be fully covered by layout geometry
# on that layer (contacts that carry the layer count: an mcon is li1 and met1) which belongs
# to the net selected from the layout's label of that pin; every port of the layout must
# be a PIN.  Prints one line per cell, "<cell> ok" or "<cell> FAIL <reason>"; exits 1 on
# any failure (the lines are prefixed "lefcheck: " among Magic's messages and are also
# written to WORK/lefcheck.txt).  Layer names, aliases and contact residues come from Magic's tech file.
set lefpath [file normalize $env(TH_LEF)]
set dir [file normalize $env(TH_DIR)]
set work [file normalize [expr {[info exists env(TH_WORK)] ? $env(TH_WORK) : [file join $dir lefchk]}]]
file mkdir $work
# Magic writes the saved selections into the current directory: work there
cd $work

# --- tech file: canonical type names, contact residues, LEF layer -> Magic type ---
proc read_tech {path} {
    set f [open $path]; set txt [read $f]; close $f
    set canon [dict create]; set res [dict create]; set leflayer [dict create]
    set sec ""
    foreach line [split $txt \n] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        if {$sec eq ""} { set sec [lindex $line 0]; continue }
        if {$line eq "end"} { set sec ""; continue }
        switch -- $sec {
            types {
                set names [split [lindex $line 1] ,]
                foreach n $names { dict set canon $n [lindex $names 0] }
            }
            contact {
                if {[llength $line] >= 3} { dict set res [lindex $line 0] [lrange $line 1 end] }
            }
            lef {
                lassign $line kind mtype
                if {$kind in {routing masterslice cut}} {
                    foreach n [lrange $line 2 end] { dict set leflayer $n $mtype }
                }
            }
        }
    }
    set cres [dict create]
    dict for {c r} $res {
        if {[dict exists $canon $c]} {
            dict set cres [dict get $canon $c] [lmap x $r {expr {[dict exists $canon $x] ? [dict get $canon $x] : $x}}]
        }
    }
    set lmap [dict create]
    dict for {l m} $leflayer { if {[dict exists $canon $m]} { dict set lmap $l [dict get $canon $m] } }
    return [list $lmap $cres]
}
lassign [read_tech [tech filename]] LEFTYPE RESIDUES
# Magic types that carry a layer: the type itself and every contact with it as a residue
proc carriers {t} {
    global RESIDUES
    set out [list $t]
    dict for {c r} $RESIDUES { if {$t in $r} { lappend out $c } }
    return $out
}

# --- LEF: macro -> list of {pin layer x0 y0 x1 y1} (microns), plus unsupported shapes ---
proc read_lef {path} {
    set f [open $path]; set txt [read $f]; close $f
    set toks [regexp -all -inline {\S+} [string map {; " ; "} $txt]]
    set macros [dict create]
    set macro ""; set pin ""; set inport 0; set inobs 0; set layer ""
    set n [llength $toks]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $toks $i]
        if {$macro eq ""} {
            if {$t eq "MACRO"} {
                set macro [lindex $toks [incr i]]; dict set macros $macro {}
            } elseif {$t eq "SITE"} {
                set s [lindex $toks [incr i]]
                while {$i < $n && !([lindex $toks $i] eq "END" && [lindex $toks $i+1] eq $s)} { incr i }
                incr i
            }
            continue
        }
        switch -- $t {
            PIN   { if {!$inobs && $pin eq ""} { set pin [lindex $toks [incr i]]; dict lappend macros $macro [list $pin - 0 0 0 0] } }
            PORT  { set inport 1 }
            OBS   { set inobs 1 }
            LAYER { set layer [lindex $toks [incr i]] }
            RECT - POLYGON {
                if {$inport} {
                    set j [expr {$i + 1}]
                    if {[lindex $toks $j] eq "MASK"} { incr j 2 }
                    set k $j; while {[lindex $toks $k] ne ";"} { incr k }
                    set nums [lrange $toks $j [expr {$k - 1}]]
                    if {$t eq "POLYGON"} { dict lappend macros $macro [list $pin POLYGON {*}$nums]
                    } else { dict lappend macros $macro [list $pin $layer {*}$nums] }
                    set i $k
                }
            }
            END {
                set nx [lindex $toks $i+1]
                if {$inport} { set inport 0 } elseif {$inobs} { set inobs 0 } elseif {$pin ne "" && $nx eq $pin} {
                    set pin ""; incr i
                } elseif {$pin eq "" && $nx eq $macro} { set macro ""; incr i }
            }
        }
    }
    return $macros
}

# --- geometry: is rectangle r covered by the union of rects? (integers) ---
proc covered {r rects} {
    set todo [list $r]
    foreach s $rects {
        lassign $s sx0 sy0 sx1 sy1
        set next {}
        foreach p $todo {
            lassign $p x0 y0 x1 y1
            if {$sx1 <= $x0 || $sx0 >= $x1 || $sy1 <= $y0 || $sy0 >= $y1} { lappend next $p; continue }
            if {$sy0 > $y0} { lappend next [list $x0 $y0 $x1 $sy0] }
            if {$sy1 < $y1} { lappend next [list $x0 $sy1 $x1 $y1] }
            set my0 [expr {max($y0,$sy0)}]; set my1 [expr {min($y1,$sy1)}]
            if {$sx0 > $x0} { lappend next [list $x0 $my0 $sx0 $my1] }
            if {$sx1 < $x1} { lappend next [list $sx1 $my0 $x1 $my1] }
        }
        set todo $next
        if {$todo eq {}} { return 1 }
    }
    return [expr {$todo eq {}}]
}
# rects by type of a saved .mag -> dict type -> list of rects in nm
proc mag_rects {path} {
    set f [open $path]; set txt [read $f]; close $f
    set s [expr {[regexp {magscale 1 2} $txt] ? 5 : 10}]
    set d [dict create]; set t ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> t]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} { dict lappend d $t [list [expr {$a*$s}] [expr {$b*$s}] [expr {$c*$s}] [expr {$e*$s}]] }
    }
    return $d
}

file delete -force [file join $work lefcheck.txt]
if {[catch {
    addpath $dir
    units internal
    snap internal
    set nm [expr {round([cif scale out] * 1000)}]
    set macros [read_lef $lefpath]
    set bad 0
    set k 0
    set report {}
    foreach macro [lsort [dict keys $macros]] {
        set why ""
        set mag [file join $dir $macro.mag]
        if {![file exists $mag]} {
            set why "no layout $macro.mag in $dir"
        } else {
            # the layout's ports (top-level labels): name -> {layer x0 y0 x1 y1} ... in nm
            set f [open $mag]; set txt [read $f]; close $f
            set fscale [expr {[regexp {magscale 1 2} $txt] ? 5 : 10}]
            set labels [dict create]
            foreach {- l a b c e name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport } $txt] {
                dict lappend labels $name [list $l {*}[lmap v [list $a $b $c $e] {expr {$v * $fscale}}]]
            }
            load [file join $dir $macro]
            if {[box values] eq "0 0 0 0" && [property FIXED_BBOX] eq ""} { error "cannot load $mag" }
            set flat lefchk_flat_[incr k]
            flatten $flat
            set pins [dict create]
            foreach s [dict get $macros $macro] { dict lappend pins [lindex $s 0] [lrange $s 1 end] }
            foreach name [dict keys $labels] {
                if {![dict exists $pins $name]} { set why "port $name of the layout is no PIN"; break }
            }
            dict for {pin shapes} $pins {
                if {$why ne ""} break
                if {![dict exists $labels $pin]} { set why "pin $pin: no port label $pin in the layout"; break }
                # the net of every label of this pin, saved flat
                set net [dict create]
                foreach lb [dict get $labels $pin] {
                    lassign $lb l x0 y0 x1 y1
                    load $flat
                    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {$v / $nm}}]
                    select clear
                    select net $l
                    set sv lefchk_net_[incr k]
                    select save $sv
                    load $sv
                    save [file join $work $sv]
                    dict for {t rs} [mag_rects [file join $work $sv.mag]] {
                        if {$t eq "checkpaint"} continue
                        foreach r $rs { dict lappend net $t $r }
                    }
                }
                set nport 0
                foreach s [lrange $shapes 1 end] {
                    lassign $s layer a b c e
                    if {$layer eq "POLYGON"} { set why "pin $pin: POLYGON port shapes are not checked"; break }
                    incr nport
                    if {![dict exists $LEFTYPE $layer]} { set why "pin $pin: unknown LEF layer $layer"; break }
                    set r {}
                    foreach v [list $a $b $c $e] {
                        set u [expr {$v * 1000.0}]
                        if {abs($u - round($u)) > 1e-6} { set why "pin $pin: RECT $a $b $c $e off the nm grid"; break }
                        lappend r [expr {round($u)}]
                    }
                    if {$why ne ""} break
                    set have {}
                    foreach t [carriers [dict get $LEFTYPE $layer]] {
                        if {[dict exists $net $t]} { lappend have {*}[dict get $net $t] }
                    }
                    if {![covered $r $have]} {
                        set why "pin $pin: RECT $a $b $c $e on $layer is not covered by net $pin's $layer"
                        break
                    }
                }
                if {$why eq "" && $nport == 0} { set why "pin $pin has no PORT RECT" }
            }
        }
        if {$why eq ""} { lappend report "$macro ok" } else { lappend report "$macro FAIL $why"; incr bad }
    }
    if {[dict size $macros] == 0} { lappend report "no MACRO in $lefpath"; incr bad }
    set f [open [file join $work lefcheck.txt] w]; puts $f [join $report \n]; close $f
    foreach l $report { puts "lefcheck: $l" }
} err]} {
    puts "lefcheck: ERROR $err"
    exit 2
}
if {$bad} { exit 1 }
quit -noprompt
