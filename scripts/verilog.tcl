# verilog.tcl: write the Verilog view of the thick library (one file, deterministic).
#
#   tclsh scripts/verilog.tcl ?OUT? ?CELL ...?
#
# OUT defaults to lib/thickhop.v; the cells default to the Makefile's CELLS and THICK_ONLY
# (read, never edited). For each cell, module thickhop__<cell>:
#   ports      the signal pins in cells/<cell>.cdl's .SUBCKT order, then the power pins
#              (VGND VNB VPB VPWR as the CDL has them) as inout under `ifdef USE_POWER_PINS
#   function   the body of the hand-written model cells/<cell>.v, module renamed
#   specify    one path per timing arc, zero delays (values come from SDF). Combinational arcs
#              and their sense come from the model's exhaustive truth table, run by Icarus;
#              sequential cells take their arcs and checks from the table `seqSpecify` below.
# Cells without a model (tap, fill, decap) must have no signal pins: an empty module.
# Any disagreement (CDL pins vs model ports, a pin without a direction, an output that is
# not 0/1 for some vector, a sequential model without a specify entry) stops with an error
# naming the cell.

set root [file normalize [file join [file dirname [info script]] ..]]
set powerPins {LVPWR VGND VNB VPB VPWR}

# specify entries for sequential models (rising edge, asynchronous active-low reset)
set seqSpecify {
    dfrtp_1 {
        "(posedge CLK => (Q +: D)) = (0, 0);"
        "(negedge RESET_B => (Q +: 1'b0)) = (0, 0);"
        "$setuphold(posedge CLK, D, 0, 0);"
        "$recrem(posedge RESET_B, posedge CLK, 0, 0);"
    }
}

proc die {msg} { puts stderr "verilog.tcl: $msg"; exit 1 }

proc readFile {path} {
    set f [open $path r]; set t [read $f]; close $f; return $t
}

# Makefile variable VAR := words (single line)
proc makeVar {name} {
    global root
    foreach line [split [readFile [file join $root Makefile]] \n] {
        if {[regexp "^$name\\s*:?=\\s*(.*)\$" $line -> val]} { return [regexp -all -inline {\S+} $val] }
    }
    die "Makefile has no $name"
}

# pins of cells/<cell>.cdl's .SUBCKT line
proc cdlPins {cell} {
    global root
    set path [file join $root cells $cell.cdl]
    if {![file exists $path]} { die "$cell: no cells/$cell.cdl" }
    foreach line [split [readFile $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    die "$cell: no .SUBCKT line in cells/$cell.cdl"
}

# parse cells/<cell>.v: dict with comment, ports, dirs (pin -> input|output), body, seq
proc readModel {cell} {
    global root
    set path [file join $root cells $cell.v]
    set text [readFile $path]
    if {![regexp -lineanchor "^\\s*module\\s+$cell\\s*\\((\[^)\]*)\\)\\s*;\\s*\$" $text hdr plist]} {
        die "$cell: cells/$cell.v has no 'module $cell (...);' header"
    }
    set start [expr {[string first $hdr $text] + [string length $hdr]}]
    set end [string first endmodule $text $start]
    if {$end < 0} { die "$cell: cells/$cell.v has no endmodule" }
    set comment [string trim [string range $text 0 [expr {[string first $hdr $text] - 1}]]]
    set body [string trimright [string trimleft [string range $text $start [expr {$end - 1}]] \n]]
    set ports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $plist]
    set dirs [dict create]
    foreach {- dir names} [regexp -all -inline -lineanchor {^\s*(input|output|inout)\s+([^;]*);} $body] {
        foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $names] {
            if {$n in {wire reg}} continue
            dict set dirs $n $dir
        }
    }
    foreach p $ports {
        if {![dict exists $dirs $p]} { die "$cell: port $p of cells/$cell.v has no direction" }
        if {[dict get $dirs $p] eq "inout"} { die "$cell: inout signal port $p is not supported" }
    }
    set seq [regexp {\malways\M|\minitial\M|\mreg\M} $body]
    return [dict create comment $comment ports $ports dirs $dirs body $body seq $seq]
}

proc pinsOf {model dir} {
    set r {}
    foreach p [dict get $model ports] { if {[dict get $model dirs $p] eq $dir} { lappend r $p } }
    return $r
}

# Run every combinational model over all input vectors in one Icarus session.
# Returns dict cell -> list of {inputbits outputbits} (bit strings, MSB = first pin).
proc truthTables {models} {
    global root
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] thickhop_verilog.[pid]]
    file mkdir $tmp
    set tb "`timescale 1ns / 1ps\nmodule tt;\n"
    set srcs {}
    set i 0
    dict for {cell m} $models {
        set ins [pinsOf $m input]; set outs [pinsOf $m output]
        lappend srcs [file join $root cells $cell.v]
        set ni [llength $ins]; set no [llength $outs]
        append tb "  reg \[[expr {max($ni,1)-1}]:0\] i$i; wire \[[expr {$no-1}]:0\] o$i;\n"
        set conns {}
        set k [expr {$ni - 1}]
        foreach p $ins { lappend conns ".$p\(i$i\[$k\])"; incr k -1 }
        set k [expr {$no - 1}]
        foreach p $outs { lappend conns ".$p\(o$i\[$k\])"; incr k -1 }
        append tb "  $cell u$i ([join $conns {, }]);\n"
        incr i
    }
    append tb "  integer v;\n  initial begin\n"
    set i 0
    dict for {cell m} $models {
        set ni [llength [pinsOf $m input]]
        append tb "    for (v = 0; v < [expr {1 << $ni}]; v = v + 1) begin\n"
        append tb "      i$i = v; #1 \$display(\"$cell %b %b\", i$i, o$i);\n    end\n"
        incr i
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    set f [open [file join $tmp tt.v] w]; puts -nonewline $f $tb; close $f
    set rc [catch {
        exec iverilog -o [file join $tmp tt.vvp] [file join $tmp tt.v] {*}$srcs 2>@1
        exec vvp -n [file join $tmp tt.vvp] 2>@1
    } out]
    file delete -force $tmp
    if {$rc} { die "Icarus failed on the models: $out" }
    set tables [dict create]
    foreach line [split $out \n] {
        if {[llength $line] != 3 || ![dict exists $models [lindex $line 0]]} continue
        lassign $line cell ib ob
        set ni [llength [pinsOf [dict get $models $cell] input]]
        if {$ni == 0} { set ib "" }
        if {![regexp {^[01]*$} $ob]} { die "$cell: output $ob (not 0/1) for input vector $ib" }
        dict lappend tables $cell [list $ib $ob]
    }
    dict for {cell m} $models {
        set n [expr {1 << [llength [pinsOf $m input]]}]
        if {![dict exists $tables $cell] || [llength [dict get $tables $cell]] != $n} {
            die "$cell: truth table incomplete"
        }
    }
    return $tables
}

# arcs of one combinational cell: list of {in out sense}, sense positive|negative|non
proc arcs {m table} {
    set ins [pinsOf $m input]; set outs [pinsOf $m output]
    set rows [dict create]
    foreach r $table { dict set rows [lindex $r 0] [lindex $r 1] }
    set result {}
    set ni [llength $ins]
    foreach in $ins ii [lsearch -all $ins *] {
        foreach out $outs oi [lsearch -all $outs *] {
            set pos 0; set neg 0
            dict for {ib ob} $rows {
                if {[string index $ib $ii] ne "0"} continue
                set ib1 [string replace $ib $ii $ii 1]
                set a [string index $ob $oi]
                set b [string index [dict get $rows $ib1] $oi]
                if {$a eq "0" && $b eq "1"} { set pos 1 }
                if {$a eq "1" && $b eq "0"} { set neg 1 }
            }
            if {$pos && $neg} { lappend result [list $in $out non]
            } elseif {$pos} { lappend result [list $in $out positive]
            } elseif {$neg} { lappend result [list $in $out negative] }
        }
    }
    return $result
}

# ---- main
set out [file join $root lib thickhop.v]
set cells {}
if {[llength $argv] > 0} { set out [lindex $argv 0]; set cells [lrange $argv 1 end] }
if {[llength $cells] == 0} { set cells [concat [makeVar CELLS] [makeVar THICK_ONLY] [makeVar LS_CELLS]] }

set models [dict create]
set combo [dict create]
foreach cell $cells {
    set pins [cdlPins $cell]
    set sig {}; set pwr {}
    foreach p $pins { if {$p in $powerPins} { lappend pwr $p } else { lappend sig $p } }
    if {[lrange $pins 0 [expr {[llength $sig] - 1}]] ne $sig} {
        die "$cell: power pins must follow the signal pins in cells/$cell.cdl"
    }
    if {[file exists [file join $root cells $cell.v]]} {
        set m [readModel $cell]
        if {[dict get $m ports] ne $sig} {
            die "$cell: model ports {[dict get $m ports]} differ from the CDL's signal pins {$sig}"
        }
        if {[dict get $m seq]} {
            if {![dict exists $seqSpecify $cell]} { die "$cell: sequential model without a specify entry" }
        } else {
            dict set combo $cell $m
        }
    } else {
        if {[llength $sig]} { die "$cell: signal pins {$sig} but no cells/$cell.v" }
        set m [dict create comment "// $cell: no logic function" ports {} dirs {} body "" seq 0]
    }
    dict set m pwr $pwr
    dict set models $cell $m
}
set tables [truthTables $combo]

set v ""
append v "// thickhop.v: Verilog view of the thickhop library (thick-oxide row, 3.3 V).\n"
append v "// Generated by scripts/verilog.tcl from cells/<cell>.v and cells/<cell>.cdl; do not edit.\n"
append v "// Ports in CDL order; power pins only with `define USE_POWER_PINS. Specify paths carry\n"
append v "// zero delays: timing comes from SDF.\n\n"
append v "`timescale 1ns / 1ps\n`default_nettype none\n"

foreach cell $cells {
    set m [dict get $models $cell]
    set sig [dict get $m ports]; set pwr [dict get $m pwr]
    append v "\n[dict get $m comment]\n`celldefine\nmodule thickhop__$cell ("
    set plines {}
    foreach p $sig { lappend plines "    $p" }
    if {[llength $plines]} { append v "\n[join $plines ,\n]" }
    if {[llength $pwr]} {
        append v "\n`ifdef USE_POWER_PINS\n"
        if {[llength $sig]} { append v "    , " } else { append v "    " }
        append v "[join $pwr {, }]\n`endif\n"
    } else {
        append v "\n"
    }
    append v ");\n"
    if {[llength $pwr]} {
        append v "`ifdef USE_POWER_PINS\n"
        foreach p $pwr { append v "  inout  $p;\n" }
        append v "`endif\n"
    }
    if {[dict get $m body] ne ""} { append v "[dict get $m body]\n" }
    set spec {}
    if {[dict exists $combo $cell]} {
        foreach a [arcs $m [dict get $tables $cell]] {
            lassign $a in o sense
            set op [dict get {positive +=> negative -=> non =>} $sense]
            lappend spec "($in $op $o) = (0, 0);"
        }
    } elseif {[dict get $m seq]} {
        set spec [dict get $seqSpecify $cell]
    }
    if {[llength $spec]} {
        append v "  specify\n"
        foreach s $spec { append v "    $s\n" }
        append v "  endspecify\n"
    }
    append v "endmodule\n`endcelldefine\n"
}
append v "\n`default_nettype wire\n"

file mkdir [file dirname $out]
set f [open $out w]
fconfigure $f -translation lf
puts -nonewline $f $v
close $f
puts "verilog.tcl: wrote $out ([llength $cells] cells)"
