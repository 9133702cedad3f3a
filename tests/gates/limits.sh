#!/bin/bash
# The limits themselves: the self-tests of gmincheck, kitcompare, kitcross and the audit
# place their cases around the check's own constant (just past = 1.05 x the tolerance),
# so a constant loosened in the check would move its cases with it.  Here each constant
# is read from the check and compared with the number the gate table (docs/gates.md) gives,
# written below as a number.  One case per gate, "limit", which must pass:
#     gate <gate-id> limit must=pass got=<pass|fail> <constant = value, spec value>
set -u
TOP_DIR=$(cd "$(dirname "$0")/../.." && pwd)
cd $TOP_DIR
line() { printf 'gate %s limit must=pass got=%s %s\n' "$1" "$2" "$3"; }
tclval() { # file name -> the value of "set NAME value" at the top level
    sed -n "s/^set $2 \([^ ;]*\).*/\1/p" "$1" | head -1; }
same() { awk -v a="$1" -v b="$2" 'BEGIN {exit !(a != "" && a + 0 == b + 0)}' && echo pass || echo fail; }
v=$(tclval scripts/gmincheck.tcl LIMIT);  line gmin.move $(same "$v" 0.01) "gmincheck.tcl LIMIT = $v, spec 0.01 (1 %)"
v=$(tclsh <(echo 'source thickhop/bench.tcl; puts $bench::gmin'))
line gmin.audit $(same "$v" 1e-20) "the benches' gmin = $v S, spec 1e-20 S"
v=$(tclval scripts/kitcompare.tcl RTOL);  line kitcompare.ratio $(same "$v" 0.05) "kitcompare.tcl RTOL = $v, spec 0.05"
t=$(awk '/^set TARGETS \{/ {s = 1; next} s && /^\}/ {s = 0} s {printf "%s=%s ", $1, $3}' scripts/kitcompare.tcl)
# issue 31: 5x below the kit at tt 125 C, 10x at tt 25 C, both delays (20 fF, FO4) at most 1.5x
line kitcompare.target $([ "$t" = "leak125=0.2 leak25=0.1 delay20=1.5 fo4=1.5 sites=1.0 " ] && echo pass || echo fail) "kitcompare.tcl TARGETS: $t(spec leak125 0.2, leak25 0.1, delay20 1.5, fo4 1.5, sites 1.0)"
python3 - <<'PY'
import importlib.util, os, sys
def load(name, path):
    sys.path.insert(0, os.path.dirname(path))
    s = importlib.util.spec_from_file_location(name, path); m = importlib.util.module_from_spec(s); s.loader.exec_module(m); return m
def line(gate, ok, what):
    print("gate %s limit must=pass got=%s %s" % (gate, "pass" if ok else "fail", what))
kc = load("kitcross", "tests/kitcross.py")
for key, spec in (("leak", 0.02), ("delay", 0.03), ("energy", 0.08), ("cin", 0.08), ("sites", 0.001)):
    line("kitcross." + key, kc.TOL.get(key) == spec, "kitcross.py TOL[%s] = %s, spec %s" % (key, kc.TOL.get(key), spec))
la = load("libaudit", "tests/audit/libaudit.py")
for kind, spec in (("delay", 0.15), ("transition", 0.15), ("capacitance", 0.15), ("energy", 0.25), ("leakage", 0.25)):
    extra = {"delay": ("DELAY_FLOOR", 0.1), "energy": ("ENERGY_FLOOR", 0.002), "leakage": ("LEAK_FLOOR", 0.001)}.get(kind)
    ok = la.TOL.get(kind) == spec and (extra is None or getattr(la, extra[0]) == extra[1])
    if kind == "energy": ok = ok and la.SWITCH_FRAC == 0.05
    line("audit.lib." + kind, ok, "libaudit.py TOL[%s] = %s, spec %s%s" % (kind, la.TOL.get(kind), spec,
         "" if extra is None else ", %s = %s, spec %s" % (extra[0], getattr(la, extra[0]), extra[1])))
line("audit.lib.constraint", (la.CON_REL, la.CON_ABS) == (0.15, 0.050), "libaudit.py CON_REL, CON_ABS = %s, %s, spec 0.15, 0.050 ns" % (la.CON_REL, la.CON_ABS))
fa = load("figaudit", "tests/audit/figaudit.py")
for kind, spec in (("delay", 0.15), ("energy", 0.25), ("leakage", 0.25), ("sizeleak", 0.05)):
    line("audit.fig." + kind, fa.TOL.get(kind) == spec, "figaudit.py TOL[%s] = %s, spec %s" % (kind, fa.TOL.get(kind), spec))
PY
