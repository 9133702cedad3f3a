#!/bin/bash
# The independent audit (issue 14), end to end: the gates' self-tests, the audit's own
# extraction (tests/audit/extract.sh; also the kit's twins of the sized cells), the Liberty and the datasheets (libaudit.py), the
# leakage, sizing and level-shifter reports (figaudit.py).  Full tables in
# build/audit/libaudit.txt and build/audit/figaudit.txt; one summary line on stdout.
#   tests/audit/run.sh          measure and compare; exit 1 on any disagreement
#                               (AUDIT_FO4_ROWS=K: see the measure line)
#   tests/audit/run.sh plant    planted faults on copies of the Liberty and the reports,
#                               judged against the last measurements; exit 1 if one passes
set -u
cd "$(dirname "$0")/../.."
# no kit: one line "nokit: <what is missing>" and exit 1 (.ci/kitcheck.sh reads only the
# environment and the file system: nothing of scripts/ or thickhop/ is run)
.ci/kitcheck.sh || exit 1
A=build/audit; mkdir -p $A
py() { python3 "$@"; }
if [ "${1:-}" = plant ]; then
    py tests/audit/libaudit.py plant >$A/plant_lib.txt 2>&1; a=$?
    py tests/audit/figaudit.py plant >$A/plant_fig.txt 2>&1; b=$?
    cat $A/plant_lib.txt $A/plant_fig.txt
    [ $a = 0 ] && [ $b = 0 ]; exit $?
fi
t0=$(date +%s); J=$(nproc)
st1=$(py tests/audit/libaudit.py selftest 2>&1 | tail -1); st2=$(py tests/audit/figaudit.py selftest 2>&1 | tail -1)
echo "audit: extraction" >&2
tests/audit/extract.sh >$A/extract.log 2>&1 || { echo "audit: extraction failed (see $A/extract.log) FAIL"; exit 1; }
echo "audit: Liberty and datasheets ($J workers)" >&2
py tests/audit/libaudit.py measure --jobs $J >$A/libmeasure.log 2>&1; m1=$?
echo "audit: reports" >&2
# AUDIT_FO4_ROWS=K: the sizing report's FO4 of K Pareto rows per cell only (figaudit.py
# measure --fo4-rows; every row's leakage and d20 and the chosen's and the reference's FO4
# stay measured); unset: every row's
py tests/audit/figaudit.py measure --jobs $J ${AUDIT_FO4_ROWS:+--fo4-rows $AUDIT_FO4_ROWS} >$A/figmeasure.log 2>&1; m2=$?
py tests/audit/libaudit.py compare build/thickhop/lib --report $A/libaudit.txt >/dev/null 2>&1; c1=$?
py tests/audit/figaudit.py compare >$A/figaudit.txt 2>&1; c2=$?
dt=$(( $(date +%s) - t0 ))
nlib=$(awk '/^entry type/ {on = 1; next} on && NF == 0 {exit} on {n++} END {print n + 0}' $A/libaudit.txt 2>/dev/null)
nsam=$(awk '/^entry type/ {on = 1; next} on && NF == 0 {exit} on && $0 !~ /^structure|^coverage/ {for (i = 1; i <= NF; i++) if ($i ~ /^[0-9]+$/) {s += $i; break}} END {print s + 0}' $A/libaudit.txt 2>/dev/null)
nfig=$(grep -E '^\s+(leakage|sizeleak|delay|energy|lowest)' $A/figaudit.txt 2>/dev/null | awk '{s += $2} END {print s + 0}')
ok=pass
{ [ $m1 = 0 ] && [ $m2 = 0 ] && [ $c1 = 0 ] && [ $c2 = 0 ] && [[ "$st1" == "selftest ok"* ]] && [[ "$st2" == "selftest ok"* ]]; } || ok=FAIL
printf 'Liberty+datasheets %s rows, %s samples: %s; reports %s figures: %s; %s / %s; %d s %s\n' \
    "$nlib" "$nsam" "$(tail -1 $A/libaudit.txt 2>/dev/null | sed 's/^libaudit: //')" "$nfig" "$(tail -1 $A/figaudit.txt 2>/dev/null | sed 's/^figaudit compare: //')" \
    "${st1%% (*}" "${st2%% (*}" $dt $ok
[ $ok = pass ]
