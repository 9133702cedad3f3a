#!/bin/bash
# Every gate of `make test` at its limit (issue 15).  Runs the case scripts
# tests/gates/<group>.sh, each of which prints one line per case:
#     gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# ("must=fail": the case lies just past the gate's limit and the gate must refuse it;
#  "must=pass": just inside, and the gate must accept it), collects them into
# build/reports/gates.txt, and fails when
#   - a case's outcome differs from what it must be,
#   - a group script could not run (exit status other than 0),
#   - the gate table of docs/gates.md ("## Gates at their limits") and the cases run differ:
#     every case the table names must have run with the outcome the table gives it,
#     and every case run must be in the table; every gate has a case on each side.
# usage: tests/gates/run.sh [GROUP...]   (default: every tests/gates/*.sh but run.sh)
set -u
. "$(dirname "$0")/../../scripts/lib.sh"   # TOP_DIR, magic_run, lvs_run, ...
G=$TOP_DIR/build/gates; mkdir -p $G $TOP_DIR/build/reports
out=$TOP_DIR/build/reports/gates.txt
groups=("$@")
[ ${#groups[@]} -gt 0 ] || groups=($(cd $TOP_DIR/tests/gates && ls *.sh | grep -v '^run\.sh$' | sed 's/\.sh$//'))
# groups in parallel (each group keeps its own work folder build/gates/<group>/)
printf '%s\n' "${groups[@]}" | xargs -P $(nproc) -I{} bash -c \
    "t0=\$(date +%s); bash $TOP_DIR/tests/gates/{}.sh >$G/{}.out 2>$G/{}.err; echo \$? >$G/{}.rc; echo \"gates {}: \$(grep -c '^gate ' $G/{}.out) cases, \$((\$(date +%s) - t0)) s\""
bad=0
: >$out.tmp
for g in "${groups[@]}"; do
    rc=$(cat $G/$g.rc 2>/dev/null || echo none)
    if [ "$rc" != 0 ]; then echo "group $g did not run (exit $rc): $(tail -2 $G/$g.err | tr '\n' ' ')" >>$out.tmp; bad=$((bad+1)); fi
    grep '^gate ' $G/$g.out >>$out.tmp
done
# a case whose outcome is not what it must be
wrong=$(awk '$1 == "gate" { m = $4; sub("must=", "", m); o = $5; sub("got=", "", o); if (m != o) print }' $out.tmp)
# the table of docs/gates.md: gate id in column 1, cases that must fail in 5, that must pass in 6
table() { awk -F'|' '/^## Gates at their limits/ {s = 1; next} s && /^## / {s = 0}
    s && $2 ~ /^ *`[a-z0-9_.]+`/ {
        id = $2; gsub(/[ `]/, "", id)
        n = split($6, f, ","); for (i = 1; i <= n; i++) { c = f[i]; gsub(/[ `]/, "", c); if (c != "") print id, c, "fail" }
        n = split($7, p, ","); for (i = 1; i <= n; i++) { c = p[i]; gsub(/[ `]/, "", c); if (c != "") print id, c, "pass" } }' "$1" | sort; }
readme=$(table $TOP_DIR/docs/gates.md)
ran=$(awk '$1 == "gate" { m = $4; sub("must=", "", m); print $2, $3, m }' $out.tmp | sort)
only_readme=$(comm -23 <(echo "$readme") <(echo "$ran") | sed '/^$/d')
only_ran=$(comm -13 <(echo "$readme") <(echo "$ran") | sed '/^$/d')
# every gate of the table has a case on each side
onesided=$(echo "$readme" | awk 'NF {s[$1] = s[$1] " " $3} END {for (g in s) if (s[g] !~ /fail/ || s[g] !~ /pass/) print g}')
{
    echo "gates at their limits ($(date -u +%Y-%m-%dT%H:%MZ)): must = what the gate must do with the case"
    printf '%-22s %-28s %-10s %-9s %s\n' gate case must got detail
    awk '$1 == "gate" { d = ""; for (i = 6; i <= NF; i++) d = d " " $i; printf "%-22s %-28s %-10s %-9s%s\n", $2, $3, $4, $5, d }' $out.tmp
    grep -v '^gate ' $out.tmp
    [ -z "$wrong" ] || { echo "WRONG OUTCOME:"; echo "$wrong"; }
    [ -z "$only_readme" ] || { echo "IN THE TABLE (docs/gates.md) BUT NOT RUN:"; echo "$only_readme"; }
    [ -z "$only_ran" ] || { echo "RUN BUT NOT IN THE TABLE (docs/gates.md):"; echo "$only_ran"; }
    [ -z "$onesided" ] || { echo "GATES WITHOUT A CASE ON EACH SIDE:"; echo "$onesided"; }
} >$out
rm -f $out.tmp
ncase=$(grep -c '^gate ' <(echo "$ran" | sed 's/^/gate /')); ngate=$(echo "$ran" | awk 'NF {print $1}' | sort -u | wc -l)
nw=$(echo "$wrong" | sed '/^$/d' | wc -l); nr=$(echo "$only_readme" | sed '/^$/d' | wc -l); nn=$(echo "$only_ran" | sed '/^$/d' | wc -l); no=$(echo "$onesided" | sed '/^$/d' | wc -l)
# the runner's own damaged copies: a table without one case, with one case in the
# other column, and a case whose outcome is wrong must each be seen
st=""; first=$(echo "$readme" | head -1)
if [ -n "$first" ]; then
    drop=$(grep -vF -- "\`$(echo $first | cut -d' ' -f2)\`" $TOP_DIR/docs/gates.md | table /dev/stdin)
    [ -n "$(comm -13 <(echo "$drop") <(echo "$ran") | sed '/^$/d')" ] || st="$st a dropped case passed;"
    flip=$(echo "$readme" | awk 'NR == 1 {$3 = ($3 == "fail" ? "pass" : "fail")} {print}' | sort)
    [ -n "$(comm -3 <(echo "$flip") <(echo "$ran") | sed '/^$/d')" ] || st="$st a case in the other column passed;"
fi
echo 'gate x y must=fail got=pass' | awk '$1 == "gate" { m = $4; sub("must=", "", m); o = $5; sub("got=", "", o); if (m != o) f = 1 } END { exit !f }' || st="$st a wrong outcome passed;"
[ -z "$st" ] || echo "RUNNER SELF-TEST FAILED:$st" >>$out
ok=pass; [ -z "$st" ] && [ $bad = 0 ] && [ $nw = 0 ] && [ $nr = 0 ] && [ $nn = 0 ] && [ $no = 0 ] || ok=FAIL
echo "$ngate gates, $ncase cases; wrong outcome $nw; table-only $nr; unlisted $nn; one-sided $no; groups not run $bad $ok"
[ $ok = pass ]
