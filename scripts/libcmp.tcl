# Compare two Liberty files: every non-numeric token equal, every number within
# |a - b| <= 1e-3 * max(|a|, |b|) + 1e-3.  ngspice reruns of the same deck differ in the
# fifth significant digit (measured: 816.84 against 816.85 pW, 0.027652 against 0.027655),
# so a byte comparison would fail a Liberty that is current.
# usage: tclsh libcmp.tcl A.lib B.lib -> "same" (exit 0) or the first difference (exit 1)
lassign $argv a b
proc toks {f} {
    set ch [open $f]; set t [read $ch]; close $ch
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][A-Za-z_0-9]*|\S} $t]
}
set ta [toks $a]; set tb [toks $b]
if {[llength $ta] != [llength $tb]} { puts "token count [llength $ta] != [llength $tb]"; exit 1 }
set i 0
foreach x $ta y $tb {
    if {[string is double -strict $x] && [string is double -strict $y]} {
        if {abs($x - $y) > 1e-3 * max(abs($x), abs($y)) + 1e-3} { puts "token $i: $x != $y"; exit 1 }
    } elseif {$x ne $y} { puts "token $i: '$x' != '$y'"; exit 1 }
    incr i
}
puts same
