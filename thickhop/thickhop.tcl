# thick-hop: build one cell at one row template inside Magic (sky130A).
#   source thickhop/thickhop.tcl
#   thickhop::build CELLFILE TEMPLATE OUTDIR ?-force?
# Writes OUTDIR/<prefix><cell>.mag and .gds (and the gencells it uses), and for
# the thick template the mapped CDL.  On any error nothing of the cell is left.

set _d [file dirname [file normalize [info script]]]
source [file join $_d engine.tcl]
source [file join $_d router.tcl]
source [file join $_d retarget.tcl]
source [file join $_d hints.tcl]
unset _d

proc thickhop::layer_name {L} {
    return [dict get {li locali m1 metal1 m2 metal2} $L]
}

proc thickhop::emit {top W H uses} {
    variable paintq
    variable labels
    variable T
    variable outdir_now
    variable C
    addpath $outdir_now
    addpath [file join $outdir_now gen_[dict get $C name]]
    cellname create $top
    load $top
    snap internal
    # contacts last: painting a routing layer over a contact would replace it
    set cuts {}
    set flat {}
    foreach p $paintq {
        if {[string match *cont* [lindex $p 0]] || [lindex $p 0] in {mcon via1}} { lappend cuts $p } else { lappend flat $p }
    }
    foreach p [concat $flat $cuts] {
        lassign $p L x0 y0 x1 y1
        if {$L in {li m1 m2}} { set L [layer_name $L] }
        box values [i5 $x0] [i5 $y0] [i5 $x1] [i5 $y1]
        paint $L
    }
    foreach u $uses {
        lassign $u g x y iname
        box values [i5 $x] [i5 $y] [i5 $x] [i5 $y]
        getcell $g child 0 0
        identify $iname
    }
    set idx 1
    foreach lb $labels {
        lassign $lb name L x0 y0 x1 y1 cls use
        if {$L in {li m1 m2}} { set L [layer_name $L] }
        box values [i5 $x0] [i5 $y0] [i5 $x1] [i5 $y1]
        label $name c $L
        port $name make $idx
        port $name class [expr {$cls eq "signal" ? [pin_dir $name] : "inout"}]
        port $name use [expr {$cls eq "signal" ? "signal" : $cls}]
        incr idx
    }
    box values 0 0 [i5 $W] [i5 $H]
    property FIXED_BBOX "0 0 [i5 $W] [i5 $H]"
    # a thick row marks the whole cell thick-oxide (HVI), less the rectangles the engine
    # keeps around thin-oxide parts (hvi_gaps), cut into rectangles by a sweep over x.
    # Kept in THICKHOP_HVI (internal units); thickhop::hints writes it as Magic's mask
    # hint before each gds write.
    variable hvi_gaps
    if {[dict exists $T hvi_lv_s]} {
        set gaps {}
        foreach g $hvi_gaps {
            lassign $g a b c e
            lappend gaps [list [expr {max(0, int($a))}] [expr {max(0, int($b))}] [expr {min($W, int(ceil($c)))}] [expr {min($H, int(ceil($e)))}]]
        }
        set xs [list 0 $W]
        foreach g $gaps { lappend xs [lindex $g 0] [lindex $g 2] }
        set xs [lsort -integer -unique $xs]
        set r {}
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            set cut {}
            foreach g $gaps { lassign $g a b c e; if {$a <= $xa && $c >= $xb} { lappend cut [list $b $e] } }
            set y 0
            foreach iv [lsort -integer -index 0 $cut] {
                lassign $iv b e
                if {$b > $y} { lappend r [i5 $xa] [i5 $y] [i5 $xb] [i5 $b] }
                set y [expr {max($y, $e)}]
            }
            if {$y < $H} { lappend r [i5 $xa] [i5 $y] [i5 $xb] [i5 $H] }
        }
        property THICKHOP_HVI $r
    }
}


# A signal pin on a device's source or drain is driven by the cell: output;
# a pin that only reaches gates is an input.
proc thickhop::pin_dir {pin} {
    variable C
    foreach col [dict get $C columns] {
        foreach d [lrange $col 1 end] {
            if {$pin in [lrange $d 2 3]} { return output }
        }
    }
    return input
}

# Port order: signal pins in the cell's order, then VGND VNB VPB VPWR.
proc thickhop::order_labels {pins} {
    variable labels
    set out {}
    variable C
    foreach p [concat $pins [dict get $C supplies] {VGND VNB VPB VPWR}] {
        set i [lsearch -index 0 $labels $p]
        if {$i < 0} { error "thickhop: pin $p was not drawn" }
        lappend out [lindex $labels $i]
    }
    set labels $out
}

# Substrate and n-well ties at column x: a p-tap on the ground rail and an
# n-tap under the power rail, each strapped to its rail in li1.
proc thickhop::tap_column {x} {
    variable T
    variable R
    set H [dict get $T row_h]
    set c [expr {[dict get $R cut] / 2}]
    set tw [expr {[dict get $T tap_w] / 2}]
    set enc [dict get $T tap_enc]
    set rl [expr {[dict get $T rail_li_w] / 2}]
    lassign [dict get $T tap_layers] - pt - ptc - nt - ntc
    set ext [dict get $T nwell_ext]
    set nwe [dict get $T nwell_pdiff_enc]
    if {$ext < $nwe} { fail tap "the n-well must extend [expr {$nwe/1000.0}] um past the row edge to enclose the n-tap" }
    # the n-tap reaches the row edge so that n-taps of mirrored rows merge; the p-tap
    # starts ptap_edge_s above the ground edge (0 = merged with the row below's; a row
    # that holds n-well islands keeps its taps clear of the islands of the row below)
    set py0 [expr {[dict exists $T ptap_edge_s] ? [dict get $T ptap_edge_s] : 0}]
    set py1 [expr {$py0 + 2*$enc + 2*$c}]
    q $pt [expr {$x-$tw}] $py0 [expr {$x+$tw}] $py1
    q $ptc [expr {$x-$c}] [expr {$py0+$enc}] [expr {$x+$c}] [expr {$py1-$enc}]
    add_shape VGND li [expr {$x-$c}] -$rl [expr {$x+$c}] [expr {$py1-$enc+80}]
    set ny0 [expr {$H - 2*$enc - 2*$c}]
    q $nt [expr {$x-$tw}] $ny0 [expr {$x+$tw}] $H
    q $ntc [expr {$x-$c}] [expr {$ny0+$enc}] [expr {$x+$c}] [expr {$H-$enc}]
    add_shape VPWR li [expr {$x-$c}] [expr {$ny0+$enc-80}] [expr {$x+$c}] [expr {$H+$rl}]
}

proc thickhop::draw_tap {} {
    variable T
    variable paintq {}
    variable labels {}
    variable shapes {}
    set H [dict get $T row_h]
    set S [dict get $T site_w]
    set W [expr {[dict get $T tap_sites] * $S}]
    set rl [expr {[dict get $T rail_li_w] / 2}]
    set mr [expr {[dict get $T rail_m1_w] / 2}]
    tap_column [expr {$W / 2}]
    q nwell 0 [dict get $T nwell_y] $W [expr {$H + [dict get $T nwell_ext]}]
    q li 0 -$rl $W $rl
    q li 0 [expr {$H-$rl}] $W [expr {$H+$rl}]
    q m1 0 -$mr $W $mr
    q m1 0 [expr {$H-$mr}] $W [expr {$H+$mr}]
    for {set xx [expr {$S/2}]} {$xx < $W} {incr xx $S} {
        foreach y [list 0 $H] { q mcon [expr {$xx-85}] [expr {$y-85}] [expr {$xx+85}] [expr {$y+85}] }
    }
    lappend labels [list VGND m1 0 -$mr $W $mr ground inout]
    lappend labels [list VPWR m1 0 [expr {$H-$mr}] $W [expr {$H+$mr}] power inout]
    return [list $W $H]
}

proc thickhop::build {cellfile tname outdir {force 0}} {
    variable built {}
    if {[catch {build_views $cellfile $tname $outdir $force} res opts]} {
        # leave no half-written view behind
        foreach f $built { file delete -force $f }
        return -options $opts $res
    }
    return $res
}

proc thickhop::build_views {cellfile tname outdir force} {
    variable built
    variable T
    variable C
    variable gencache
    array unset gencache
    load_template $tname
    read_cell $cellfile
    set name [dict get $C name]
    set top [dict get $T prefix]$name
    file mkdir $outdir
    variable outdir_now [file normalize $outdir]
    foreach ext {mag gds cdl} {
        file delete -force [file join $outdir $top.$ext]
        lappend built [file join $outdir $top.$ext]
    }
    # the cell's gencells start afresh: a stale extraction (.ext) of an older gencell
    # of the same name would be reused by the next `extract all`
    file delete -force [file join $outdir gen_$name]
    variable hvi_gaps {}
    if {[dict get $C tap]} {
        lassign [draw_tap] W H
        set uses {}
    } else {
        set devs [map_devices [expr {!$force}]]
        set res ""
        # widen in half-site steps (on average per gap) until the router succeeds
        foreach extra {0 0.5 1 1.5 2} {
            if {![catch {draw_cell $devs $outdir $extra} res opts]} break
            if {[dict get $opts -errorcode] ne "ROUTE"} { return -options $opts $res }
            if {$extra == 2} { fail $name "cannot route: $res" }
            puts "thickhop: $name: $res; widening to [expr {$extra + 0.5}] sites between columns"
        }
        lassign $res W H uses
        order_labels [dict get $C pins]
    }
    emit $top $W $H $uses
    # GDS first: saving under a path renames the cell to that path, and the GDS
    # structure must be named $top
    hints $top
    gds write [file join $outdir $top.gds]
    save [file join $outdir $top]
    return $top
}
