#!/bin/bash
# Cells of different gate length abut in every order (issue 31), thick template:
#   labut.sh [WORKDIR]  -> WORKDIR.result (one line; WORKDIR defaults to build/thickhop/chk/labut)
# Builds CELL (default inv_1) at every gate length the template offers (lchoices; n and p
# at the same L, width scale 1) and stacked n and p at the longest L, each into a folder
# of its own, then scripts/labut.tcl abuts them in rows in every order (flipped too) and
# runs Magic drc(full); the kit's KLayout deck runs on its GDS.
# The tap is built once, into WORKDIR/tap.
# env: LABUT_CELL (default inv_1); LABUT_REUSE=1 keeps variants already built in WORKDIR
#      (a damaged copy is checked on them); LABUT_ONLY="TAG ..." checks those variants only;
#      LABUT_FLIP=0 leaves out the flips (the gate cases keep small).
set -u
. "$(dirname "$0")/lib.sh"
t=thick; p=$(prefix_of $t); c=${LABUT_CELL:-inv_1}
work=${1:-$TOP_DIR/build/$(lib_of $t)/chk/labut}; mkdir -p $work
work=$(cd $work && pwd); res=$work.result; rm -f $res $work/build.err
tv() { tclsh <(echo "puts [dict get [source $TOP_DIR/templates/$t.tcl] $1]"); }
ls=$(tv lchoices); lmax=$(echo $ls | tr ' ' '\n' | sort -n | tail -1)
sizes=()
for l in $ls; do sizes+=("L$l|sn 1 sp 1 ln $l lp $l stack none"); done
for s in $(tv stacks); do [ $s = none ] || sizes+=("st$s$lmax|sn 1 sp 1 ln $lmax lp $lmax stack $s"); done
vars=""; bad=""
for e in "${sizes[@]}"; do
    tag=${e%%|*}; sz=${e#*|}; d=$work/$tag
    [ -n "${LABUT_ONLY:-}" ] && [[ " $LABUT_ONLY " != *" $tag "* ]] && continue
    if [ "${LABUT_REUSE:-0}" != 1 ] || [ ! -f $d/$p$c.mag ]; then
        rm -rf $d; mkdir -p $d
        TH_SIZE="$sz" $TOP_DIR/scripts/build_cell.sh $t $c $d >/dev/null 2>>$work/build.err || bad="$bad $tag"
    fi
    vars="$vars $tag $d"
done
[ -f $work/tap/${p}tap.mag ] || $TOP_DIR/scripts/build_cell.sh $t tap $work/tap >/dev/null 2>>$work/build.err || bad="$bad tap"
nv=$(( $(echo $vars | wc -w) / 2 ))
TH_VARIANTS="$vars" TH_TAPDIR=$work/tap TH_CELL=$c TH_PREFIX=$p TH_TAP_PITCH=$(tap_pitch $t) TH_FLIP=${LABUT_FLIP:-1} TH_WORK=$work \
    magic_run "$TOP_DIR/scripts/labut.tcl" >$work/magic.log 2>&1
mdrc=$(awk '/^magic_drc/ {print $2}' $work/labut.drc 2>/dev/null); mdrc=${mdrc:-ERR}
kdrc=$(klayout_drc $work/labut.gds labut $work/labut.lyrdb)
pairs=$(tail -1 $work/labut.pairs 2>/dev/null | awk '{print $2}'); pairs=${pairs:-none}
rows=$(tail -1 $work/labut.pairs 2>/dev/null | awk '{print $4}')
ok=pass
[ -z "$bad" ] && [ "$mdrc" = 0 ] && [ "$kdrc" = 0 ] && [ "${pairs%/*}" = "${pairs#*/}" ] && [ "$pairs" != none ] && [ $nv -ge 2 ] || ok=FAIL
printf '%-24s %-6s %s variants of %s (%s), pairs=%s rows=%s magic=%s klayout=%s%s %s\n' "labut(L abutment)" $t $nv $c \
    "$(echo $vars | awk '{for (i = 1; i <= NF; i += 2) printf "%s%s", (i > 1 ? " " : ""), $i}')" "$pairs" "${rows:-0}" "$mdrc" "$kdrc" \
    "${bad:+ build failed:$bad}" $ok >$res
cat $res
