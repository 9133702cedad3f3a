#!/bin/bash
# Gate cases of the set-up checks: every entry point refuses to run without the kit
# (tests/nokit.sh: the kit missing in four ways must be refused with one nokit line, the
# kit present must get past the guard, and damaged guards must show), and test inputs
# are tracked (tests/tracked.sh: an untracked case, an ignored fixture, a path named but
# not tracked), and no tracked file names a kit that is not on this machine
# (tests/kitnames.sh: a sky130 variant not installed, PDK set to it).  They run in
# temporary copies; their case lines are passed on as they are.
set -u
TOP_DIR=$(cd "$(dirname "$0")/../.." && pwd)
W=$TOP_DIR/build/gates/setup; rm -rf $W; mkdir -p $W
bash $TOP_DIR/tests/nokit.sh >$W/nokit.txt 2>&1 || true
bash $TOP_DIR/tests/tracked.sh >$W/tracked.txt 2>&1 || true
bash $TOP_DIR/tests/kitnames.sh >$W/kitnames.txt 2>&1 || true
n=$(grep -c '^gate ' $W/nokit.txt); t=$(grep -c '^gate ' $W/tracked.txt); k=$(grep -c '^gate ' $W/kitnames.txt)
[ "$n" -gt 0 ] && [ "$t" -gt 0 ] && [ "$k" -gt 0 ] || { echo "setup gates: nokit.sh gave $n cases, tracked.sh $t, kitnames.sh $k (see $W)" >&2; exit 2; }
grep -h '^gate ' $W/nokit.txt $W/tracked.txt $W/kitnames.txt
exit 0
