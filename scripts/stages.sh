#!/bin/bash
# make test, stage by stage, each stage parallel inside (-j$(nproc)); prints the
# time of every stage and keeps the table in build/reports/stages.txt; ends with the
# list of what is not done (build/reports/unmet.md, from brief.tcl), pass or fail.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/reports
out=build/reports/stages.txt; : >$out.tmp
rc=0
for s in hygiene layouts cellchecks views viewchecks blocks damage gates; do
    echo "== stage $s"
    t0=$(date +%s)
    make --no-print-directory $s || { rc=1; echo "stage $s failed"; }
    printf '%-12s %5d s\n' $s $(( $(date +%s) - t0 )) >>$out.tmp
    [ $rc = 0 ] || break
done
mv $out.tmp $out
echo "stage times ($(nproc) cores):"; cat $out
# the sign-off table (its last step derives what is not done from the brief and checks
# UNMET.md against it); after a failed stage only the list of what is not done
if [ $rc = 0 ]; then
    make --no-print-directory report || rc=1
else
    make --no-print-directory -s unmet-derive
fi
exit $rc
