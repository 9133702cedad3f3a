# thick-hop cell router: a maze router on a non-uniform grid of li1 and met1.
#
# Grid lines: half-site columns, every terminal centre, the template's met1 tracks.
# A wire, node or via is legal when its rectangle keeps the layer's spacing to
# every shape of another net (rails, device terminals, gate contacts, earlier
# routes) and to the cell edge (half a spacing, so that cells abut).  Nets are
# routed one after another, each grown as a tree from its first terminal.
# Every signal pin also gets an access point: li1 on a site-centre column and a
# met1 track row with room for a router's via, which becomes the port.

proc thickhop::layer_w {L} {
    variable R
    return [dict get $R ${L}_w]
}
proc thickhop::layer_s {L} {
    variable R
    return [dict get $R ${L}_s]
}

# Is rectangle r on layer L clear of every other net's shape?
proc thickhop::clear {net L x0 y0 x1 y1} {
    variable shapes
    variable bound
    set s [layer_s $L]
    set e [expr {$s / 2}]
    if {$x0 < $e || $x1 > [dict get $bound W] - $e} { return 0 }
    if {$y0 < [dict get $bound ylo] || $y1 > [dict get $bound yhi]} { return 0 }
    variable bins
    for {set k [expr {($x0 - $s) / 1000}]} {$k <= ($x1 + $s) / 1000} {incr k} {
        if {![info exists bins($L,$k)]} continue
        foreach sh $bins($L,$k) {
            lassign $sh n l a b c d
            if {$n eq $net} continue
            if {$x0 - $s < $c && $a < $x1 + $s && $y0 - $s < $d && $b < $y1 + $s} { return 0 }
        }
    }
    # li1 over such a terminal of its own net (route_all: sdterms, terminals a little apart
    # in x: the n and p devices of a column at different gate lengths, a gate contact pad
    # beside them) must not overlap it at a corner by less than a wire width across: the
    # two concave corners of the union would lie closer than a wire width
    if {$L eq "li"} {
        variable sdterms
        foreach t $sdterms {
            lassign $t n a b c d
            if {$n ne $net || $x1 <= $a || $x0 >= $c || $y1 <= $b || $y0 >= $d} continue
            if {!($x0 <= $a && $x1 >= $c) && !($x0 >= $a && $x1 <= $c) &&
                !($y0 <= $b && $y1 >= $d) && !($y0 >= $b && $y1 <= $d) &&
                hypot(min($x1, $c) - max($x0, $a), min($y1, $d) - max($y0, $b)) < [layer_w li]} { return 0 }
        }
    }
    return 1
}

proc thickhop::node_rect {L x y} {
    set h [expr {[layer_w $L] / 2}]
    return [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]
}
# A met1 pad centred at (x, y): a pin pad (m1_pad_x/y), or with kind "via1" the
# landing of a supply's via1 (via1_m1_x/y).
proc thickhop::pad_rect {x y {kind m1_pad}} {
    variable R
    set hx [expr {[dict get $R ${kind}_x] / 2}]
    set hy [expr {[dict get $R ${kind}_y] / 2}]
    return [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]]
}
proc thickhop::seg_rect {L x0 y0 x1 y1} {
    set h [expr {[layer_w $L] / 2}]
    return [list [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]]
}

# Would a li1 square at (x, y) overlap a contact cut (gate contact or mcon)?
proc thickhop::on_cut {x y} {
    variable cuts
    variable mcons
    variable R
    set h [expr {[dict get $R li_w] / 2 + [dict get $R cut] / 2}]
    foreach m [concat $cuts $mcons] {
        lassign $m mx my
        if {abs($mx - $x) < $h && abs($my - $y) < $h} { return 1 }
    }
    return 0
}

proc thickhop::mcon_ok {net x y} {
    variable R
    variable mcons
    set d [expr {[dict get $R cut] + [dict get $R mcon_s]}]
    foreach m $mcons {
        lassign $m mx my
        if {$mx == $x && $my == $y} continue
        if {abs($mx - $x) < $d && abs($my - $y) < $d} { return 0 }
    }
    return 1
}

proc thickhop::via_ok {net x y} {
    if {![clear $net li {*}[node_rect li $x $y]]} { return 0 }
    if {![clear $net m1 {*}[pad_rect $x $y]]} { return 0 }
    return [mcon_ok $net $x $y]
}

proc thickhop::uniq_sorted {l} {
    return [lsort -integer -unique $l]
}

proc thickhop::route_all {cell nets pins W H} {
    variable T
    variable shapes
    variable bound
    variable R
    set S [dict get $T site_w]
    set rl [expr {[dict get $T rail_li_w] / 2}]
    set bound [dict create W $W ylo -$rl yhi [expr {$H + $rl}]]
    # ---- grid
    set xs {}
    for {set x [expr {$S / 2}]} {$x < $W} {incr x [expr {$S / 2}]} { lappend xs $x }
    # track rows and the rows halfway between them
    set ys [list 0 $H]
    foreach y [track_ys] { lappend ys $y [expr {$y + [dict get $T track_pitch] / 2}] }
    foreach sh $shapes {
        lassign $sh n l a b c d
        if {$l ne "li" || ($c - $a) > 2 * $S} continue
        lappend xs [expr {($a + $c) / 2}]
        lappend ys [expr {($b + $d) / 2}] [expr {$b + 85}] [expr {$d - 85}]
    }
    set xs [uniq_sorted [lmap v $xs {snap5 $v}]]
    # drop grid columns that would run a wire partly over a terminal: a wire
    # either lines up with a terminal or clears it (a partial overlap leaves
    # notches narrower than the li1 width)
    set tx {}
    set tsh {}
    foreach sh $shapes {
        lassign $sh n l a b c d
        if {$l eq "li" && ($c - $a) <= 2 * $S} { lappend tx [expr {($a + $c) / 2}]; lappend tsh [list $n $a $b $c $d] }
    }
    # the terminals (device terminals, gate contact pads, island taps) whose centre lies
    # less than a wire width from another's: their columns stay (below), and clear keeps
    # li1 from overlapping them at a corner (sdterms)
    variable sdterms {}
    foreach t $tx sh $tsh {
        foreach t2 $tx { if {$t2 != $t && abs($t2 - $t) < [dict get $R li_w]} { lappend sdterms $sh; break } }
    }
    # and add the columns that abut a terminal or clear it by one spacing
    set w [dict get $R li_w]
    foreach t $tx { lappend xs [expr {$t - $w}] [expr {$t + $w}] [expr {$t - 2 * $w}] [expr {$t + 2 * $w}] }
    set xs [uniq_sorted $xs]
    # A terminal's own centre column stays: the n and p devices of a column at different
    # gate lengths have terminals a little apart in x, and each needs its column (a wire
    # on it keeps its spacing to another net's terminal all the same: clear)
    set keep {}
    foreach x $xs {
        set ok 1
        if {$x ni $tx} {
            foreach t $tx { if {abs($x - $t) < [dict get $R li_w]} { set ok 0; break } }
        }
        if {$ok} { lappend keep $x }
    }
    set xs $keep
    set ys [uniq_sorted [lmap v $ys {snap5 $v}]]
    set ys [lmap v $ys {expr {$v >= 0 && $v <= $H ? $v : [continue]}}]

    # rail nets first (short drops), then the nets with most terminals
    set order {}
    foreach n $nets { lappend order [list $n [llength [terminals $n]]] }
    set order [lsort -integer -decreasing -index 1 $order]
    set order [concat VGND VPWR [lmap e $order {lindex $e 0}]]
    # A net that cannot be routed moves to the front and routing starts again
    # (rip-up of everything routed so far), a few times before giving up.
    variable mcons
    variable paintq
    variable labels
    set saved [list $shapes $mcons $paintq $labels]
    for {set try 0} {$try < 12} {incr try} {
        lassign $saved shapes mcons paintq labels
        rebin
        set failed ""
        # met1 over a terminal of a net still to be routed costs extra: that
        # terminal may need the spot for its own via
        variable pending
        set pending {}
        foreach n $order {
            foreach t [terminals $n] { lappend pending [list $n {*}$t] }
        }
        foreach n $order {
            set pending [lsearch -all -inline -not -index 0 $pending $n]
            if {[catch {route_net $cell $n $xs $ys [expr {$n in $pins}]} err opts]} {
                if {[dict get $opts -errorcode] ne "ROUTE"} { return -options $opts $err }
                set failed $n
                break
            }
        }
        if {$failed eq ""} { fill_slots; return }
        set i [lsearch $order $failed]
        if {$i <= 2} break
        set order [linsert [lreplace $order $i $i] 2 $failed]
    }
    error "thickhop: cell '$cell': cannot route net $failed" {} ROUTE
}

# Terminal shapes of one net (li1 rectangles); the rail counts as one terminal.
proc thickhop::terminals {net} {
    variable shapes
    set out {}
    foreach sh $shapes {
        lassign $sh n l a b c d
        if {$n eq $net && $l eq "li"} { lappend out [list $a $b $c $d] }
    }
    return $out
}

proc thickhop::route_net {cell net xs ys want_pin} {
    variable T
    variable R
    variable C
    variable shapes
    set supply [expr {$net in [dict get $C supplies]}]
    # (the inner node of a stacked pair: two terminals on one shared contact, one shape;
    # the order of the others is kept: the tree grows from the first)
    set terms {}
    foreach t [terminals $net] { if {$t ni $terms} { lappend terms $t } }
    set nx [llength $xs]
    set ny [llength $ys]
    # node sets of each terminal
    set tsets {}
    foreach t $terms {
        lassign $t a b c d
        set set {}
        for {set i 0} {$i < $nx} {incr i} {
            set x [lindex $xs $i]
            if {$x < $a || $x > $c} continue
            for {set j 0} {$j < $ny} {incr j} {
                set y [lindex $ys $j]
                if {$y < $b || $y > $d} continue
                lappend set "li,$i,$j"
            }
        }
        if {$set eq ""} { fail $cell "net $net: terminal $t has no grid point" }
        lappend tsets $set
    }
    if {[llength $tsets] == 1 && !$want_pin} return
    set pinset {}
    if {$want_pin} {
        set S [dict get $T site_w]
        set tys [track_ys]
        for {set i 0} {$i < $nx} {incr i} {
            set x [lindex $xs $i]
            if {($x - $S / 2) % $S != 0} continue
            for {set j 0} {$j < $ny} {incr j} {
                set y [lindex $ys $j]
                if {$y ni $tys} continue
                if {[clear $net li {*}[node_rect li $x $y]] && [clear $net m1 {*}[pad_rect $x $y]] && ![on_cut $x $y]} {
                    # a supply pin carries its own via1: a larger met1 pad and room for an mcon
                    if {$supply && !([clear $net m1 {*}[pad_rect $x $y via1_m1]] && [mcon_ok $net $x $y])} continue
                    lappend pinset "li,$i,$j"
                }
            }
        }
        if {$pinset eq ""} { error "thickhop: cell '$cell': net $net: no free pin access point on a track" {} ROUTE }
        lappend tsets $pinset
    }
    set tree [lindex $tsets 0]
    set todo [lrange $tsets 1 end]
    while {[llength $todo]} {
        # targets: union of remaining terminal sets
        set tgt [dict create]
        set k 0
        foreach ts $todo { foreach nd $ts { dict set tgt $nd $k }; incr k }
        set path [search $net $tree $tgt $xs $ys]
        if {$path eq ""} { error "thickhop: cell '$cell': cannot route net $net" {} ROUTE }
        set hit [dict get $tgt [lindex $path end]]
        set reached [lindex $todo $hit]
        if {$want_pin && $reached eq $pinset} {
            # a pin is a choice of access points: only the one reached joins the net
            set pinnode [lindex $path end]
            set reached {}
        }
        commit_path $net $path $xs $ys
        set tree [concat $tree $path $reached]
        set todo [lreplace $todo $hit $hit]
    }
    if {$want_pin} {
        if {![info exists pinnode]} {
            # the pin set was the seed terminal; pick its first node on the tree
            set pinnode [lindex $pinset 0]
        }
        lassign [split $pinnode ,] L i j
        set x [lindex $xs $i]
        set y [lindex $ys $j]
        variable labels
        add_shape $net m1 {*}[expr {$supply ? [pad_rect $x $y via1_m1] : [pad_rect $x $y]}] reserve
        if {$supply} { variable mcons; lappend mcons [list $x $y] }
        # the pin's li1 meets the minimum area on its own: two wire widths long
        set h [expr {[dict get $R li_w] / 2}]
        foreach r [list [list [expr {$x-$h}] [expr {$y-3*$h}] [expr {$x+$h}] [expr {$y+$h}]] \
                        [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+3*$h}]] \
                        [list [expr {$x-3*$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]] \
                        [list [expr {$x-$h}] [expr {$y-$h}] [expr {$x+3*$h}] [expr {$y+$h}]]] {
            if {[clear $net li {*}$r]} { add_shape $net li {*}$r; break }
        }
        lappend labels [list $net li {*}[node_rect li $x $y] signal pin]
    }
}

# A* from the tree to any target node.  The open list is kept sorted by
# estimated cost (lsearch -bisect); the estimate is the distance to the targets'
# bounding box, which never overestimates.
proc thickhop::search {net tree tgt xs ys} {
    set nx [llength $xs]
    set ny [llength $ys]
    set tx0 1e12; set ty0 1e12; set tx1 -1e12; set ty1 -1e12
    foreach nd [dict keys $tgt] {
        lassign [split $nd ,] L i j
        set x [lindex $xs $i]; set y [lindex $ys $j]
        set tx0 [expr {min($tx0,$x)}]; set tx1 [expr {max($tx1,$x)}]
        set ty0 [expr {min($ty0,$y)}]; set ty1 [expr {max($ty1,$y)}]
    }
    set dist [dict create]
    set prev [dict create]
    set open {}
    foreach nd $tree {
        dict set dist $nd 0
        lappend open [list 0 $nd]
    }
    set open [lsort -integer -index 0 $open]
    set done [dict create]
    set head 0
    while {$head < [llength $open]} {
        set best [lindex $open $head 1]
        incr head
        if {[dict exists $done $best]} continue
        dict set done $best 1
        set bc [dict get $dist $best]
        if {[dict exists $tgt $best]} {
            set path [list $best]
            while {[dict exists $prev $best]} { set best [dict get $prev $best]; set path [linsert $path 0 $best] }
            return $path
        }
        lassign [split $best ,] L i j
        set x [lindex $xs $i]
        set y [lindex $ys $j]
        set nbrs {}
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set i2 [expr {$i + $di}]
            set j2 [expr {$j + $dj}]
            if {$i2 < 0 || $j2 < 0 || $i2 >= $nx || $j2 >= $ny} continue
            lappend nbrs [list $L $i2 $j2 seg]
        }
        lappend nbrs [list [expr {$L eq "li" ? "m1" : "li"}] $i $j via]
        foreach nb $nbrs {
            lassign $nb L2 i2 j2 kind
            set nd2 "$L2,$i2,$j2"
            if {[dict exists $done $nd2]} continue
            set x2 [lindex $xs $i2]
            set y2 [lindex $ys $j2]
            if {$kind eq "via"} {
                set cost 700
            } else {
                set cost [expr {abs($x2-$x) + abs($y2-$y)}]
                if {$L2 eq "li" && $y2 == $y} { set cost [expr {3 * $cost}] }
                if {$L2 eq "m1"} { set cost [expr {$cost + [blocks_pending $net $x2 $y2]}] }
            }
            set nc [expr {$bc + $cost}]
            if {[dict exists $dist $nd2] && $nc >= [dict get $dist $nd2]} continue
            if {$kind eq "via"} {
                if {![via_ok $net $x $y]} continue
                # and clear of the vias earlier on this path (mcons only holds committed ones)
                if {![path_vias_ok $prev $best $x $y]} continue
            } elseif {![clear $net $L2 {*}[seg_rect $L2 $x $y $x2 $y2]]} continue
            dict set dist $nd2 $nc
            dict set prev $nd2 $best
            set h [expr {max(0, $tx0 - $x2, $x2 - $tx1) + max(0, $ty0 - $y2, $y2 - $ty1)}]
            set e [list [expr {$nc + $h}] $nd2]
            set at [lsearch -bisect -integer -index 0 [lrange $open $head end] [lindex $e 0]]
            set open [linsert $open [expr {$head + $at + 1}] $e]
        }
    }
    return ""
}

# The vias (layer changes) on the path that ends at node nd, walked back through prev:
# is a new via at (x, y) at least a cut and its spacing away from each (mcon.2)?
proc thickhop::path_vias_ok {prev nd x y} {
    variable R
    set d [expr {[dict get $R cut] + [dict get $R mcon_s]}]
    upvar 1 xs xs ys ys
    lassign [split $nd ,] L0 i0 j0
    while {[dict exists $prev $nd]} {
        set p [dict get $prev $nd]
        lassign [split $p ,] L1 i1 j1
        if {$L1 ne $L0} {
            set vx [lindex $xs $i1]; set vy [lindex $ys $j1]
            if {!($vx == $x && $vy == $y) && abs($vx - $x) < $d && abs($vy - $y) < $d} { return 0 }
        }
        lassign [list $p $L1 $i1 $j1] nd L0 i0 j0
    }
    return 1
}

proc thickhop::blocks_pending {net x y} {
    variable pending
    foreach t $pending {
        lassign $t n a b c d
        if {$n ne $net && $x > $a - 200 && $x < $c + 200 && $y > $b - 150 && $y < $d + 150} { return 3000 }
    }
    return 0
}

proc thickhop::commit_path {net path xs ys} {
    variable mcons
    variable R
    set c [expr {[dict get $R cut] / 2}]
    set prevL ""
    foreach nd $path {
        lassign [split $nd ,] L i j
        set x [lindex $xs $i]
        set y [lindex $ys $j]
        if {$prevL ne ""} {
            if {$prevL ne $L} {
                add_shape $net li {*}[node_rect li $x $y]
                add_shape $net m1 {*}[pad_rect $x $y]
                if {[list $x $y] ni $mcons} {
                    q mcon [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
                    lappend mcons [list $x $y]
                }
            } else {
                add_shape $net $L {*}[seg_rect $L $px $py $x $y]
            }
        } elseif {[llength $path] == 1} {
            add_shape $net $L {*}[node_rect $L $x $y]
        }
        set prevL $L
        set px $x
        set py $y
    }
}

# Does one shape of the list already cover the whole gap (x0,y0)-(x1,y1)?
proc thickhop::covered {rs x0 y0 x1 y1} {
    foreach r $rs {
        lassign $r a b c d
        if {$a <= $x0 && $c >= $x1 && $b <= $y0 && $d >= $y1} { return 1 }
    }
    return 0
}

proc thickhop::widen {lo hi w min max} {
    if {$hi - $lo >= $w} { return [list $lo $hi] }
    set m [expr {($lo + $hi) / 2}]
    set lo [expr {max($min, $m - $w / 2)}]
    set hi [expr {min($max, $lo + $w)}]
    set lo [expr {min($lo, $hi - $w)}]
    return [list $lo $hi]
}

# A fill [f0, f1] across a gap between two shapes of a net, whose extents along the gap's
# edges (all the net's shapes along each edge, merged) are [lo0, hi0] and [lo1, hi1]: where
# the fill ends inside a shape's extent and runs past it at the other end, it attaches to
# that shape over less than a wire width.  When that happens on both sides (a Z: the
# two overlap by less than a wire width, offset), the neck is too narrow.
proc thickhop::neck {f0 f1 lo0 hi0 lo1 hi1 w} {
    set n 0
    foreach {lo hi} [list $lo0 $hi0 $lo1 $hi1] {
        if {($f0 < $lo && $f1 < $hi && $f1 - $lo < $w) || ($f1 > $hi && $f0 > $lo && $hi - $f0 < $w)} { incr n }
    }
    return [expr {$n == 2}]
}
# The extent along a gap's edge of the net's shapes there: the merged intervals of the
# shapes rs that reach the edge line e from one side (side -1: they lie below/left of e,
# +1: above/right), the one that holds [lo, hi].  axis y: the edge runs along y at x = e.
proc thickhop::edge_extent {rs axis e side lo hi} {
    set iv {}
    foreach r $rs {
        lassign $r a b c d
        if {$axis ne "y"} { lassign [list $b $a $d $c] a b c d }
        if {($side < 0 && $a < $e && $c >= $e) || ($side > 0 && $a <= $e && $c > $e)} { lappend iv [list $b $d] }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach v $iv {
            lassign $v b d
            if {$b <= $hi && $d >= $lo && ($b < $lo || $d > $hi)} { set lo [expr {min($lo, $b)}]; set hi [expr {max($hi, $d)}]; set changed 1 }
        }
    }
    return [list $lo $hi]
}
# ... then one of the two shapes grows along the gap's edge (a wire width of it, or less
# where it is narrower) until the two overlap by a wire width, and the fill spans just
# that overlap: the higher shape down to the lower one's top less a wire width, or the
# lower one up to the higher one's bottom plus a wire width.  Shapes are given as
# {v0 u0 v1 u1}: v across the gap [g0, g1], u along it; returns the candidates, each a
# list of such rectangles.
proc thickhop::neck_patches {s0 s1 g0 g1 w} {
    if {[lindex $s0 1] > [lindex $s1 1]} { set up $s0; set dn $s1 } else { set up $s1; set dn $s0 }
    lassign $up uv0 uu0 uv1 uu1
    lassign $dn dv0 du0 dv1 du1
    # the v-extent of a grown piece: the wire width next to the gap, on its shape's side
    set side [list apply {{v0 v1 g0 g1 w} {
        if {$v1 <= $g0} { return [list [expr {max($v0, $g0 - $w)}] $g0] }
        return [list $g1 [expr {min($v1, $g1 + $w)}]]
    }}]
    set out {}
    if {$du1 - $w >= $du0} {
        lassign [{*}$side $uv0 $uv1 $g0 $g1 $w] e0 e1
        lappend out [list [list $e0 [expr {$du1 - $w}] $e1 $uu0] [list $g0 [expr {$du1 - $w}] $g1 $du1]]
    }
    if {$uu0 + $w <= $uu1} {
        lassign [{*}$side $dv0 $dv1 $g0 $g1 $w] e0 e1
        lappend out [list [list $e0 $du1 $e1 [expr {$uu0 + $w}]] [list $g0 $uu0 $g1 [expr {$uu0 + $w}]]]
    }
    return $out
}

# Close gaps narrower than the spacing rule between two shapes of one net.
proc thickhop::fill_slots {} {
    variable shapes
    foreach L {li m1} {
        set s [layer_s $L]
        set byn [dict create]
        foreach sh $shapes {
            lassign $sh n l a b c d
            # a pin's reserved via pad is a keep-out, not geometry
            if {$l eq $L && [llength $sh] == 6} { dict lappend byn $n [list $a $b $c $d] }
        }
        dict for {n rs} $byn {
            set k [llength $rs]
            for {set p 0} {$p < $k} {incr p} {
                lassign [lindex $rs $p] a0 b0 c0 d0
                for {set r [expr {$p+1}]} {$r < $k} {incr r} {
                    lassign [lindex $rs $r] a1 b1 c1 d1
                    # horizontal gap with vertical overlap
                    set oy0 [expr {max($b0,$b1)}]; set oy1 [expr {min($d0,$d1)}]
                    set ox0 [expr {max($a0,$a1)}]; set ox1 [expr {min($c0,$c1)}]
                    # a fill is at least one wire wide, grown inside the two shapes' extent
                    set w [layer_w $L]
                    if {$oy1 > $oy0} {
                        set g0 [expr {min($c0,$c1)}]; set g1 [expr {max($a0,$a1)}]
                        if {$g1 > $g0 && $g1 - $g0 < $s && ![covered $rs $g0 $oy0 $g1 $oy1]} {
                            lassign [widen $oy0 $oy1 $w [expr {min($b0,$b1)}] [expr {max($d0,$d1)}]] f0 f1
                            set fr [list [list $g0 $f0 $g1 $f1]]
                            # a neck: one shape grown along the gap instead, where it keeps clear
                            # (each shape's extent along its gap edge, with the net's other shapes there)
                            set s0 [expr {$c0 <= $a1 ? -1 : 1}]
                            lassign [edge_extent $rs y [expr {$s0 < 0 ? $g0 : $g1}] $s0 $b0 $d0] e0 e1
                            lassign [edge_extent $rs y [expr {$s0 < 0 ? $g1 : $g0}] [expr {-$s0}] $b1 $d1] e2 e3
                            if {[neck $f0 $f1 $e0 $e1 $e2 $e3 $w]} {
                                foreach cand [neck_patches [list $a0 $b0 $c0 $d0] [list $a1 $b1 $c1 $d1] $g0 $g1 $w] {
                                    set ok 1
                                    foreach q $cand { if {![clear $n $L {*}$q]} { set ok 0 } }
                                    if {$ok} { set fr $cand; break }
                                }
                            }
                            foreach q $fr { add_shape $n $L {*}$q }
                        }
                    }
                    if {$ox1 > $ox0} {
                        set g0 [expr {min($d0,$d1)}]; set g1 [expr {max($b0,$b1)}]
                        if {$g1 > $g0 && $g1 - $g0 < $s && ![covered $rs $ox0 $g0 $ox1 $g1]} {
                            lassign [widen $ox0 $ox1 $w [expr {min($a0,$a1)}] [expr {max($c0,$c1)}]] f0 f1
                            set fr [list [list $f0 $g0 $f1 $g1]]
                            set s0 [expr {$d0 <= $b1 ? -1 : 1}]
                            lassign [edge_extent $rs x [expr {$s0 < 0 ? $g0 : $g1}] $s0 $a0 $c0] e0 e1
                            lassign [edge_extent $rs x [expr {$s0 < 0 ? $g1 : $g0}] [expr {-$s0}] $a1 $c1] e2 e3
                            if {[neck $f0 $f1 $e0 $e1 $e2 $e3 $w]} {
                                foreach cand [neck_patches [list $b0 $a0 $d0 $c0] [list $b1 $a1 $d1 $c1] $g0 $g1 $w] {
                                    set ok 1
                                    set cand [lmap q $cand { lassign $q v0 u0 v1 u1; list $u0 $v0 $u1 $v1 }]
                                    foreach q $cand { if {![clear $n $L {*}$q]} { set ok 0 } }
                                    if {$ok} { set fr $cand; break }
                                }
                            }
                            foreach q $fr { add_shape $n $L {*}$q }
                        }
                    }
                }
            }
        }
    }
}
