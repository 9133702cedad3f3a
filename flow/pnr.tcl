# Plain OpenROAD place-and-route of one thickhop block (issue 6).
# openroad -exit flow/pnr.tcl    env: BLOCK OUT (dir, holds $BLOCK.syn.v) UTIL (percent)
# Platform: the kit's sky130_fd_sc_hd tech LEF (layers, vias only; its site unithd is
# not used) + lib/thickhop.lef.  Our site thickhop_site 0.48 x 4.07 um.
set block $::env(BLOCK)
set out   $::env(OUT)
set util  [expr {[info exists ::env(UTIL)] ? $::env(UTIL) : 40}]
set lib   $::env(LIB_TT)
set tlef  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set P thickhop__

set ::t0 [clock milliseconds]
proc step {msg} { puts [format "PNR-STEP %6.1f s  %s" [expr {([clock milliseconds] - $::t0) / 1000.0}] $msg] }
set_thread_count [expr {[info exists ::env(PNR_THREADS)] ? $::env(PNR_THREADS) : 1}]

read_lef $tlef
read_lef $::env(THICK_LEF)
read_liberty $lib
read_verilog $out/$block.syn.v
link_design $block

set db [ord::get_db]
set block_db [[$db getChip] getBlock]
set dbu [$block_db getDefUnits]
proc um {x} { return [expr {round($x * $::dbu)}] }

# ---------------------------------------------------------------- floorplan
set site_w 0.48 ; set row_h 4.07
set area 0.0
set nls 0
foreach inst [$block_db getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
    if {[$m getName] eq "${P}lsup_1"} { incr nls }
}
set target [expr {$area / ($util / 100.0)}]
set rows [expr {max(int(ceil(sqrt($target) / $row_h)), 4)}]
# an even row count: the top row is mirrored (MX), its VGND edge is the core's top edge
if {$rows % 2} { incr rows }
if {$nls > $rows} { error "$nls thickhop__lsup_1 but only $rows rows: one shifter per row in the LVPWR column" }
set sites [expr {int(ceil($target / ($rows * $row_h) / $site_w))}]
# taps (2 sites) at both row ends and a tap pitch that leaves the template's tap span
# (tap_span, 29 um: the engine refuses a cell wider) between two taps: 60 free sites
# (28.8 um), a pitch of 62 sites; a row is 62 k + 2 sites, at least two spans.  (58 sites,
# 56 free, was the pitch while no cell passed 52 sites; dfrtp_1 at L 0.75 / 0.6 um is 57.)
set T [source [file join [file dirname [file dirname [file normalize [info script]]]] templates thick.tcl]]
set tap_sites 2
set tap_pitch [expr {int([dict get $T tap_span] / round($site_w * 1000)) + $tap_sites}]
set k [expr {max(2, int(ceil(($sites - 2) / double($tap_pitch))))}]
set sites [expr {$k * $tap_pitch + 2}]
# margins: x 10 sites (4.8 um), y one row height (4.07 um = 11 met1 tracks), so every
# track grid below stays aligned with the cells' pin tracks
set mx [expr {10 * $site_w}] ; set my $row_h
set cw [expr {$sites * $site_w}] ; set ch [expr {$rows * $row_h}]
set dw [expr {$cw + 2 * $mx}] ; set dh [expr {$ch + 2 * $my}]
step "floorplan: std-cell area [format %.1f $area] um2, util target $util %, $rows rows x $sites sites, die [format %.2f $dw] x [format %.2f $dh] um"
initialize_floorplan -site thickhop_site -die_area "0 0 $dw $dh" \
    -core_area "$mx $my [expr {$mx + $cw}] [expr {$my + $ch}]"

# tracks: met1 horizontal on the cells' pin tracks (y = row + 0.185 + k 0.37, 11 a row;
# rows are 11 pitches tall so one grid from y = 0.185 serves every row, mirrored or not);
# li1 / met2 vertical on site centres (x = 0.24 + k 0.48); met3 0.74, met4 0.96, met5 3.4
make_tracks li1  -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.37 -y_pitch 0.74
make_tracks met4 -x_offset 0.48 -x_pitch 0.96 -y_offset 0.37 -y_pitch 0.74
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40


# ---------------------------------------------------------------- taps
# Our own insertion instead of `tapcell`: tapcell's checkerboard puts a tap every 28 um
# in alternate rows at alternate offsets and none at row ends (a row start was 27.8 um
# from its row's nearest tap).  Here every row gets a tap at its start, every 58 sites
# and at its end, fixed, exactly the rule of the abutment array (scripts/array.tcl).
step "taps"
set tapm [$db findMaster ${P}tap]
set ntap 0
set rowlist {}
foreach row [$block_db getRows] {
    lassign [$row getOrigin] rx ry
    lappend rowlist [list $ry $rx [$row getOrient] [$row getSiteCount]]
}
set rowlist [lsort -integer -index 0 $rowlist]
set swd [um $site_w]
foreach r $rowlist {
    lassign $r ry rx orient nsite
    for {set s 0} {$s <= $nsite - 2} {incr s $tap_pitch} {
        set inst [odb::dbInst_create $block_db $tapm TAP_[incr ntap]]
        $inst setOrient $orient
        $inst setLocation [expr {$rx + $s * $swd}] $ry
        $inst setPlacementStatus FIRM
    }
}
step "taps: $ntap thickhop__tap, pitch $tap_pitch sites, rows [llength $rowlist]"

# ---------------------------------------------------------------- level shifters
# All thickhop__lsup_1 sit in one column (right after the first tap), one per row from
# row 0 up, fixed, so their LVPWR met2 strips (x = 7.29-7.59 um in the cell, y 0.30-3.77
# um in R0 and MX alike) line up under one met2 stripe.  Stacked shifters abut at both
# rails: the cell keeps its LVPWR island 0.64 um clear of the ground edge, and the
# library's abutment array checks an island over a tap and over another island.
set lsx [expr {[lindex $rowlist 0 1] + 2 * $swd}]
set lsrows {}
for {set i 0} {$i < $nls} {incr i} { lappend lsrows $i }
set lsi 0
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block_db getInsts]] {
    if {[[$inst getMaster] getName] ne "${P}lsup_1"} continue
    set ri [lindex $lsrows $lsi]
    lassign [lindex $rowlist $ri] ry rx orient
    $inst setOrient $orient
    $inst setLocation $lsx $ry
    $inst setPlacementStatus FIRM
    incr lsi
    set lv_row $ri
}
set nlsup $lsi

# ---------------------------------------------------------------- power
step "pdn"
add_global_connection -net VPWR  -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR  -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND  -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND  -inst_pattern .* -pin_pattern {^VNB$}
if {$nlsup > 0} {
    add_global_connection -net LVPWR -inst_pattern .* -pin_pattern {^LVPWR$} -power
}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# met4 straps: one VPWR/VGND pair per tap span, clear of the LVPWR column
add_pdn_stripe -grid grid -layer met4 -width 1.6 -spacing 4.0 -pitch [expr {$tap_pitch * $site_w}] \
    -offset [expr {29 * $site_w}] -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# ---------------------------------------------------------------- pins, placement
step "io pins"
set excl {}
if {$nlsup > 0} {
    set lvc [expr {($lsx + [um 7.44]) / double($dbu)}]
    set excl [list -exclude bottom:[expr {int($lvc - 3)}]-[expr {int($lvc + 3)}]]
}
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 5 -min_distance 2 {*}$excl

# decoupling: one thickhop__decap_4 per row, placed by the placer like a logic cell
set decm [$db findMaster ${P}decap_4]
set ndec [llength $rowlist]
for {set i 1} {$i <= $ndec} {incr i} { odb::dbInst_create $block_db $decm DECAP_$i }
global_connect
step "decap: $ndec thickhop__decap_4"

step "global placement"
global_placement -density [expr {min(0.9, $util / 100.0 + 0.2)}] -pad_left 0 -pad_right 0
step "detailed placement"
detailed_placement
# (no optimize_mirroring: each mirrored orientation of a cell is a new pin-access pattern;
#  incdec_1 takes ~19 s per pattern in TritonRoute pin access)
check_placement -verbose

# ---------------------------------------------------------------- fill
# fill_4 / fill_2 / fill_1 in every gap left (before routing: the router sees every cell)
step "filler"
global_connect
filler_placement -prefix FILLER_ [list ${P}fill_4 ${P}fill_2 ${P}fill_1]
global_connect
check_placement -verbose

# ---------------------------------------------------------------- LVPWR (after placement:
# the placer checks would count the stripe as a blockage over the shifters)
if {$nlsup > 0} {
    # LVPWR: its own special net on met2, never on a shared rail
    set lvnet [$block_db findNet LVPWR]
    $lvnet setSpecial
    $lvnet setSigType POWER
    set m2 [[$db getTech] findLayer met2]
    set sx0 [expr {$lsx + [um 7.29]}] ; set sx1 [expr {$lsx + [um 7.59]}]
    # top of the last shifter's strip: R0 row: ry + 3.77; MX row: ry + 4.07 - 0.30
    lassign [lindex $rowlist $lv_row] ry rx orient
    # top of the uppermost shifter's strip: ry + 3.77 um in an R0 row, ry + 4.07 - 0.30 in MX
    set ytop [expr {$ry + [um 3.77]}]
    set sw [odb::dbSWire_create $lvnet ROUTED]
    odb::dbSBox_create $sw $m2 $sx0 0 $sx1 $ytop STRIPE
    set bt [odb::dbBTerm_create $lvnet LVPWR]
    $bt setIoType INOUT
    $bt setSigType POWER
    set bp [odb::dbBPin_create $bt]
    $bp setPlacementStatus FIRM
    odb::dbBox_create $bp $m2 $sx0 0 $sx1 [um 1.0]
    step "LVPWR: met2 stripe x [expr {$sx0/double($dbu)}]-[expr {$sx1/double($dbu)}] um, y 0-[expr {$ytop/double($dbu)}] um over $nlsup lsup_1"
    # the power grid's via stacks (met2 pads on the rails) must stay clear of the column
    foreach n {VPWR VGND} {
        foreach w [[$block_db findNet $n] getSWires] {
            foreach b [$w getWires] {
                if {[$b xMax] > $sx0 - [um 1.0] && [$b xMin] < $sx1 + [um 1.0] && [$b yMin] < $ytop
                    && ([$b isVia] || [[$b getTechLayer] getName] eq "met2")} {
                    error "power grid shape of $n at [$b xMin] [$b yMin] meets the LVPWR column"
                }
            }
        }
    }
}


# ---------------------------------------------------------------- route
step "global route"
set_routing_layers -signal met1-met4
global_route -allow_congestion -verbose
step "detailed route"
detailed_route -output_drc $out/$block.route_drc.rpt -verbose 0
set nviol [detailed_route_num_drvs]
step "route drc: $nviol"

# ---------------------------------------------------------------- outputs
write_def $out/$block.def
write_verilog $out/$block.route.v
write_verilog -include_pwr_gnd $out/$block.route.pwr.v
write_db $out/$block.odb

set counts [dict create]
set carea 0.0
foreach inst [$block_db getInsts] {
    set m [$inst getMaster]
    dict incr counts [$m getName]
    set carea [expr {$carea + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
}
set f [open $out/$block.pnr.rpt w]
puts $f "die_um [format %.2f $dw] [format %.2f $dh]"
puts $f "core_area_um2 [format %.2f [expr {$cw * $ch}]]"
puts $f "logic_area_um2 [format %.2f $area]"
puts $f "util_pct [format %.1f [expr {100.0 * $area / ($cw * $ch)}]]"
puts $f "route_drc $nviol"
# tap spacing as placed: per row, the widest run of sites between two taps or between a
# row end and its nearest tap (the template's tap span: 29 um between taps)
set tapgap 0.0 ; set endgap 0.0
foreach r $rowlist {
    lassign $r ry rx orient nsite
    set xs {}
    foreach inst [$block_db getInsts] {
        if {[[$inst getMaster] getName] ne "${P}tap"} continue
        set bb [$inst getBBox]
        if {[$bb yMin] == $ry} { lappend xs [list [$bb xMin] [$bb xMax]] }
    }
    set xs [lsort -integer -index 0 $xs]
    set endgap [expr {max($endgap, ([lindex $xs 0 0] - $rx) / double($dbu),
                          ($rx + $nsite * $swd - [lindex $xs end 1]) / double($dbu))}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set tapgap [expr {max($tapgap, ([lindex $xs $i 0] - [lindex $xs [expr {$i-1}] 1]) / double($dbu))}]
    }
}
puts $f "tap_gap_um [format %.2f $tapgap]"
puts $f "tap_end_gap_um [format %.2f $endgap]"
foreach m [lsort [dict keys $counts]] {
    puts $f "cell $m [dict get $counts $m]"
}
close $f
step "done"
