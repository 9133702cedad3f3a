# Block flow of issue 6: synthesis, P&R, STA, merged GDS, DRC, LVS and simulation of
# small blocks built from the thickhop cells only.  Included by the main Makefile, or
# stand-alone from the repository root:
#     make -f flow/blocks.mk blocks            # both blocks, results in build/blocks/chk/
#     make -f flow/blocks.mk build/blocks/chk/lockcode.result
#     make -f flow/blocks.mk blocks-damage     # planted faults (tests/blocks_damage.sh)
# Needs the cell layouts of `make` (build/thickhop/thickhop__<cell>.mag/.gds/.cdl).
# A FAIL result is kept (with its summary) but back-dated, so the next make runs it again.

# stand-alone (make -f flow/blocks.mk): the kit guard first (one line "nokit: ..." and exit 1
# without the sky130A kit); included, the Makefile has run it
_thb_alone := $(filter 1,$(words $(MAKEFILE_LIST)))
ifeq ($(_thb_alone),1)
include .ci/kitguard.mk
endif
# keep the including Makefile's default goal (this file may be included before its first rule)
_thb_saved_goal := $(.DEFAULT_GOAL)

THB_BLOCKS      := lockcode everycell
THB_BLOCKS_FLOW := flow/block.sh flow/synth.tcl flow/pnr.tcl flow/sta.tcl flow/merge.tcl \
                flow/signoff.tcl flow/v2spice.py flow/lvs_result.py
THB_BLOCKS_LIB  := lib/thickhop.lef lib/thickhop.v lib/thickhop__tt_025C_3v30.lib lib/thickhop__ss_100C_3v00.lib

.PHONY: blocks blocks-damage blocks-platform
blocks: $(THB_BLOCKS:%=build/blocks/chk/%.result)
	@cat $^

blocks-platform: build/blocks/platform/stamp

# the run-time copy of the cell layouts is taken again when a cell layout is rebuilt
build/blocks/platform/stamp: flow/platform.sh lib/thickhop.lef \
		$(wildcard build/thickhop/thickhop__*.gds build/thickhop/thickhop__*.mag build/thickhop/thickhop__*.cdl)
	bash flow/platform.sh

build/blocks/chk/%.result: blocks/%.v blocks/%.sdc blocks/%_model.py blocks/%_tb.v \
		$(THB_BLOCKS_FLOW) $(THB_BLOCKS_LIB) build/blocks/platform/stamp
	@mkdir -p build/blocks/chk
	bash flow/block.sh $* || { touch -d '2000-01-01' $@; exit 1; }

blocks-damage: $(THB_BLOCKS:%=build/blocks/chk/%.result)
	bash tests/blocks_damage.sh

# stand-alone (make -f flow/blocks.mk): default goal `blocks`; included: unchanged
ifeq ($(_thb_alone),1)
.DEFAULT_GOAL := $(or $(_thb_saved_goal),blocks)
else
.DEFAULT_GOAL := $(_thb_saved_goal)
endif
