# The README's cell table (issue 30): kitcompare writes it (build/kitcompare/cells.md:
# every cell, sites, leakage at 25 and 125 C, worst delay at 20 fF, ours / kit), this
# script puts it between the README's markers and checks that it is still there.
#
# usage:
#   tclsh readme.tcl update TABLE.md README.md  -> README.md with TABLE.md between the markers
#   tclsh readme.tcl check TABLE.md README.md   -> "current (N cells)", or what differs (exit 1)
#   tclsh readme.tcl selftest ?cases?           -> the check at its limits
#
# The check compares cell by cell: every word equal, every number within RTOL of the
# larger of the two (the reports print 3 significant digits and two ngspice runs of one
# deck differ in the fifth, so a rebuild may move a printed number by one unit of its
# last digit: at most 1 % of it).
set RTOL 0.01
set BEGIN {<!-- cells:begin}
set END {<!-- cells:end -->}

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# -> {before table after}: the README split at its markers (the table without them)
proc split_readme {text} {
    global BEGIN END
    set b [string first $BEGIN $text]; set e [string first $END $text]
    if {$b < 0 || $e < $b || [string first $BEGIN $text [expr {$b + 1}]] >= 0} { error "README: no single pair of cell table markers" }
    set bl [string first \n $text $b]
    return [list [string range $text 0 $bl] [string range $text [expr {$bl + 1}] [expr {$e - 1}]] [string range $text $e end]]
}
# table rows -> list of rows, each a list of cells (the separator row left out)
proc rows {table} {
    set r {}
    foreach l [split $table \n] {
        set l [string trim $l]
        if {![string match |* $l] || [regexp {^\|[-| ]+\|$} $l]} continue
        lappend r [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
    }
    return $r
}
proc num {w} { return [expr {[string is double -strict $w] && ![string match -nocase *inf* $w] && ![string match -nocase *nan* $w]}] }
# -> list of differences between the generated table and the README's
proc differ {want have} {
    global RTOL
    set w [rows $want]; set h [rows $have]
    set d {}
    if {[llength $w] != [llength $h]} { lappend d "[llength $h] rows, the report has [llength $w]" }
    foreach a $w b $h {
        if {$a eq "" || $b eq ""} continue
        if {[llength $a] != [llength $b]} { lappend d "row [lindex $b 0]: [llength $b] columns, not [llength $a]"; continue }
        foreach x $a y $b {
            # words and numbers, the numbers split off their brackets and slashes
            set xs [regexp -all -inline {[^\s/()]+} $x]; set ys [regexp -all -inline {[^\s/()]+} $y]
            set bad [expr {[llength $xs] != [llength $ys]}]
            foreach u $xs v $ys {
                if {[num $u] && [num $v]} {
                    if {abs($u - $v) > $RTOL * max(abs($u), abs($v))} { set bad 1 }
                } elseif {$u ne $v} { set bad 1 }
            }
            if {$bad} { lappend d "[lindex $a 0]: README '$y', report '$x'" }
        }
    }
    return $d
}

proc cmd_update {tablefile readme} {
    lassign [split_readme [slurp $readme]] pre - post
    set f [open $readme.tmp w]; puts -nonewline $f "$pre[string trimright [slurp $tablefile] \n]\n$post"; close $f
    file rename -force $readme.tmp $readme
}
proc cmd_check {tablefile readme} {
    set want [slurp $tablefile]
    set d [differ $want [lindex [split_readme [slurp $readme]] 1]]
    if {[llength $d]} { puts "README cell table differs from the report ([llength $d]): [join [lrange $d 0 2] {; }] (make readme)"; exit 1 }
    puts "current ([llength [rows $want]] rows)"
}
proc cmd_selftest {{cases 0}} {
    global RTOL
    set want "| cell | kit cell | sites | leak |\n|---|---|---|---|\n| `inv_1` | `inv_1` | 3 / 3 (1) | 5.92 / 5.92 (0.999) |\n| `fa_1` | - | 48 / - (-) | 391 / - (-) |"
    set lines {}
    set rep [list {a b w} {string map [list $a $b] $w}]
    foreach {id have must} [list \
        same $want 1 \
        high0.9pct [apply $rep {5.92 / 5.92} {5.973 / 5.92} $want] 1 \
        high1.1pct [apply $rep {5.92 / 5.92} {5.986 / 5.92} $want] 0 \
        low0.9pct [apply $rep (0.999) (0.990) $want] 1 \
        low1.1pct [apply $rep (0.999) (0.988) $want] 0 \
        x2 [apply $rep {391 /} {782 /} $want] 0 \
        columns-swapped [apply $rep {3 / 3 (1) | 5.92 / 5.92 (0.999)} {5.92 / 5.92 (0.999) | 3 / 3 (1)} $want] 0 \
        cell-renamed [apply $rep `fa_1` `ha_1` $want] 0 \
        row-missing [join [lrange [split $want \n] 0 end-1] \n] 0 \
        row-extra "$want\n| `x` | - | 1 / - (-) | 0 / - (-) |" 0 \
        dash-for-number [apply $rep {391 / -} {- / -} $want] 0] {
        set d [differ $want $have]
        lappend lines [list readme.table $id $must [expr {![llength $d]}] [expr {[llength $d] ? [lindex $d 0] : "equal within [expr {$RTOL * 100}] %"}]]
    }
    set bad 0
    foreach l $lines {
        lassign $l gate id must got detail
        if {$must != $got} { incr bad }
        if {$cases} { puts [format "gate %s %s must=%s got=%s %s" $gate $id [expr {$must ? "pass" : "fail"}] [expr {$got ? "pass" : "fail"}] $detail] }
    }
    if {$bad} { puts "selftest FAIL ($bad cases)"; exit 1 }
    puts "selftest ok"
}

set argv [lassign $argv mode]
switch -- $mode {
    update   { cmd_update {*}$argv }
    check    { cmd_check {*}$argv }
    selftest { cmd_selftest [expr {[lindex $argv 0] eq "cases"}] }
    default  { puts "usage: readme.tcl update|check|selftest ..."; exit 2 }
}
