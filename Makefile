# thick-hop: `make` builds every cell at both templates; `make test` proves them.
SHELL   := /bin/bash
CELLS   := tap inv_1 inv_2 inv_4 buf_2 buf_4 nand2_1 nor2_1 xor2_1 mux2_1 ha_1 incdec_1 pri_1 dfrtp_1 conb_1 decap_4 fill_1 fill_2 fill_4
# drawn, clean and checked at the thick template only: in the 2.72 um source row
# it does not yet route within the tap span (see README)
THICK_ONLY := fa_1
LOGIC   := $(filter-out tap,$(CELLS))
B       := build
SRC_MAG := $(CELLS:%=$(B)/thickhop_src/thickhop_src__%.mag)
THK_MAG := $(CELLS:%=$(B)/thickhop/thickhop__%.mag) $(THICK_ONLY:%=$(B)/thickhop/thickhop__%.mag)
ENGINE  := $(wildcard thickhop/*.tcl templates/*.tcl) scripts/build.tcl
RESULTS := $(CELLS:%=$(B)/thickhop_src/chk/thickhop_src__%.result) \
           $(CELLS:%=$(B)/thickhop/chk/thickhop__%.result) \
           $(THICK_ONLY:%=$(B)/thickhop/chk/thickhop__%.result) \
           $(B)/thickhop_src/chk/array.result $(B)/thickhop/chk/array.result
MAKEFLAGS += -j$(shell nproc)

.PHONY: all test clean damage
all: $(SRC_MAG) $(THK_MAG)

$(B)/thickhop_src/thickhop_src__%.mag: cells/%.tcl cells/%.cdl $(ENGINE)
	@scripts/build_cell.sh src $*
$(B)/thickhop/thickhop__%.mag: cells/%.tcl cells/%.cdl $(ENGINE)
	@scripts/build_cell.sh thick $*

$(B)/thickhop_src/chk/thickhop_src__%.result: $(B)/thickhop_src/thickhop_src__%.mag $(B)/thickhop_src/thickhop_src__tap.mag scripts/check_cell.*
	@scripts/check_cell.sh src $*
$(B)/thickhop/chk/thickhop__%.result: $(B)/thickhop/thickhop__%.mag $(B)/thickhop/thickhop__tap.mag scripts/check_cell.*
	@scripts/check_cell.sh thick $*
$(B)/thickhop_src/chk/array.result: $(SRC_MAG) scripts/array.*
	@scripts/array.sh src $(LOGIC)
$(B)/thickhop/chk/array.result: $(THK_MAG) scripts/array.*
	@scripts/array.sh thick $(LOGIC) $(THICK_ONLY)

damage: all
	@tests/damage.sh

test: $(RESULTS) damage
	@scripts/report.sh $(RESULTS)

clean:
	rm -rf $(B)
