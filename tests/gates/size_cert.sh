#!/bin/bash
# Gate cases of the sizing certificate check (scripts/size.tcl -check, issue 31), run on
# inv_1's committed certificate (sizing/inv_1.cert) and damaged copies of it, through the
# check's own code.  The check passes only when the choice meets both bounds, each witness
# misses the bound it names on its arc, each refused sizing is refused by the engine again,
# and every candidate that leaks less than the choice is refused or slower than a witness.
#   size.cert  asbuilt            the certificate as committed: pass
#              witness.dropped    the witness that covers the most left out: fail
#              witness.meets      a witness replaced by the choice (it meets): fail
#              chosen.moreleaky   the choice moved to a faster, leakier candidate that
#                                 meets (n s2 L750, p s1.5 L500): fail (the committed
#                                 choice now leaks less, without a witness)
#              chosen.misses      the choice moved to a witness (misses 20 fF): fail
#              refused.drawn      the choice listed as refused (the engine draws it): fail
#              bound.past1ps      the reference's delays x 0.997 (each bound 1 ps lower):
#                                 the choice, 2 ps inside its 20 fF bound, still meets,
#                                 the witness 1 ps past it still misses: pass
#              bound.witness      the reference's 20 fF delay raised until the bound takes
#                                 in the witness that misses by 1 ps: fail
#              othercell          nand2_1's certificate given as inv_1's: fail
# Prints "gate size.cert <case> must=<pass|fail> got=<pass|fail> <detail>" per case.
# Needs build/kitcompare/kit/inv_1.fo4 (make kitcompare).
set -u
cd "$(dirname "$0")/../.." || exit 2
W=build/gates/sizecert
rm -rf $W && mkdir -p $W || exit 2
CERT=sizing/inv_1.cert
FO4=build/kitcompare/kit/inv_1.fo4
for f in $CERT $FO4 sizing/nand2_1.cert; do [ -f $f ] || { echo "size_cert.sh: $f missing (make kitcompare; sizing/ is committed)" >&2; exit 2; }; done
# case ID MUST CERT FO4
run() {
    local id=$1 must=$2 cert=$3 fo4=$4 got detail
    tclsh scripts/size.tcl -check inv_1 $W/work.$id $cert $W/$id.result $fo4 sky130_fd_sc_hvl__inv_1 >$W/$id.log 2>&1
    if [ -s $W/$id.result ] && tail -1 $W/$id.result | grep -q ' pass$'; then got=pass; else got=fail; fi
    detail=$( { [ -s $W/$id.result ] && cat $W/$id.result || grep -m1 '^size: ' $W/$id.log || tail -1 $W/$id.log; } | head -1 | sed 's/^ *//' | cut -c1-150)
    printf 'gate size.cert %s must=%s got=%s %s\n' "$id" "$must" "$got" "$detail"
}
chosen=$(sed -n 's/^chosen {\(.*\)}$/\1/p' $CERT)
# the witnesses as committed, first = the one the search picked first (covers the most)
first=$(grep -m1 '^    {sizing' $CERT)
run asbuilt pass $CERT $FO4
grep -v -F -x -- "$first" $CERT >$W/witness.dropped.cert
run witness.dropped fail $W/witness.dropped.cert $FO4
awk -v c="$chosen" 'done != 1 && /^    \{sizing/ { sub(/sizing \{[^}]*\}/, "sizing {" c "}"); done = 1 } { print }' $CERT >$W/witness.meets.cert
run witness.meets fail $W/witness.meets.cert $FO4
sed 's/^chosen {.*}$/chosen {sn 2 sp 1.5 ln 750 lp 500 stack none}/' $CERT >$W/chosen.moreleaky.cert
run chosen.moreleaky fail $W/chosen.moreleaky.cert $FO4
wsz=$(grep -m1 'kind d20' $CERT | sed 's/.*sizing {\([^}]*\)}.*/\1/')
sed "s/^chosen {.*}\$/chosen {$wsz}/" $CERT >$W/chosen.misses.cert
run chosen.misses fail $W/chosen.misses.cert $FO4
awk -v c="$chosen" '{ print } /^refused \{/ { print "    {sizing {" c "} why {planted}}" }' $CERT >$W/refused.drawn.cert
run refused.drawn fail $W/refused.drawn.cert $FO4
# the bounds moved through the reference's delays (DELAY <20 fF> <FO4> ns)
read -r r20 rfo <<<"$(awk '/^DELAY / { print $2, $3 }' $FO4)"
awk '/^DELAY / { printf "DELAY %.4f %.4f\n", $2 * 0.997, $3 * 0.997; next } { print }' $FO4 >$W/past.fo4
run bound.past1ps pass $CERT $W/past.fo4
# the witness closest to the 20 fF bound, its delay (ns, as measured by the search)
wn=$(awk '/kind d20/ { for (i = 1; i < NF; i++) if ($i == "ns") print $(i + 1) }' $CERT | sort -g | head -1)
awk -v w="$wn" '/^DELAY / { printf "DELAY %.4f %s\n", (w + 0.0006) / 1.35, $3; next } { print }' $FO4 >$W/witness.fo4
run bound.witness fail $CERT $W/witness.fo4
run othercell fail sizing/nand2_1.cert $FO4
