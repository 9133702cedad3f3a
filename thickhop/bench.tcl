# thick-hop benches: what every ngspice bench of a cell needs (tclsh, no Magic).
#   model_io   ports of the cell's Verilog model (cells/<cell>.v)
#   truth      the model's truth table, by Icarus (combinational cells)
#   arcs       input -> output timing arcs, sense and a sensitising side vector
#   deck_head  .lib/.include/.temp/supplies of one corner, one OpenMP thread
#   spice      run ngspice on a deck, return its log
namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # gmin (S), the conductance ngspice puts across every pn junction and device.
    # Its default, 1e-12 S, draws 3.3 pA per node at 3.3 V: two thirds of a thick
    # inverter's leakage at 25 C.  Every bench runs with GMIN, far below any current
    # we report (README, "Leakage"); TH_GMIN overrides it for the gmin test.
    variable gmin [expr {[info exists ::env(TH_GMIN)] ? $::env(TH_GMIN) : 1e-20}]
    # Below 1 fW a supply current is the solver's rounding, not a device (seen: +-5e-5 pW
    # on cells without a leakage path, tie cells and decaps): reported as 0
    variable leak_floor 1e-3
}
# a leakage current (A) at supply vdd -> power in pW, 0 below the floor
proc bench::leak_pw {amps vdd} {
    variable leak_floor
    set p [expr {$amps * $vdd * 1e12}]
    return [expr {abs($p) < $leak_floor ? 0.0 : $p}]
}
source [file join $bench::root thickhop models.tcl]

proc bench::model_io {cell} {
    variable root
    # no model (tap, fills, decap): no signal pins, nothing sequential
    if {![file exists [file join $root cells $cell.v]]} { return [list {} {} 0] }
    set f [open [file join $root cells $cell.v]]; set vtxt [read $f]; close $f
    set ins {}; set outs {}
    foreach {- d names} [regexp -all -inline {(input|output)\s+([^;]+);} $vtxt] {
        set names [lmap n [split $names ,] {string trim $n}]
        if {$d eq "input"} { lappend ins {*}$names } else { lappend outs {*}$names }
    }
    set seq [regexp {posedge|negedge} $vtxt]
    return [list $ins $outs $seq]
}

# Extra supplies of a cell (-supplies in cells/<cell>.tcl, e.g. a level shifter's
# LVPWR): its inputs are driven from them.
proc bench::supplies {cell} {
    variable root
    set f [open [file join $root cells $cell.tcl]]; set t [read $f]; close $f
    if {[regexp {\-supplies\s+\{([^\}]*)\}} $t -> s]} { return [string trim $s] }
    return {}
}

# vector v (0 .. 2^n-1; first input is the most significant bit) -> input values
proc bench::bits {v n} {
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($v >> $i) & 1}] }
    return $out
}

# Truth table of a combinational model: list indexed by v of output value lists.
proc bench::truth {cell work} {
    variable root
    lassign [model_io $cell] ins outs seq
    if {$seq} { error "bench: $cell is sequential, no truth table" }
    file mkdir $work
    set tb [file join $work ${cell}_truth.v]
    set f [open $tb w]
    puts $f "`timescale 1ns/1ps\nmodule tb;"
    if {[llength $ins]} { puts $f "  reg [join $ins {, }];" }
    puts $f "  wire [join $outs {, }];"
    puts $f "  $cell dut ([join [lmap p [concat $ins $outs] {format .%s(%s) $p $p}] {, }]);"
    puts $f "  initial begin"
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {$n} { puts $f "    [join [lmap p $ins b [bits $v $n] {format {%s = 1'b%s;} $p $b}] { }]" }
        puts $f "    #1 \$display(\"T [join [lmap o $outs {format %%b}] { }]\", [join $outs {, }]);"
    }
    puts $f "    \$finish;\n  end\nendmodule"
    close $f
    exec iverilog -o $tb.vvp $tb [file join $root cells $cell.v]
    set tab {}
    foreach l [split [exec vvp -n $tb.vvp] \n] {
        if {[regexp {^T (.*)$} $l -> r]} { lappend tab $r }
    }
    return $tab
}

# Timing arcs of a combinational cell: {in out sense side nstates moves} with side a
# dict pin -> value of the other inputs.  A unate pair (the output moves one way for
# every side state) gives one arc, at the first side state that sensitises it, and
# nstates 1.  A non-unate pair gives one arc per sensitising side state, each with the
# sense that state gives (nstates > 1: the Liberty names the state in `when`).
# moves: dict output -> {value with the input low, value with it high} of every output
# (the arc's own and the others), so that a bench knows which outputs switch with it.
proc bench::arcs {cell work} {
    lassign [model_io $cell] ins outs
    set tab [truth $cell $work]
    set n [llength $ins]
    set arcs {}
    foreach o $outs {
        set k [lsearch $outs $o]
        foreach in $ins {
            set i [lsearch $ins $in]
            set bit [expr {1 << ($n - 1 - $i)}]
            set found {}
            for {set v 0} {$v < (1 << $n)} {incr v} {
                if {$v & $bit} continue
                set lo [lindex $tab $v $k]; set hi [lindex $tab [expr {$v | $bit}] $k]
                if {$lo eq $hi} continue
                set side {}
                foreach p $ins b [bits $v $n] { if {$p ne $in} { dict set side $p $b } }
                set moves {}
                foreach o2 $outs k2 [lsearch -all $outs *] {
                    dict set moves $o2 [list [lindex $tab $v $k2] [lindex $tab [expr {$v | $bit}] $k2]]
                }
                lappend found [list [expr {$hi ? "positive_unate" : "negative_unate"}] $side $moves]
            }
            set senses [lsort -unique [lmap x $found {lindex $x 0}]]
            if {[llength $senses] == 1} { set found [lrange $found 0 0] }
            foreach x $found {
                lassign $x sense side moves
                lappend arcs [list $in $o $sense $side [llength $found] $moves]
            }
        }
    }
    return $arcs
}

# Side states in which an edge of input IN switches no output: a list of side dicts
# (pin -> value of the other inputs).  Such an edge still draws energy (the input
# pin's own internal_power).
proc bench::quiet_states {cell in work} {
    lassign [model_io $cell] ins outs
    set tab [truth $cell $work]
    set n [llength $ins]
    set bit [expr {1 << ($n - 1 - [lsearch $ins $in])}]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {$v & $bit} continue
        if {[lindex $tab $v] ne [lindex $tab [expr {$v | $bit}]]} continue
        set side {}
        foreach p $ins b [bits $v $n] { if {$p ne $in} { dict set side $p $b } }
        lappend out $side
    }
    return $out
}

# Liberty function of an output: sum of products of the truth table.
proc bench::function {cell o work} {
    lassign [model_io $cell] ins outs
    set tab [truth $cell $work]
    set k [lsearch $outs $o]
    set n [llength $ins]
    set terms {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {[lindex $tab $v $k]} {
            lappend terms "([join [lmap p $ins b [bits $v $n] {expr {$b ? $p : "!$p"}}] &])"
        }
    }
    if {![llength $terms]} { return "0" }
    if {[llength $terms] == (1 << $n)} { return "1" }
    # a single-input function reads better plain
    if {$n == 1} { return [expr {[lindex $tab 1 $k] ? [lindex $ins 0] : "!([lindex $ins 0])"}] }
    return [join $terms |]
}

# Deck head for one corner: models, netlist, temperature, supplies.
proc bench::deck_head {proc temp vdd netlists} {
    set h ".lib \"[models::lib]\" $proc\n"
    foreach n $netlists { append h ".include \"$n\"\n" }
    # one OpenMP thread: ngspice's default of 2 makes parallel benches 15x slower;
    # gear integration: the trapezoidal rule rang on a flop output (a false crossing)
    append h ".temp $temp\n.option noinit num_threads=1 method=gear gmin=$bench::gmin\n"
    return $h
}

# Port order of a subckt in a netlist file.
proc bench::ports {netlist top} {
    set f [open $netlist]; set t [read $f]; close $f
    if {![regexp -nocase -line "^\\.subckt\\s+$top\\s+(.*)$" $t -> p]} { error "bench: no subckt $top in $netlist" }
    return [string trim $p]
}

# A Magic extraction made usable by ngspice (drop the **FLOATING marks), in a canonical
# order: Magic writes the elements of a subckt in an order that varies from run to run,
# ngspice numbers the nodes in the order it meets them, and the fA currents of a cold
# corner's leakage (below Newton's current tolerance) then came out differently from two
# equal extractions (pri_1 ff -40 C: 5.10 and 4.82 fA in one state).  Continuation lines
# are joined, a capacitor's nodes put in one order, and each subckt's element lines
# sorted by what follows the element's name (the names are numbered in Magic's order too).
proc bench::pex_cmp {a b} {
    set ka [string range $a [string first " " $a] end]; set kb [string range $b [string first " " $b] end]
    set c [string compare $ka $kb]
    return [expr {$c != 0 ? $c : [string compare $a $b]}]
}
proc bench::clean_pex {pex out} {
    set f [open $pex]; set t [read $f]; close $f
    set t [regsub -all {\s+\*\*FLOATING} $t ""]
    set t [regsub -all {\n\+} $t " "]
    set o {}; set body {}; set in 0
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s} $l]} { lappend o $l; set in 1; set body {}; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { lappend o {*}[lsort -command bench::pex_cmp $body] $l; set in 0; continue }
        if {$in && [string trim $l] ne "" && ![string match {\**} $l]} {
            # a capacitor's two nodes in one order (Magic writes either)
            if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> cn n1 n2 rest] && [string compare $n1 $n2] > 0} {
                set l "$cn $n2 $n1 $rest"
            }
            lappend body $l; continue
        }
        lappend o $l
    }
    set f [open $out w]; puts $f [join $o \n]; close $f
    return $out
}

# ngspice goes on after an error in .control: any "Error" line fails the bench
proc bench::spice {deck log} {
    catch {exec ngspice -b $deck >& $log}
    set f [open $log]; set t [read $f]; close $f
    if {[regexp -line {^Error.*$} $t err]} { error "bench: ngspice: $err (see $log)" }
    return $t
}

# The same with ngspice's stdout and stderr apart (LOG and LOG.err): a deck echoing many
# numbers must not have a warning printed into the middle of one.  Errors from either;
# with OK_RE, an error line matching it is not one (a measurement that found nothing).
proc bench::spice_out {deck log {ok_re ""}} {
    catch {exec ngspice -b $deck >$log 2>$log.err}
    set f [open $log]; set t [read $f]; close $f
    set f [open $log.err]; set e [read $f]; close $f
    foreach l [regexp -all -line -inline {^Error.*$} "$t\n$e"] {
        if {$ok_re eq "" || ![regexp $ok_re $l]} { error "bench: ngspice: $l (see $log, $log.err)" }
    }
    return $t
}
# Leakage states of a reset flop (pins D CLK RESET_B -> Q): {D CLK RESET_B Q},
# Q = 1 only with RESET_B = 1.
proc bench::seq_states {} {
    set states {}
    foreach r {1 0} {
        foreach q [expr {$r ? {0 1} : {0}}] {
            foreach d {0 1} { foreach c {0 1} { lappend states [list $d $c $r $q] } }
        }
    }
    return $states
}
# Deck lines measuring each state's supply current (echo "L<tag> k i v(Q)"): Q is
# reset (0-5 ns), captured at 20 ns, then CLK, RESET_B and D take their final values
# (D last, so CLK's final edge captures Q again).  Nodes between two off devices
# settle through leakage alone, for tens of microseconds at L = 0.5 um (measured: 100 pA
# at 1 us, 35 pA from 100 us to 100 ms), for milliseconds at 25 C with L = 0.75 um (the
# sized flop read 54.5 pW summed at 3 ms, 59.6 pW at DC and at 20 ms), so the current is
# read at 20 ms.  PWL sources.
proc bench::seq_leak {pD pCK pR pQ vdd tag} {
    # gear integration: with 100 us steps the trapezoidal rule rings (measured: uA
    # of false current); gear gives the DC values of an op in the same state
    set s "option method=gear\n"
    set k 0
    foreach st [seq_states] {
        lassign $st d c r q
        append s "alter @V$pD\[pwl\] = \[ 0 [expr {$q * $vdd}] 45n [expr {$q * $vdd}] 45.2n [expr {$d * $vdd}] 25m [expr {$d * $vdd}] \]\n"
        append s "alter @V$pCK\[pwl\] = \[ 0 0 20n 0 20.2n $vdd 30n $vdd 30.2n 0 40n 0 40.2n [expr {$c * $vdd}] 25m [expr {$c * $vdd}] \]\n"
        append s "alter @V$pR\[pwl\] = \[ 0 0 5n 0 5.2n $vdd 40n $vdd 40.2n [expr {$r * $vdd}] 25m [expr {$r * $vdd}] \]\n"
        append s "tran 1n 21m 0 200u\n"
        append s "meas tran m_il find i(VVPWR) at=20m\nmeas tran m_ib find i(VVPB) at=20m\nmeas tran m_qv find v($pQ) at=20m\n"
        append s "let m_ilk = -(m_il + m_ib)\necho \"L$tag $k \$&m_ilk \$&m_qv\"\n"
        incr k
    }
    return $s
}

# Delays of cells side by side in one deck, tt-like corner {proc temp vdd}, per arc
# (bench::arcs) and item {id subckt ports}: the cell alone with CL on every output
# (d20: input 50 % to output 50 %, the input's rise, then its fall), and FO4: a copy of
# itself drives it, it drives four copies (the arc's input pin of each), from the
# driver's output to its own (fo4).  Side inputs at the arc's side state from the deck's
# sources.  Input ramp: slew (20-80 %) / 0.6; edges WIN ns apart.  A measurement that
# finds no crossing (a cell too slow for the window) gives 0, not an error (each measure
# is preset to 0: ngspice leaves a failed measure's vector as it was, the last arc's or
# the last item's value, which read as a delay that was never measured).
# KINDS: the measurements wanted, d20 and/or fo4 (a deck for one builds none of the other's
# instances: the sizing search measures FO4 only where the 20 fF bound is met).
# -> dict id -> {d20 {r f ..per arc} fo4 {r f ..per arc}} in seconds (a kind not wanted: {})
# A deck holds one kind, and FO4 one chain (input -> output pair): every copy of a deck
# switches on every arc (the drivers' inputs are the deck's sources), so FO4 with every
# chain side by side simulated each chain on every arc: fa_1's six chains took 2.5 min a
# candidate, one chain per deck a sixth of the copy-transients.  Decks BASE (20 fF) and
# BASE.c<k> (FO4, chain k).
proc bench::delays {cell base netlists items arcs ins outs corner slew cl win {kinds {d20 fo4}}} {
    foreach k $kinds { if {$k ni {d20 fo4}} { error "bench: delays: unknown kind '$k' (d20 or fo4)" } }
    set w20 [expr {"d20" in $kinds}]
    set wfo [expr {"fo4" in $kinds}]
    set chains [lsort -unique [lmap arc $arcs {lrange $arc 0 1}]]
    if {$wfo && ($w20 || [llength $chains] > 1)} {
        set res {}
        foreach it $items { dict set res [lindex $it 0] [dict create d20 {} fo4 [lrepeat [expr {2 * [llength $arcs]}] 0]] }
        if {$w20} {
            dict for {id r} [delays $cell $base $netlists $items $arcs $ins $outs $corner $slew $cl $win d20] { dict set res $id d20 [dict get $r d20] }
        }
        set k 0
        foreach ch $chains {
            set idx [lsearch -all -exact [lmap arc $arcs {lrange $arc 0 1}] $ch]
            set sub [lmap i $idx {lindex $arcs $i}]
            dict for {id r} [delays $cell $base.c$k $netlists $items $sub $ins $outs $corner $slew $cl $win fo4] {
                set fo [dict get $res $id fo4]
                foreach i $idx {a b} [dict get $r fo4] { set fo [lreplace $fo [expr {2 * $i}] [expr {2 * $i + 1}] $a $b] }
                dict set res $id fo4 $fo
            }
            incr k
        }
        return $res
    }
    lassign $corner proc temp vdd
    set deck $base.spice
    set f [open $deck w]
    puts $f "* delays at ${cl} F and FO4 of [llength $items] cells"
    puts -nonewline $f [deck_head_bins $proc $temp $vdd $netlists [file dirname $base] [file tail $base]]
    # no leakage is read here: a 1e12 ohm shunt on every node (1 pA at 1 V, a millionth of
    # a switching current; delays move < 0.5 %) lets the first operating point of many cells
    # with floating stack nodes converge (at gmin alone, 8 nand2_1 chains took 166 s in
    # gmin and source stepping and a transient op, 35 s with it)
    puts $f ".option rshunt=1e12"
    puts $f "VVPWR VPWR 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\nVVPB VPB 0 $vdd"
    foreach p $ins { puts $f "V$p $p 0 PULSE(0 0 0 1n 1n 1 2)" }
    set vh [expr {$vdd / 2.0}]
    set tr [expr {$slew / 0.6}]
    foreach it $items {
        lassign $it id sub pp
        if {$w20} {
            puts $f [inst XL$id $sub $pp [dict create {*}[concat {*}[lmap o $outs {list $o L${id}_$o}]]]]
            foreach o $outs { puts $f "CL${id}_$o L${id}_$o 0 $cl" }
        }
        # one FO4 chain per input -> output pair, shared by the arcs of that pair (a
        # non-unate pair has one arc per side state; each is its own transient)
        foreach ch [expr {$wfo ? $chains : {}}] {
            lassign $ch in o
            set a [lsearch -exact $chains $ch]
            puts $f [inst XD${id}_$a $sub $pp [dict create {*}[concat {*}[lmap x $outs {list $x D${id}_${a}_$x}]]]]
            puts $f [inst XF${id}_$a $sub $pp [dict create $in D${id}_${a}_$o {*}[concat {*}[lmap x $outs {list $x F${id}_${a}_$x}]]]]
            for {set k 0} {$k < 4} {incr k} {
                puts $f [inst XG${id}_${a}_$k $sub $pp [dict create $in F${id}_${a}_$o {*}[concat {*}[lmap x $outs {list $x G${id}_${a}_${k}_$x}]]]]
            }
        }
    }
    puts $f ".control"
    set a 0
    foreach arc $arcs {
        lassign $arc in o sense side
        foreach p $ins { if {$p ne $in} { puts $f "alter @V$p\[pulse\] = \[ [set v [expr {[dict get $side $p] * $vdd}]] $v 0 1n 1n 1 2 \]" } }
        puts $f "alter @V$in\[pulse\] = \[ 0 $vdd 1n $tr $tr ${win}n [expr {3 * $win}]n \]"
        puts $f "tran 10p [expr {2 * $win + 2}]n 0 40p"
        foreach it $items {
            set id [lindex $it 0]
            # preset: a failed measure, or a kind not wanted, echoes 0 (never a delay)
            foreach m {m_a m_b m_c m_d} { puts $f "let $m = 0" }
            if {$w20} {
                puts $f "meas tran m_a trig v($in) val=$vh rise=1 targ v(L${id}_$o) val=$vh cross=1"
                puts $f "meas tran m_b trig v($in) val=$vh fall=1 targ v(L${id}_$o) val=$vh cross=2"
            }
            set c [lsearch -exact $chains [list $in $o]]
            if {$wfo} {
                puts $f "meas tran m_c trig v(D${id}_${c}_$o) val=$vh cross=1 targ v(F${id}_${c}_$o) val=$vh cross=1"
                puts $f "meas tran m_d trig v(D${id}_${c}_$o) val=$vh cross=2 targ v(F${id}_${c}_$o) val=$vh cross=2"
            }
            puts $f "echo \"D $id $a \$&m_a \$&m_b \$&m_c \$&m_d\""
        }
        puts $f "alter @V$in\[pulse\] = \[ 0 0 0 1n 1n 1 2 \]"
        foreach p $ins { if {$p ne $in} { puts $f "alter @V$p\[pulse\] = \[ 0 0 0 1n 1n 1 2 \]" } }
        incr a
    }
    puts $f "quit\n.endc\n.end"
    close $f
    set log $base.log
    set lg [spice_out $deck $log {^Error: measure\s+m_[abcd]\s}]
    set res {}
    foreach it $items {
        set id [lindex $it 0]
        set got [regexp -all -line -inline "^D $id \\d+ (\\S+) (\\S+) (\\S+) (\\S+)" $lg]
        if {[llength $got] != 5 * [llength $arcs]} { error "bench: $cell: delays of $id not measured (see $log)" }
        set d20 {}; set fo4 {}
        foreach {- a b c d} $got { lappend d20 $a $b; lappend fo4 $c $d }
        dict set res $id [dict create d20 [expr {$w20 ? $d20 : {}}] fo4 [expr {$wfo ? $fo4 : {}}]]
    }
    return $res
}
# an instance line of subckt SUB with ports PORTS: pin -> net by MAP (dict), else the pin
proc bench::inst {name sub ports map} {
    return "$name [join [lmap p $ports {expr {[dict exists $map $p] ? [dict get $map $p] : $p}}]] $sub"
}

# ---- a model library for one deck: the kit's (models::lib) with each thick device
# subckt holding only the bins that can hold the devices of the deck's netlists (closed
# ranges: a device on a bin edge keeps both bins, in the kit's order, so that ngspice
# picks as it does among all of them).  The kit's binned FET model is set up for every
# instance with every bin (56 for nfet_g5v0d10v5): with one or two, a deck of many cells
# starts many times faster and computes the same.  A netlist with another device model,
# or a device without w= and l=, gets the whole library.  (Written for the flop's sizing,
# scripts/size_seq.tcl, which keeps its own copy.)
proc bench::bin_keeps {lmin lmax wmin wmax L W} {
    return [expr {$L >= $lmin * (1 - 1e-9) && $L <= $lmax * (1 + 1e-9) && $W >= $wmin * (1 - 1e-9) && $W <= $wmax * (1 + 1e-9)}]
}
proc bench::bins_parse {} {
    variable BINS
    if {[info exists BINS]} return
    set dir [file dirname [models::lib]]
    set f [open [file join $dir models_fet.spice]]; set t [read $f]; close $f
    set BINS [dict create]
    set sub ""; set part ""; set blocks {}; set mod ""
    foreach l [split $t \n] {
        if {[regexp {^\.subckt\s+(\S+)} $l -> n]} { set sub $n; set blocks {}; set part ""; set mod "" }
        if {$sub eq ""} continue
        if {[regexp {^\.model\s} $l]} {
            if {$mod ne ""} { lappend blocks [list model $mod] } elseif {$part ne ""} { lappend blocks [list text $part] }
            set part ""; set mod "$l\n"; continue
        }
        if {$mod ne "" && [string match +* $l]} { append mod $l \n; continue }
        if {$mod ne ""} { lappend blocks [list model $mod]; set mod "" }
        append part $l \n
        if {[regexp {^\.ends} $l]} {
            lappend blocks [list text $part]
            dict set BINS $sub $blocks
            set sub ""; set part ""
        }
    }
}
# -> the path of a library file (section PROC only) for the devices of NETLISTS, under WORK
proc bench::bins_lib {netlists work tag proc} {
    variable BINS
    bins_parse
    set use {}
    foreach n $netlists {
        set f [open $n]; set t [read $f]; close $f
        foreach l [split $t \n] {
            if {![regexp -nocase {^\s*X\S*\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $l -> model params]} continue
            if {![dict exists $BINS $model] || ![string match *g5v0d10v5 $model]} { return [models::lib] }
            if {![regexp -nocase {\mw=(\S+)} $params -> w] || ![regexp -nocase {\ml=(\S+)} $params -> l]} { return [models::lib] }
            dict lappend use $model [list [expr {$l * 1e-6}] [expr {$w * 1e-6}]]
        }
    }
    set o ""
    dict for {model pts} $use {
        set pts [lsort -unique $pts]
        foreach b [dict get $BINS $model] {
            lassign $b kind txt
            if {$kind eq "text"} { append o $txt; continue }
            foreach k {lmin lmax wmin wmax} { regexp "$k\\s*=\\s*(\\S+)" $txt -> $k }
            foreach p $pts {
                lassign $p L W
                if {[bin_keeps $lmin $lmax $wmin $wmax $L $W]} { append o $txt; break }
            }
        }
    }
    set lib [models::lib]
    set dir [file dirname $lib]
    set f [open $lib]; set lt [read $f]; close $f
    if {![regexp "\\.lib $proc\\n.*?\\.endl $proc\\n" $lt sec]} { error "bench: no section $proc in $lib" }
    file mkdir [file join $work lib]
    set fet [file join $work lib $tag.fet.spice]
    set f [open $fet w]; puts -nonewline $f $o; close $f
    set out [file join $work lib $tag.lib.spice]
    set f [open $out w]; puts $f [string map [list [file join $dir models_fet.spice] $fet] $sec]; close $f
    return $out
}
# bench::deck_head with a library of the deck's own bins (bins_lib)
proc bench::deck_head_bins {proc temp vdd netlists work tag} {
    set h [deck_head $proc $temp $vdd $netlists]
    set lib [bins_lib $netlists $work $tag $proc]
    return [regsub {^\.lib "[^"]*"} $h ".lib \"$lib\""]
}
