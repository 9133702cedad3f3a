# Block flow of issue 6: synthesis, P&R, STA, merged GDS, DRC, LVS and simulation of
# small blocks built from the thickhop cells only.  Included by the main Makefile, or
# stand-alone from the repository root:
#     make -f flow/blocks.mk blocks            # both blocks, results in build/blocks/chk/
#     make -f flow/blocks.mk build/blocks/chk/lockcode.result
#     make -f flow/blocks.mk blocks-damage     # planted faults (tests/blocks_damage.sh)
#     make -f flow/blocks.mk blocks-gates      # gate cases at the limit (tests/gates/block.sh)
# The blocks' timing spec is blocks/spec.tcl; THB_CHECKS are the checks across blocks
# (build/blocks/chk/spec.result: tests/spec_check.tcl, after every block's STA).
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
THB_BLOCKS_FLOW := flow/block.sh flow/synth.tcl flow/pnr.tcl flow/sta.tcl flow/spec_util.tcl flow/merge.tcl \
                flow/signoff.tcl flow/v2spice.py flow/lvs_result.py
THB_BLOCKS_LIB  := lib/thickhop.lef lib/thickhop.v lib/thickhop__tt_025C_3v30.lib lib/thickhop__ss_100C_3v00.lib \
                lib/thickhop__ff_n40C_3v60.lib
THB_CHECKS      := build/blocks/chk/spec.result

.PHONY: blocks blocks-damage blocks-platform blocks-gates
blocks: $(THB_BLOCKS:%=build/blocks/chk/%.result) $(THB_CHECKS)
	@cat $^

blocks-platform: build/blocks/platform/stamp

# the run-time copy of the cell layouts is taken again when a cell layout is rebuilt
build/blocks/platform/stamp: flow/platform.sh lib/thickhop.lef \
		$(wildcard build/thickhop/thickhop__*.gds build/thickhop/thickhop__*.mag build/thickhop/thickhop__*.cdl)
	bash flow/platform.sh

build/blocks/chk/%.result: blocks/%.v blocks/%.sdc blocks/%.require blocks/spec.tcl blocks/%_model.py blocks/%_tb.v \
		$(THB_BLOCKS_FLOW) $(THB_BLOCKS_LIB) build/blocks/platform/stamp
	@mkdir -p build/blocks/chk
	bash flow/block.sh $* || { touch -d '2000-01-01' $@; exit 1; }

# the spec test: every SDC, every corner run's set-up record (so after every block's STA),
# the Liberty limits and the RC rules each run read, against blocks/spec.tcl; one line
# per comparison in spec.log, its last line is the result
build/blocks/chk/spec.result: tests/spec_check.tcl blocks/spec.tcl flow/spec_util.tcl \
		$(THB_BLOCKS:%=blocks/%.sdc) $(wildcard lib/thickhop__*.lib) $(THB_BLOCKS:%=build/blocks/chk/%.result)
	@mkdir -p build/blocks/chk
	@tclsh tests/spec_check.tcl >build/blocks/chk/spec.log 2>&1; rc=$$?; \
	if [ $$rc -le 1 ]; then tail -1 build/blocks/chk/spec.log >$@; \
	else echo "spec could not run (rc=$$rc, build/blocks/chk/spec.log: $$(tail -1 build/blocks/chk/spec.log | cut -c1-120)) FAIL" >$@; fi; \
	cat $@; [ $$rc = 0 ] || { touch -d '2000-01-01' $@; exit 1; }

blocks-damage: $(THB_BLOCKS:%=build/blocks/chk/%.result)
	bash tests/blocks_damage.sh

blocks-gates: $(THB_BLOCKS:%=build/blocks/chk/%.result)
	bash tests/gates/block.sh

# stand-alone (make -f flow/blocks.mk): default goal `blocks`; included: unchanged
ifeq ($(_thb_alone),1)
.DEFAULT_GOAL := $(or $(_thb_saved_goal),blocks)
else
.DEFAULT_GOAL := $(_thb_saved_goal)
endif
