# Compare two Liberty files: every non-numeric token equal, every number within
# |a - b| <= 1e-3 * max(|a|, |b|) + 1e-6 (0.1 %, and 1e-6 of the Liberty's unit for
# numbers at zero: 1 fs, 1 aF, 1 aJ).  ngspice reruns of the same deck differ in the
# fifth significant digit (measured: 816.84 against 816.85 pW, 0.027652 against 0.027655;
# a rebuild of all four corners against lib/: at most 2.1e-4 of the number, 1e-4 absolute),
# so a byte comparison would fail a Liberty that is current.  (Until issue 15 the floor
# was 1e-3 absolute: 1 fF on pin capacitances of 2-5 fF, a third of the figure.)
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
        if {abs($x - $y) > 1e-3 * max(abs($x), abs($y)) + 1e-6} { puts "token $i: $x != $y"; exit 1 }
    } elseif {$x ne $y} { puts "token $i: '$x' != '$y'"; exit 1 }
    incr i
}
puts same
