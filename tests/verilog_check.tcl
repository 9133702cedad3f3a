# verilog_check.tcl: check a Verilog view of the thick library against the hand-written models.
#
#   tclsh tests/verilog_check.tcl LIB.v ?-DUSE_POWER_PINS?
#
# For every cell of the Makefile's CELLS, THICK_ONLY and LS_CELLS:
#   - logic cell (cells/<cell>.v): thickhop__<cell> is instantiated by position in
#     cells/<cell>.cdl's pin order (power pins appended when -DUSE_POWER_PINS, tied to their
#     rails), the model cells/<cell>.v by name, side by side. Combinational cells run over
#     every input vector, dfrtp_1 over cells/dfrtp_1.steps (capture 0/1, hold, reset with the
#     clock high and low), every output compared with !== after each step.
#     The specify paths of combinational cells must equal the arcs of the model's truth
#     table (one per input/output pair whose output depends on the input, +=> positive unate,
#     -=> negative unate, => non-unate), nothing more and nothing less.
#   - cell without a model: the module must exist (instantiated by position with its CDL pins).
# Icarus is run with -gspecify -Wall -Wno-timescale (the models have no `timescale; the view
# must declare one before its first module); any warning except "Timing checks are not supported"
# is a failure. One line per cell: "<cell> PASS|FAIL <detail>". Exit 1 on any failure.
# Written independently of scripts/verilog.tcl (it shares no code with the generator).

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv lib define
set lib [file normalize $lib]
set pp [expr {$define eq "-DUSE_POWER_PINS"}]
set powerPins {LVPWR VGND VNB VPB VPWR}
set rails {LVPWR lvpwr VGND vgnd VNB vnb VPB vpb VPWR vpwr}

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc makeVar {name} {
    global root
    foreach line [split [slurp [file join $root Makefile]] \n] {
        if {[regexp "^$name\\s*:?=\\s*(.*)\$" $line -> v]} { return [regexp -all -inline {\S+} $v] }
    }
    error "Makefile has no $name"
}
proc cdlPins {cell} {
    global root
    regexp -nocase -lineanchor {^\s*\.subckt\s+\S+\s+([^\n]*)$} [slurp [file join $root cells $cell.cdl]] -> p
    return [regexp -all -inline {\S+} $p]
}
# directions of the model's ports
proc modelDirs {cell} {
    global root
    set d {}
    foreach {- dir names} [regexp -all -inline -lineanchor {^\s*(input|output)\s+([^;]*);} \
                               [slurp [file join $root cells $cell.v]]] {
        foreach n [regexp -all -inline {[A-Za-z_]\w*} $names] {
            if {$n ni {wire reg}} { lappend d $n $dir }
        }
    }
    return $d
}

set cells [concat [makeVar CELLS] [makeVar THICK_ONLY] [makeVar LS_CELLS]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thickhop_vcheck.[pid]]
file mkdir $tmp

set tb "`timescale 1ns / 1ps\nmodule tb;\n  integer v, s, bad;\n  wire vgnd = 1'b0, vnb = 1'b0, vpb = 1'b1, vpwr = 1'b1, lvpwr = 1'b1;\n"
set run ""
set info [dict create]
set n 0
foreach cell $cells {
    set pins [cdlPins $cell]
    set sig {}; set pwr {}
    foreach p $pins { if {$p in $powerPins} { lappend pwr $p } else { lappend sig $p } }
    set pos {}
    set logic [file exists [file join $root cells $cell.v]]
    if {$logic} {
        set dirs [modelDirs $cell]
        set ins {}; set outs {}
        foreach p $sig {
            if {![dict exists $dirs $p]} { puts "$cell FAIL CDL pin $p not in cells/$cell.v"; exit 1 }
            if {[dict get $dirs $p] eq "input"} { lappend ins $p } else { lappend outs $p }
        }
        set ni [llength $ins]; set no [llength $outs]
        set iw [expr {max($ni,1)}]
        append tb "  reg \[[expr {$iw-1}]:0\] i$n; wire \[[expr {$no-1}]:0\] r$n, d$n;\n"
        set named {}
        foreach p $sig {
            set k [lsearch $ins $p]
            if {$k >= 0} { set w "i$n\[[expr {$ni-1-$k}]\]" } else {
                set w "\[[expr {$no-1-[lsearch $outs $p]}]\]" }
            if {$k >= 0} { lappend named ".$p\($w)"; lappend pos $w } else {
                lappend named ".$p\(r$n$w)"; lappend pos "d$n$w" }
        }
        append tb "  $cell ref$n ([join $named {, }]);\n"
        dict set info $cell [list $ins $outs]
    }
    if {$pp} { foreach p $pwr { lappend pos [dict get $rails $p] } }
    append tb "  thickhop__$cell dut$n ([join $pos {, }]);\n"
    if {$logic} {
        if {$cell eq "dfrtp_1"} {
            # steps: D CLK RESET_B, one per 20 ns, compare at the end of each step
            append run "    bad = 0; s = 0;\n"
            foreach line [split [slurp [file join $root cells dfrtp_1.steps]] \n] {
                regsub {#.*} $line {} line
                if {[llength $line] != 3} continue
                lassign $line D C R
                append run "    i$n = 3'b$D$C$R; #20 s = s + 1;\n"
                append run "    if (r$n !== d$n) begin bad = bad + 1; \$display(\"$cell MISMATCH step %0d D CLK RESET_B = %b: model %b view %b\", s, i$n, r$n, d$n); end\n"
            }
            append run "    \$display(\"$cell RESULT %0d %0d\", s, bad);\n"
        } else {
            append run "    bad = 0;\n    for (v = 0; v < [expr {1 << $ni}]; v = v + 1) begin\n"
            append run "      i$n = v; #1;\n      \$display(\"$cell TT %b %b\", i$n, r$n);\n"
            append run "      if (r$n !== d$n) begin bad = bad + 1; \$display(\"$cell MISMATCH in %b: model %b view %b\", i$n, r$n, d$n); end\n"
            append run "    end\n    \$display(\"$cell RESULT %0d %0d\", [expr {1 << $ni}], bad);\n"
        }
    }
    incr n
}
append tb "  initial begin\n$run    \$finish;\n  end\nendmodule\n"
set f [open [file join $tmp tb.v] w]; puts -nonewline $f $tb; close $f

set models {}
foreach cell [dict keys $info] { lappend models [file join $root cells $cell.v] }
set defs [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
set rc [catch {exec iverilog -gspecify -Wall -Wno-timescale {*}$defs -o [file join $tmp tb.vvp] \
                   {*}$models [file join $tmp tb.v] $lib 2>@1} cout]
set warn {}
# -Wno-timescale only because the reference models carry no `timescale; the view must
set ts [string first "`timescale" [slurp $lib]]; set mo [string first "\nmodule " [slurp $lib]]
if {$ts < 0 || ($mo >= 0 && $ts > $mo)} { lappend warn "no `timescale before the first module" }
foreach line [split $cout \n] {
    if {$line eq "" || [string match "*Timing checks are not supported*" $line]} continue
    lappend warn $line
}
if {$rc || [llength $warn]} {
    puts "compile FAIL [join $warn {; }]"
    file delete -force $tmp
    exit 1
}
catch {exec vvp -n [file join $tmp tb.vvp] 2>@1} sim
file delete -force $tmp

# arcs from the model's truth table
proc arcsOf {ins outs rows} {
    set r {}
    foreach in $ins ii [lsearch -all $ins *] {
        foreach out $outs oi [lsearch -all $outs *] {
            set pos 0; set neg 0
            dict for {ib ob} $rows {
                if {[string index $ib $ii] ne "0"} continue
                set a [string index $ob $oi]
                set b [string index [dict get $rows [string replace $ib $ii $ii 1]] $oi]
                if {$a eq "0" && $b eq "1"} { set pos 1 }
                if {$a eq "1" && $b eq "0"} { set neg 1 }
            }
            if {$pos && $neg} { lappend r "($in => $out)" } elseif {$pos} { lappend r "($in +=> $out)" } elseif {$neg} { lappend r "($in -=> $out)" }
        }
    }
    return [lsort $r]
}
# specify paths of one module in the library under test
proc specOf {libtext cell} {
    if {![regexp "module thickhop__$cell\\M.*?endmodule" $libtext mod]} { return {} }
    set r {}
    foreach {- p} [regexp -all -inline {(\([A-Za-z_]\w*\s*[+-]?=>\s*[A-Za-z_]\w*\))\s*=} $mod] {
        regsub -all {\s+} $p { } p
        lappend r $p
    }
    return [lsort $r]
}

set libtext [slurp $lib]
set fails 0
set tt [dict create]
set res [dict create]
foreach line [split $sim \n] {
    if {[regexp {^(\S+) TT (\S+) (\S+)$} $line -> c ib ob]} { dict set tt $c $ib $ob }
    if {[regexp {^(\S+) RESULT (\d+) (\d+)$} $line -> c nv nb]} { dict set res $c [list $nv $nb] }
    if {[regexp {^(\S+) MISMATCH} $line]} { puts "  $line" }
}
foreach cell $cells {
    if {![dict exists $info $cell]} {
        # no model: only a cell without signal pins (tap, fills, decap) may have none
        set sig [lmap p [cdlPins $cell] {if {$p in $powerPins} continue; set p}]
        if {[llength $sig]} { puts "$cell FAIL no model cells/$cell.v for signal pins [join $sig ,]"; incr fails; continue }
        puts "$cell PASS module present, no signal pin"; continue
    }
    if {![dict exists $res $cell]} { puts "$cell FAIL no result"; incr fails; continue }
    lassign [dict get $res $cell] nv nb
    set unit [expr {$cell eq "dfrtp_1" ? "steps" : "vectors"}]
    set msg ""
    if {$nb > 0} { set msg "function mismatch in $nb of $nv $unit" }
    if {$cell ne "dfrtp_1"} {
        lassign [dict get $info $cell] ins outs
        set want [arcsOf $ins $outs [dict get $tt $cell]]
        set got [specOf $libtext $cell]
        if {$want ne $got} { append msg "[expr {$msg eq {} ? {} : {; }}]specify {$got} != arcs {$want}" }
    } elseif {$cell eq "dfrtp_1"} {
        regexp "module thickhop__dfrtp_1\\M.*?endmodule" $libtext mod
        foreach need {{posedge CLK => (Q +: D)} {negedge RESET_B => (Q +: 1'b0)} {$setuphold(posedge CLK, D,} {$recrem(posedge RESET_B, posedge CLK,}} {
            if {[string first $need $mod] < 0} { append msg "[expr {$msg eq {} ? {} : {; }}]missing specify '$need'" }
        }
    }
    if {$msg eq ""} {
        puts "$cell PASS $nv $unit[expr {$cell eq {dfrtp_1} ? {} : {, arcs match}}]"
    } else {
        puts "$cell FAIL $msg"; incr fails
    }
}
exit [expr {$fails > 0}]
