#!/bin/bash
# Run-time platform of the block flow (issue 6), all under build/blocks/ (git-ignored):
#   build/blocks/cells/     copies of our cell layouts (build/thickhop: .mag + gen_* device
#                           subcells, .gds, mapped .cdl): the merge and LVS read these, so a
#                           library rebuild running meanwhile cannot change them mid-flow
#   build/blocks/platform/thickhop_cuts.lef   a copy of lib/thickhop.lef (mcon cuts as OBS)
# Nothing of the kit or of $FLOW_HOME is copied; the kit tech LEF is read in place.
set -eu
cd "$(dirname "$0")/.."
.ci/kitcheck.sh || exit 1
src=build/thickhop
cells="inv_1 inv_2 inv_4 buf_2 buf_4 nand2_1 nor2_1 xor2_1 mux2_1 ha_1 fa_1 incdec_1 pri_1
       dfrtp_1 conb_1 lsup_1 tap decap_4 fill_1 fill_2 fill_4"
for c in $cells; do
    for e in mag gds cdl; do
        [ -s $src/thickhop__$c.$e ] || { echo "platform: missing $src/thickhop__$c.$e (run make first)" >&2; exit 1; }
    done
done
t0=$(date +%s.%N)
rm -rf build/blocks/cells.new
mkdir -p build/blocks/cells.new build/blocks/platform
for c in $cells; do cp $src/thickhop__$c.mag $src/thickhop__$c.gds $src/thickhop__$c.cdl build/blocks/cells.new/; done
for g in $src/gen_*; do cp -r $g build/blocks/cells.new/; done
rm -rf build/blocks/cells && mv build/blocks/cells.new build/blocks/cells
# the library LEF (its macros carry their mcon cuts as OBS: scripts/lef_cuts.py)
grep -q 'LAYER mcon' lib/thickhop.lef || { echo "platform: lib/thickhop.lef has no mcon obstructions (make release)" >&2; exit 1; }
cp lib/thickhop.lef build/blocks/platform/thickhop_cuts.lef
touch build/blocks/platform/stamp
printf 'BLOCKS-STEP platform: cells and LEF copied (%.1f s)\n' "$(echo "$(date +%s.%N) - $t0" | bc)"
