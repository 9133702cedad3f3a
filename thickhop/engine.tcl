# thick-hop layout engine: one engine for every cell and both row templates.
#
# A cell source names devices, nets and column order only.  The engine reads the
# row template (templates/<name>.tcl, a dict of numbers), places Magic's sky130
# gencell devices column by column (n-channel in the lower half, p-channel in the
# upper half), draws poly gate bridges and contacts, rails, wells and taps, routes
# every net on a grid of li1 and met1 with a small maze router, and labels ports.
# All lengths are integer nanometres; Magic internal units are 5 nm.

namespace eval thickhop {
    variable T {}          ;# current row template
    variable R {}          ;# layer rules
    variable C {}          ;# current cell description
    variable shapes {}     ;# router view: {net layer x0 y0 x1 y1}
    variable mcons {}      ;# placed mcon centres {x y}
    variable paintq {}     ;# {layer x0 y0 x1 y1} to paint
    variable labels {}     ;# {name layer x0 y0 x1 y1 class use}
    # sizing chosen by scripts/size.tcl ({} = w_src and the template's lmin): a dict
    #   sn, sp  width scale of the n / p devices (w = max(wmin, s * w_src); 0 = wmin)
    #   ln, lp  gate length (nm) of the n / p devices
    #   stack   none, n or p: every thick device of that kind becomes two in series
    #           (same gate, same W and L), the second in a column of its own
    variable sizing {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc thickhop::fail {cell msg} {
    error "thickhop: cell '$cell': $msg" {} THICKHOP
}

proc thickhop::load_template {name} {
    variable root
    variable T
    variable R
    set f [file join $root templates $name.tcl]
    if {![file exists $f]} { error "thickhop: unknown template '$name'" }
    set T [source $f]
    set R [source [file join $root templates rules.tcl]]
    return $T
}

# ---------------------------------------------------------------- cell sources
# cell NAME ?-pins {..}? ?-columns {..}? ?-tap 1? ?-sites N?
#   column: {GATE DEVICE ?DEVICE?}; GATE is a net, or {N_GATE P_GATE} when the
#   column's two devices have different gates.
#   device: {n|p NAME NET_LEFT NET_RIGHT W_NM ?L_NM? ?-oxide thin? ?-well NET?}
#     -oxide thin: a device of the low domain; it keeps the template's thin-oxide
#       model (thin_devices) and is never retargeted to thick oxide.
#     -well NET: a p-channel device in an n-well island of its own, tied to NET
#       (drawn in the band of the row that clears every other n-well, see draw_cell).
#   -supplies {NET ..}: extra supply pins (e.g. LVPWR), brought out on met2.
#   -sites N: the cell is at least N sites wide (decaps, fills); no columns = no devices.
proc thickhop::cell {name args} {
    variable C
    set C [dict create name $name pins {} supplies {} columns {} tap 0 sites 0]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {$k ni {pins supplies columns tap sites}} { fail $name "unknown option -$k" }
        dict set C $k $v
    }
}

proc thickhop::read_cell {file} {
    variable C
    set C {}
    if {[catch {namespace eval ::thickhop [list source $file]} err]} {
        error "thickhop: cell source '$file' is malformed: $err"
    }
    if {$C eq ""} { error "thickhop: cell source '$file' defines no cell" }
    set name [dict get $C name]
    foreach col [dict get $C columns] {
        if {[llength $col] < 2} { fail $name "column '$col' needs a gate net and a device" }
        foreach d [lrange $col 1 end] {
            if {[llength $d] < 5} { fail $name "device '$d' needs {n|p NAME NET NET W}" }
            lassign $d k dn
            if {$k ni {n p}} { fail $name "device '$dn' has unknown kind '$k' (n or p)" }
            if {![string is integer -strict [lindex $d 4]]} {
                fail $name "device '$dn' width '[lindex $d 4]' is not an integer in nm"
            }
            lassign [dev_opts $name $d] l opts
            if {$l ne "" && ![string is integer -strict $l]} { fail $name "device '$dn' length '$l' is not an integer in nm" }
            dict for {o v} $opts {
                switch -- $o {
                    oxide { if {$v ni {thin thick}} { fail $name "device '$dn': unknown oxide '$v' (thin or thick)" } }
                    well  { if {$k ne "p"} { fail $name "device '$dn': only a p-channel device sits in an n-well island (-well)" } }
                    default { fail $name "device '$dn': unknown option -$o" }
                }
            }
        }
    }
    return $C
}

# A device's optional L (6th word) and its options after it: {L {opt value ..}}
proc thickhop::dev_opts {cell d} {
    set rest [lrange $d 5 end]
    set l ""
    if {[llength $rest] % 2} { set l [lindex $rest 0]; set rest [lrange $rest 1 end] }
    set opts {}
    foreach {o v} $rest {
        if {![string match -* $o]} { fail $cell "device '[lindex $d 1]': '$o' is not an option" }
        dict set opts [string range $o 1 end] $v
    }
    return [list $l $opts]
}

# Map the cell's devices onto the current template: model name, W, L.
# check_l 0 draws whatever L is asked (used only to build a planted fault).
proc thickhop::map_devices {{check_l 1}} {
    variable T
    variable C
    variable sizing
    set name [dict get $C name]
    foreach k {sn sp ln lp} { set sz($k) [expr {[dict exists $sizing $k] ? [dict get $sizing $k] : ""}] }
    stack_columns [expr {[dict exists $sizing stack] ? [dict get $sizing stack] : "none"}]
    set devs {}
    set ci 0
    foreach col [dict get $C columns] {
        # the gate is one net, or {n_gate p_gate} when the column's devices differ
        set gl [lindex $col 0]
        foreach d [lrange $col 1 end] {
            lassign $d k dn nl nr w
            lassign [dev_opts $name $d] l opts
            set oxide [expr {[dict exists $opts oxide] ? [dict get $opts oxide] : "thick"}]
            set well [expr {[dict exists $opts well] ? [dict get $opts well] : ""}]
            set src [expr {[dict exists $opts stackof] ? [dict get $opts stackof] : $dn}]
            set g [lindex $gl [expr {$k eq "p" && [llength $gl] > 1}]]
            # a thin-oxide device of the low domain keeps the thin model and its L
            set dkey [expr {$oxide eq "thin" && [dict exists $T thin_devices] ? "thin_devices" : "devices"}]
            set lmin [expr {$dkey eq "thin_devices" ? [dict get $T thin_lmin] : [dict get $T lmin]}]
            set model [dict get [dict get $T $dkey] [expr {$k eq "n" ? "nfet" : "pfet"}]]
            # L: the cell's own, else the sizing's choice for the kind, else the template minimum
            if {$l eq ""} { set l [expr {$sz(l$k) ne "" && $dkey eq "devices" ? $sz(l$k) : $lmin}] }
            # sizing: w = max(wmin, s * w_src) on a 10 nm grid; s = 0 puts the device at wmin
            if {$sz(s$k) ne "" && $dkey eq "devices"} { set w [expr {int(round($w * $sz(s$k) / 10.0)) * 10}] }
            set w [expr {max($w, [dict get $T wmin])}]
            if {$check_l && $l < $lmin} {
                fail $name "device $dn: $model at L = [format %.3f [expr {$l/1000.0}]] um is below the template's minimum L = [format %.3f [expr {$lmin/1000.0}]] um"
            }
            lappend devs [dict create kind $k name $dn gate $g left $nl right $nr w $w l $l model $model col $ci well $well oxide $oxide src $src]
        }
        incr ci
    }
    return [orient $devs]
}

# Stacking (sizing key stack = n or p): every thick device of that kind without an
# n-well island of its own, {k NAME L R W ..}, becomes {k NAME L st_NAME W ..} in its
# column and {k NAMES st_NAME R W .. -stackof NAME} in a new column right after it, on
# the same gate.  Done once per cell description (map_devices runs more than once).
proc thickhop::stack_columns {kind} {
    variable C
    if {$kind eq "none" || [dict exists $C stacked]} return
    if {$kind ni {n p}} { fail [dict get $C name] "unknown stack kind '$kind' (none, n or p)" }
    set cols {}
    foreach col [dict get $C columns] {
        set gl [lindex $col 0]
        set keep [list $gl]
        set extra {}
        foreach d [lrange $col 1 end] {
            lassign $d k dn nl nr w
            lassign [dev_opts [dict get $C name] $d] l opts
            if {$k ne $kind || [dict exists $opts oxide] && [dict get $opts oxide] eq "thin" || [dict exists $opts well]} { lappend keep $d; continue }
            set mid st_$dn
            lappend keep [lreplace $d 3 3 $mid]
            set g [lindex $gl [expr {$k eq "p" && [llength $gl] > 1}]]
            set e [lreplace $d 1 3 ${dn}S $mid $nr]
            lappend extra [list $g [concat $e [list -stackof $dn]]]
        }
        lappend cols $keep {*}$extra
    }
    dict set C columns $cols
    dict set C stacked $kind
}

# Diffusion order: each device may be flipped (its two diffusion nets swapped).
# Per kind, a Viterbi pass picks the orientations that put the most shared nets
# side by side between neighbouring devices (a shared signal net counts 2, a
# shared rail 1), so series nodes become short straps, not routes across the cell.
# The inner node of a stacked pair (st_NAME) always lies between its two halves
# (draw_cell merges their diffusions there).
proc thickhop::orient {devs} {
    foreach k {n p} {
        set idx {}
        set i 0
        foreach d $devs { if {[dict get $d kind] eq $k} { lappend idx $i }; incr i }
        if {![llength $idx]} continue
        # score(o) for the first device, then extend
        set best [list [list 0 {0}] [list 0 {1}]]
        set prevd [lindex $devs [lindex $idx 0]]
        foreach i [lrange $idx 1 end] {
            set d [lindex $devs $i]
            set nb {}
            foreach o {0 1} {
                set cur [expr {$o ? [dict get $d right] : [dict get $d left]}]
                set top ""
                foreach po {0 1} {
                    lassign [lindex $best $po] sc path
                    set pr [expr {$po ? [dict get $prevd left] : [dict get $prevd right]}]
                    set g [expr {$pr eq $cur ? ($cur in {VPWR VGND} ? 1 : 2) : 0}]
                    # a stacked pair always faces its inner node: it becomes one diffusion
                    if {$pr eq $cur && $cur eq "st_[dict get $d src]"} { set g 1000 }
                    if {$top eq "" || $sc + $g > [lindex $top 0]} { set top [list [expr {$sc + $g}] [concat $path $o]] }
                }
                lappend nb $top
            }
            set best $nb
            set prevd $d
        }
        set path [lindex [lsort -integer -decreasing -index 0 $best] 0 1]
        foreach i $idx o $path {
            if {$o} {
                set d [lindex $devs $i]
                set l [dict get $d left]
                dict set d left [dict get $d right]
                dict set d right $l
                lset devs $i $d
            }
        }
    }
    return $devs
}

# ---------------------------------------------------------------- geometry
proc thickhop::q {layer x0 y0 x1 y1} {
    variable paintq
    lappend paintq [list $layer $x0 $y0 $x1 $y1]
}
proc thickhop::add_shape {net layer x0 y0 x1 y1 {paint 1}} {
    variable shapes
    # paint: 1 draw it, 0 drawn elsewhere (gencell terminals), reserve: a
    # keep-out only (tagged with a 7th element)
    set sh [list $net $layer $x0 $y0 $x1 $y1]
    if {$paint eq "reserve"} { lappend sh reserve } elseif {$paint} { q $layer $x0 $y0 $x1 $y1 }
    lappend shapes $sh
    bin_add $sh
}
# Shapes are also kept in 1 um x-bins per layer, for the router's spacing checks.
proc thickhop::bin_add {sh} {
    variable bins
    lassign $sh n l a b c d
    for {set k [expr {$a / 1000}]} {$k <= $c / 1000} {incr k} { lappend bins($l,$k) $sh }
}
proc thickhop::rebin {} {
    variable bins
    variable shapes
    array unset bins
    foreach sh $shapes { bin_add $sh }
}
proc thickhop::i5 {v} { return [expr {int(round($v / 5.0))}] }
proc thickhop::snap5 {v} { return [expr {int(round($v / 5.0)) * 5}] }

# Read a saved gencell: rects per layer, in nm relative to the device origin.
proc thickhop::read_mag_rects {path} {
    set f [open $path]
    set txt [read $f]
    close $f
    set scale 10
    if {[regexp {magscale 1 2} $txt]} { set scale 5 }
    set layer ""
    set out [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $out
}

proc thickhop::bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    return [list [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]]
}

# Make (or reuse) the gencell of one device; return its geometry summary.
proc thickhop::device_cell {dev outdir} {
    variable gencache
    set key [list [dict get $dev model] [dict get $dev w] [dict get $dev l]]
    if {[info exists gencache($key)]} { return $gencache($key) }
    set gname [magic::gencell_makecell sky130::[dict get $dev model] \
        w [expr {[dict get $dev w]/1000.0}] l [expr {[dict get $dev l]/1000.0}] \
        nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]
    # keep gencells of different libraries apart
    # each cell keeps its gencells in a folder of its own, so cells build in parallel
    set path [file join $outdir gen_[dict get $::thickhop::C name] $gname]
    file mkdir [file dirname $path]
    load $gname
    cellname writeable $gname true
    save $path
    set g [read_mag_rects $path.mag]
    set diffs {}
    set cont {}
    set li {}
    set gate {}
    set poly {}
    dict for {ly rs} $g {
        switch -regexp -- $ly {
            {^(mv)?[np]diffc$}            { set cont [concat $cont $rs] }
            {^(mv)?[np]diff$}             { set diffs [concat $diffs $rs] }
            {^(mv)?[np]mos(hvt|lvt)?$}    { set gate [concat $gate $rs] }
            {^poly$}                      { set poly [concat $poly $rs] }
            {^locali$}                    { set li [concat $li $rs] }
        }
    }
    set cont [lsort -integer -index 0 $cont]
    if {[llength $cont] != 2} { error "thickhop: gencell $gname: expected 2 diffusion contacts, found [llength $cont]" }
    set terms {}
    foreach c $cont {
        set parts [list $c]
        foreach r $li {
            if {[lindex $r 0] >= [lindex $c 0] && [lindex $r 2] <= [lindex $c 2]} { lappend parts $r }
        }
        lappend terms [bbox $parts]
    }
    set nw {}
    if {[dict exists $g nwell]} { set nw [bbox [dict get $g nwell]] }
    set info [dict create cell $gname diff [bbox [concat $diffs $gate]] gate [bbox $gate] \
        poly [bbox $poly] sd $terms nwell $nw]
    set gencache($key) $info
    return $info
}

# ---------------------------------------------------------------- placement
proc thickhop::sites_for {nm} {
    variable T
    set s [dict get $T site_w]
    return [expr {int(ceil(double($nm) / $s))}]
}

# Place and route the current cell.  extra = routing sites added between columns,
# on average: a fraction spreads whole sites evenly (0.5 = one site every second gap).
proc thickhop::draw_cell {devs outdir extra} {
    variable T
    variable R
    variable C
    variable shapes {}
    variable bins
    array unset bins
    variable mcons {}
    variable cuts {}
    variable paintq {}
    variable labels {}
    set name [dict get $C name]
    set H  [dict get $T row_h]
    set S  [dict get $T site_w]
    set ds [dict get $T diff_s]
    set liw [dict get $R li_w]
    set lis [dict get $R li_s]
    set rl  [expr {[dict get $T rail_li_w] / 2}]

    # ---- geometry of each device's gencell, and its footprint per band.
    # A part is {band class lo hi} relative to the column centre: band "low" (n
    # devices and p devices in an n-well island) or "high" (p devices in the row's
    # n-well); class mv (thick oxide), thin, or island (lo/hi include the island's
    # n-well, which also holds its n-tap right of the device).
    set ncol [llength [dict get $C columns]]
    for {set i 0} {$i < $ncol} {incr i} { set colparts($i) {} }
    set gi {}
    foreach d $devs {
        set g [device_cell $d $outdir]
        lappend gi $g
        lassign [dict get $g diff] x0 - x1 -
        set c [dict get $d col]
        if {[dict get $d well] ne ""} {
            if {![dict exists $T lvwell_hvwell_s]} { fail $name "device [dict get $d name]: the [dict get $T name] row has no n-well islands (-well)" }
            set e [dict get $T lvwell_pdiff_enc]
            set part [list low island [expr {$x0 - $e}] [expr {$x1 + [dict get $T lvwell_tap_s] + [dict get $T tap_w] + [dict get $T lvwell_ntap_enc]}]]
        } else {
            set part [list [expr {[dict get $d kind] eq "n" ? "low" : "high"}] [expr {[dict get $d oxide] eq "thin" ? "thin" : "mv"}] $x0 $x1]
        }
        dict set d band [lindex $part 0]
        lset devs [lsearch -exact [lmap x $devs {dict get $x name}] [dict get $d name]] $d
        lappend colparts($c) $part
    }

    # ---- a stacked pair (sizing stack n|p) is one diffusion: the column of the second
    # half sits where its left terminal lies on the first half's right one (the inner
    # node st_NAME, one contact shared by both), not a diffusion spacing away.  Its
    # column holds that device only, so nothing of the other band sits between them.
    array unset merge
    foreach d $devs g $gi {
        if {[dict get $d src] eq [dict get $d name]} continue
        set c [dict get $d col]
        set od [lindex $devs [lsearch -exact [lmap x $devs {dict get $x name}] [dict get $d src]]]
        set mid st_[dict get $d src]
        if {[dict get $od col] != $c - 1 || [dict get $od right] ne $mid || [dict get $d left] ne $mid || [llength $colparts($c)] != 1} {
            fail $name "stacked device [dict get $d name]: its inner node $mid does not lie between the two halves"
        }
        lassign [dict get $g sd] s0 s1
        set merge($c) [expr {[lindex $s1 0] - [lindex $s0 0]}]
    }

    # ---- column centres on the column grid, every part clear of the parts placed
    # before it (gap_between: diffusion spacing; an island keeps its n-well away
    # from mv diffusion and from every HV n-well, the cell edges included); the
    # second half of a stacked pair at its first half's contact pitch
    set xc {}
    set placed {}
    set isl {}
    for {set i 0} {$i < $ncol} {incr i} {
        if {[info exists merge($i)]} {
            set x [expr {[lindex $xc end] + $merge($i)}]
            lappend xc $x
            foreach q $colparts($i) {
                lassign $q qb qc qlo qhi
                lappend placed [list $qb $qc [expr {$x + $qlo}] [expr {$x + $qhi}]]
            }
            continue
        }
        set want -1e9
        foreach q $colparts($i) {
            lassign $q qb qc qlo qhi
            set want [expr {max($want, $ds / 2.0 - $qlo)}]
            if {$qc eq "island"} { set want [expr {max($want, [dict get $T lvwell_hvwell_s] - $qlo)}] }
            foreach p $placed {
                set g [gap_between $p $q]
                if {$g ne ""} { set want [expr {max($want, [lindex $p 3] + $g - $qlo)}] }
            }
        }
        if {$i > 0} {
            set want [expr {$want + (int(floor($i * $extra)) - int(floor(($i - 1) * $extra))) * $S}]
        }
        # on the template's column grid (col_grid: a site centre, or with half a site
        # also a site edge), where the router's half-site grid columns run
        set cg [expr {[dict exists $T col_grid] ? [dict get $T col_grid] : $S}]
        set k [expr {int(ceil(($want - $S / 2.0) / $cg))}]
        set x [expr {$k * $cg + $S / 2}]
        lappend xc $x
        foreach q $colparts($i) {
            lassign $q qb qc qlo qhi
            lappend placed [list $qb $qc [expr {$x + $qlo}] [expr {$x + $qhi}]]
            if {$qc eq "island"} { lappend isl [expr {$x + $qlo}] [expr {$x + $qhi}] }
        }
    }
    set isl_rects {}
    set right [expr {$ds / 2.0}]
    foreach p $placed {
        set right [expr {max($right, [lindex $p 3] + $ds / 2.0)}]
        if {[lindex $p 1] eq "island"} { set right [expr {max($right, [lindex $p 3] + [dict get $T lvwell_hvwell_s])}] }
    }
    set W [expr {max([sites_for $right], [dict get $C sites]) * $S}]
    # latch-up: every diffusion must be in reach of the tap cells at the cell's ends
    if {$W > [dict get $T tap_span]} {
        fail $name "[expr {$W/1000.0}] um wide, more than the [expr {[dict get $T tap_span]/1000.0}] um a row may run between tap cells"
    }

    # ---- vertical plan
    set ybot [expr {$rl + $lis}]            ;# lowest li1 of a non-rail net
    set ytop [expr {$H - $rl - $lis}]
    set ndtop 0
    set pdbot $H
    set places {}
    foreach d $devs g $gi {
        set x [lindex $xc [dict get $d col]]
        lassign [dict get $g diff] dx0 dy0 dx1 dy1
        set sdb [lindex [bbox [dict get $g sd]] 1]
        set sdt [lindex [bbox [dict get $g sd]] 3]
        if {[dict get $d band] eq "low" && [dict get $d well] ne ""} {
            # an island device: as low as the island may reach.  Its n-well (the
            # gencell's, which the island covers, and the island's own enclosure)
            # starts lvwell_edge_s above the ground edge: clear of the mv diffusion
            # and taps of the mirrored row below, and of its islands
            set e [dict get $T lvwell_pdiff_enc]
            set bot [expr {$dy0 - $e}]
            if {[dict get $g nwell] ne ""} { set bot [expr {min($bot, [lindex [dict get $g nwell] 1])}] }
            set y [expr {max($ybot - $sdb, [dict get $T lvwell_edge_s] - $bot)}]
        } elseif {[dict get $d band] eq "low"} {
            set y [expr {$ybot - $sdb}]
            # a thin-oxide device of a thick row: its diffusion hvi_w + hvi_lvdiff_s above
            # the edge, so that the cell's HVI keeps a strip of legal width under it
            if {[dict get $d oxide] eq "thin" && [dict exists $T hvi_lvdiff_s]} {
                set y [expr {max($y, [dict get $T hvi_w] + [dict get $T hvi_lvdiff_s] - $dy0)}]
            }
            set ndtop [expr {max($ndtop, $y + $dy1)}]
        } else {
            set y [expr {$ytop - $sdt}]
            set pdbot [expr {min($pdbot, $y + $dy0)}]
        }
        lappend places [list $x $y]
    }
    # the n-well edge is a row constant, so that wells of abutting cells line up
    set ynw [dict get $T nwell_y]
    if {$ndtop + [dict get $T nwell_ndiff_s] > $ynw} {
        fail $name "n-channel devices too wide for the row: n-diff top [expr {$ndtop/1000.0}] um must stay [expr {[dict get $T nwell_ndiff_s]/1000.0}] um below the n-well edge at [expr {$ynw/1000.0}] um"
    }
    foreach d $devs g $gi p $places {
        set nw [dict get $g nwell]
        if {$nw ne "" && [dict get $d well] eq "" && [lindex $p 1] + [lindex $nw 1] < $ynw} {
            fail $name "device [dict get $d name]: its gencell n-well reaches [expr {([lindex $p 1] + [lindex $nw 1])/1000.0}] um, below the row's n-well edge at [expr {$ynw/1000.0}] um"
        }
    }
    if {$pdbot - [dict get $T nwell_pdiff_enc] < $ynw} {
        fail $name "p-channel devices too wide for the row: p-diff bottom [expr {$pdbot/1000.0}] um must stay [expr {[dict get $T nwell_pdiff_enc]/1000.0}] um above the n-well edge at [expr {$ynw/1000.0}] um"
    }
    set padlo [expr {$ndtop + [dict get $T licon_diff_s] + [dict get $R cut] / 2}]
    set padhi [expr {$pdbot - [dict get $T licon_diff_s] - [dict get $R cut] / 2}]

    # ---- rails, wells
    set mr [expr {[dict get $T rail_m1_w] / 2}]
    add_shape VGND m1 0 -$mr $W $mr
    add_shape VPWR m1 0 [expr {$H - $mr}] $W [expr {$H + $mr}]
    add_shape VGND li 0 -$rl $W $rl
    add_shape VPWR li 0 [expr {$H - $rl}] $W [expr {$H + $rl}]
    for {set x [expr {$S / 2}]} {$x < $W} {incr x $S} {
        foreach y [list 0 $H] { q mcon [expr {$x-85}] [expr {$y-85}] [expr {$x+85}] [expr {$y+85}]; lappend mcons [list $x $y] }
    }
    # a filler (a cell without devices) holds one dummy poly stripe per site where the
    # template asks for it (spacer_poly {width y0 y1}): poly density in the row, and a
    # fill of ours is never a rails-only copy of a kit fill of the same row
    if {![llength $devs] && [dict exists $T spacer_poly]} {
        lassign [dict get $T spacer_poly] pw py0 py1
        for {set x [expr {$S / 2}]} {$x < $W} {incr x $S} { q poly [expr {$x - $pw / 2}] $py0 [expr {$x + $pw / 2}] $py1 }
    }
    # the row's n-well, except around n-well islands; p-well marks all but the islands
    set nwx0 0
    set nwx1 $W
    set pwy [expr {$ynw - [dict get $T nwell_ndiff_s]}]
    if {![llength $isl]} { q pwell 0 0 $W $pwy }
    set vnb [list 0 0 $W $pwy]
    if {[llength $isl]} {
        set hs [dict get $T lvwell_hvwell_s]
        set i0 [lindex [lsort -integer $isl] 0]
        set i1 [lindex [lsort -integer $isl] end]
        foreach p $placed {
            if {[lindex $p 0] eq "high" && [lindex $p 3] < $i0} { fail $name "an n-well island must sit left of every p-channel device of the row" }
        }
        set nwx0 [expr {$i1 + $hs}]
        set px 0
        set isl_rects [draw_islands $name $devs $gi $places $H]
        foreach r [lsort -integer -index 0 $isl_rects] {
            lassign $r a - c
            if {$a > $px} { q pwell $px 0 $a $pwy; if {$px == 0} { set vnb [list 0 0 $a $pwy] } }
            set px $c
        }
        q pwell $px 0 $W $pwy
    }
    q nwell $nwx0 $ynw $nwx1 [expr {$H + [dict get $T nwell_ext]}]
    lappend labels [list VGND m1 0 -$mr $W $mr ground inout]
    lappend labels [list VPWR m1 0 [expr {$H - $mr}] $W [expr {$H + $mr}] power inout]
    lappend labels [list VPB nwell $nwx0 $ynw $nwx1 [expr {$H + [dict get $T nwell_ext]}] power inout]
    lappend labels [list VNB pwell {*}$vnb ground inout]

    # ---- thick-oxide marking (HVI): the whole cell, so that it meets its neighbours'
    # in any abutment, less a rectangle around each thin-oxide device: hvi_lv_s (0.7 um,
    # hvi.5) around an island's n-well, hvi_lvdiff_s around a thin diffusion
    # (thickhop::emit keeps it as THICKHOP_HVI, written as a mask hint: thickhop::hints)
    variable hvi_gaps {}
    if {[dict exists $T hvi_lv_s]} {
        foreach d $devs g $gi p $places {
            if {[dict get $d oxide] ne "thin"} continue
            lassign $p x y
            lassign [dict get $g diff] dx0 dy0 dx1 dy1
            if {[dict get $d well] ne ""} {
                set m [dict get $T hvi_lv_s]
                foreach r $isl_rects {
                    lassign $r a b c e
                    if {$a <= $x + $dx0 && $c >= $x + $dx1} { lappend hvi_gaps [list [expr {$a - $m}] [expr {$b - $m}] [expr {$c + $m}] [expr {$e + $m}]] }
                }
            } else {
                set m [dict get $T hvi_lvdiff_s]
                lappend hvi_gaps [list [expr {$x + $dx0 - $m}] [expr {$y + $dy0 - $m}] [expr {$x + $dx1 + $m}] [expr {$y + $dy1 + $m}]]
            }
        }
    }
    # ---- devices, gate poly and gate contacts
    set uses {}
    set colgates {}
    foreach d $devs g $gi p $places {
        lassign $p x y
        lappend uses [list [dict get $g cell] $x $y [dict get $d name]]
        lassign [dict get $g sd] s0 s1
        foreach r [list $s0 $s1] net [list [dict get $d left] [dict get $d right]] {
            lassign $r a b c e
            add_shape $net li [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$e}] 0
        }
        dict lappend colgates [dict get $d col] [list $d $g $x $y]
    }
    set padx [dict get $R poly_pad_x]
    set pady [dict get $R poly_pad_y]
    set lipy [dict get $R cut]
    dict for {ci lst} $colgates {
        set nd {}; set pd {}
        foreach e $lst { if {[dict get [lindex $e 0] band] eq "low"} { set nd $e } else { set pd $e } }
        set shared [expr {$nd ne "" && $pd ne "" && [dict get [lindex $nd 0] gate] eq [dict get [lindex $pd 0] gate]}]
        if {$shared} {
            # the contact sits low in the channel: the channel above it stays free
            # for li1 runs between columns
            set yc [snap5 [expr {$padlo + 2.5}]]
            draw_gate $name $nd $yc up
            draw_gate $name $pd $yc down
            gate_contact [dict get [lindex $nd 0] gate] [lindex $nd 2] $yc [expr {max([dict get [lindex $nd 0] l],[dict get [lindex $pd 0] l])}]
        } else {
            set ylo $padlo
            set yhi $padhi
            if {$nd ne "" && $pd ne ""} {
                if {$yhi - $ylo < $lipy + $lis} {
                    fail $name "column $ci: n and p gates on different nets need [expr {($lipy+$lis)/1000.0}] um between their contacts; the row leaves [expr {($yhi-$ylo)/1000.0}] um"
                }
            }
            if {$nd ne ""} {
                draw_gate $name $nd $ylo up
                gate_contact [dict get [lindex $nd 0] gate] [lindex $nd 2] $ylo [dict get [lindex $nd 0] l]
            }
            if {$pd ne ""} {
                draw_gate $name $pd $yhi down
                gate_contact [dict get [lindex $pd 0] gate] [lindex $pd 2] $yhi [dict get [lindex $pd 0] l]
            }
        }
    }

    # ---- route every net
    set nets [dict create]
    foreach s $shapes {
        set n [lindex $s 0]
        if {$n ni {VPWR VGND}} { dict set nets $n 1 }
    }
    if {[catch {route_all $name [dict keys $nets] [concat [dict get $C pins] [dict get $C supplies]] $W $H} err opts]} {
        if {[info exists ::env(TH_DEBUG)]} {
            # debugging aid: the partial routing as <debugdir>/<cell>_fail.gds
            emit ${name}_fail $W $H $uses
            gds write [file join $::env(TH_DEBUG) ${name}_fail_$extra.gds]
        }
        return -options $opts $err
    }
    supply_pins $W $H
    return [list $W $H $uses]
}

# Smallest x gap from placed part p to a new part q (both {band class x0 x1}).
proc thickhop::gap_between {p q} {
    variable T
    lassign $p pb pc
    lassign $q qb qc
    set ds [dict get $T diff_s]
    if {$pc eq "island" || $qc eq "island"} {
        set o [expr {$pc eq "island" ? $qc : $pc}]
        set ob [expr {$pc eq "island" ? $qb : $pb}]
        if {$o eq "island"} { return 0 }
        # the row's HV n-well (over every high-band part) stays lvwell_hvwell_s away
        if {$ob eq "high"} { return [expr {[dict get $T lvwell_hvwell_s] + [dict get $T nwell_pdiff_enc]}] }
        if {$o eq "mv"} { return [dict get $T lvwell_mvdiff_s] }
        return [dict get $T nwell_ndiff_s]
    }
    # columns never overlap, whatever their bands: gate poly and contacts of a
    # column run through the whole row
    return $ds
}

# Extra supply pins (-supplies, e.g. LVPWR) leave on met2, never on a shared rail:
# the router's access point (li1 on a track, with its met1 pad) gets an mcon, a
# via1 and a vertical met2 strip over the row's height, on the site column, which
# becomes the port.  A block's power grid reaches it from met3 (via2 anywhere on it).
proc thickhop::supply_pins {W H} {
    variable C
    variable T
    variable R
    variable labels
    set c [expr {[dict get $R cut] / 2}]
    foreach net [dict get $C supplies] {
        set i [lsearch -index 0 $labels $net]
        lassign [lindex $labels $i] - - x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        q mcon [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
        lassign [pad_rect $x $y via1_m1] a b cc d
        q m1 $a $b $cc $d
        set v [expr {[dict get $R via1_w] / 2}]
        q via1 [expr {$x-$v}] [expr {$y-$v}] [expr {$x+$v}] [expr {$y+$v}]
        set hw [expr {[dict get $R m2_pin_w] / 2}]
        set m [dict get $R m2_end]
        q m2 [expr {$x-$hw}] $m [expr {$x+$hw}] [expr {$H-$m}]
        lset labels $i [list $net m2 [expr {$x-$hw}] $m [expr {$x+$hw}] [expr {$H-$m}] power inout]
    }
}

# N-well islands: around each -well device an n-well of its own with an n-tap
# right of the device, strapped in li1 as a terminal of the island's net.  The
# island must clear the n-well of the mirrored row above (lvwell_hvwell_s).
proc thickhop::draw_islands {name devs gi places H} {
    variable T
    variable R
    set c [expr {[dict get $R cut] / 2}]
    set enc [dict get $T tap_enc]
    set tw [dict get $T tap_w]
    lassign [dict get $T lvwell_tap_layers] ntl ntcl
    set out {}
    foreach d $devs g $gi p $places {
        set net [dict get $d well]
        if {$net eq ""} continue
        lassign $p x y
        lassign [dict get $g diff] dx0 dy0 dx1 dy1
        set ym [expr {$y + ($dy0 + $dy1) / 2}]
        # the n-tap: contact centred on the device's diffusion, 0.12 um enclosure along y
        set tx0 [expr {$x + $dx1 + [dict get $T lvwell_tap_s]}]
        set tx1 [expr {$tx0 + $tw}]
        set txm [expr {($tx0 + $tx1) / 2}]
        set ty0 [expr {min($y + $dy0, $ym - $c - $enc)}]
        set ty1 [expr {max($y + $dy1, $ym + $c + $enc)}]
        q $ntl $tx0 $ty0 $tx1 $ty1
        q $ntcl [expr {$txm - $c}] [expr {$ym - $c}] [expr {$txm + $c}] [expr {$ym + $c}]
        add_shape $net li [expr {$txm - $c}] [expr {$ym - $c - 85}] [expr {$txm + $c}] [expr {$ym + $c + 85}]
        set e [dict get $T lvwell_pdiff_enc]
        set et [dict get $T lvwell_ntap_enc]
        set nx0 [expr {$x + $dx0 - $e}]
        set nx1 [expr {$tx1 + $et}]
        set ny0 [expr {min($y + $dy0 - $e, $ty0 - $et)}]
        set ny1 [expr {max($y + $dy1 + $e, $ty1 + $et)}]
        # the gencell draws an n-well of its own: the island covers it
        set gw [dict get $g nwell]
        if {$gw ne ""} {
            lassign $gw gx0 gy0 gx1 gy1
            set nx0 [expr {min($nx0, $x + $gx0)}]; set ny0 [expr {min($ny0, $y + $gy0)}]
            set nx1 [expr {max($nx1, $x + $gx1)}]; set ny1 [expr {max($ny1, $y + $gy1)}]
        }
        set lim [expr {$H - [dict get $T nwell_ext] - [dict get $T lvwell_hvwell_s]}]
        if {$ny0 < [dict get $T lvwell_edge_s]} {
            fail $name "device [dict get $d name]: its n-well island starts at [expr {$ny0/1000.0}] um; the mirrored row below needs it above [expr {[dict get $T lvwell_edge_s]/1000.0}] um"
        }
        if {$ny1 > $lim} {
            fail $name "device [dict get $d name]: its n-well island reaches [expr {$ny1/1000.0}] um; the mirrored row's n-well needs it below [expr {$lim/1000.0}] um"
        }
        q nwell $nx0 $ny0 $nx1 $ny1
        lappend out [list $nx0 $ny0 $nx1 $ny1]
    }
    return $out
}

proc thickhop::track_ys {} {
    variable T
    set ys {}
    for {set y [dict get $T track_y0]} {$y < [dict get $T row_h]} {incr y [dict get $T track_pitch]} { lappend ys $y }
    return $ys
}

# Poly from a device's gate end to the contact at yc.
proc thickhop::draw_gate {cell e yc dir} {
    lassign $e d g x y
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g poly] px0 py0 px1 py1
    if {$dir eq "up"} {
        q poly [expr {$x+$gx0}] [expr {$y+$py1}] [expr {$x+$gx1}] $yc
    } else {
        q poly [expr {$x+$gx0}] $yc [expr {$x+$gx1}] [expr {$y+$py0}]
    }
}

proc thickhop::gate_contact {net x yc l} {
    variable R
    set c [expr {[dict get $R cut] / 2}]
    set px [expr {max([dict get $R poly_pad_x], $l) / 2}]
    set py [expr {[dict get $R poly_pad_y] / 2}]
    set lx [expr {[dict get $R li_pad_x] / 2}]
    q poly [expr {$x-$px}] [expr {$yc-$py}] [expr {$x+$px}] [expr {$yc+$py}]
    q polycont [expr {$x-$c}] [expr {$yc-$c}] [expr {$x+$c}] [expr {$yc+$c}]
    variable cuts
    lappend cuts [list $x $yc]
    # li1 pad lies along the row: 0.08 um past the contact on its two short sides
    add_shape $net li [expr {$x-$lx}] [expr {$yc-$c}] [expr {$x+$lx}] [expr {$yc+$c}]
}
