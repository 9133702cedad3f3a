# thick-hop: `make` builds every cell at both templates and the thick library's views;
# `make test` proves them.  `make update-lib` copies the regenerated views into lib/;
# `make release` does so only while UNMET.md holds no row.
SHELL   := /bin/bash
# without the sky130A kit: one line "nokit: ..." and exit 1, before anything is built
include .ci/kitguard.mk
# knobs of single steps (planted faults, block-flow experiments) never reach the recipes
# from the caller's environment: make and make test check what the sources say
unexport TH_FORCE TH_GMIN SKIP_PNR NETLIST_OVERRIDE MODEL_ARGS LVS_SCHEM_OVERRIDE LVS_VERILOG UTIL
CELLS   := tap inv_1 inv_2 inv_4 buf_2 buf_4 nand2_1 nor2_1 xor2_1 mux2_1 ha_1 fa_1 incdec_1 pri_1 dfrtp_1 conb_1 decap_4 fill_1 fill_2 fill_4
# cells drawn and checked at the thick template only (none at present)
THICK_ONLY :=
THK_CELLS := $(CELLS) $(THICK_ONLY)
# level shifters: thick library only, sized by their own benches (cells/<cell>.tcl keeps
# the chosen widths; scripts/lsup_size.tcl shows the trade-off), checked like every cell
# plus the shifter benches (scripts/lsup_bench.tcl)
LS_CELLS := lsup_1
LOGIC   := $(filter-out tap,$(CELLS))
CORNERS := tt_025C_3v30 ss_100C_3v00 ff_n40C_3v60 tt_125C_3v30
B       := build
T       := $(B)/thickhop
SRC_MAG := $(CELLS:%=$(B)/thickhop_src/thickhop_src__%.mag)
THK_MAG := $(THK_CELLS:%=$(T)/thickhop__%.mag)
LS_MAG  := $(LS_CELLS:%=$(T)/thickhop__%.mag)
# every cell of the thick library's views (LEF, Liberty, Verilog, datasheets)
VIEW_CELLS := $(THK_CELLS) $(LS_CELLS)
ENGINE  := thickhop/engine.tcl thickhop/router.tcl thickhop/retarget.tcl thickhop/thickhop.tcl $(wildcard templates/*.tcl) scripts/build.tcl
BENCH   := thickhop/bench.tcl thickhop/models.tcl templates/corners.tcl
# the blocks of issue 6 (proof block lockcode, every-cell block): flow/blocks.mk
include flow/blocks.mk
RESULTS := $(CELLS:%=$(B)/thickhop_src/chk/thickhop_src__%.result) \
           $(THK_CELLS:%=$(T)/chk/thickhop__%.result) \
           $(LS_CELLS:%=$(T)/chk/thickhop__%.result) $(LS_CELLS:%=$(T)/chk/%.bench.result) \
           $(B)/thickhop_src/chk/array.result $(T)/chk/array.result \
           $(T)/chk/lef.result $(T)/chk/liberty.result $(T)/chk/verilog.result $(T)/chk/kitxor.result \
           $(T)/chk/kitcompare.result $(T)/chk/readme.result $(T)/chk/gmin.result $(T)/chk/audit.result \
           $(THB_BLOCKS:%=$(B)/blocks/chk/%.result) $(THB_CHECKS) $(B)/blocks/chk/blockleak.result
LIBS    := $(CORNERS:%=$(T)/lib/thickhop__%.lib)
VIEWS   := $(T)/thickhop.lef $(LIBS) $(T)/thickhop.v
DATASHEETS := $(VIEW_CELLS:%=$(T)/datasheets/%.md)
MAKEFLAGS += -j$(shell nproc)
# keep every intermediate (extractions, scales, per-cell Liberty groups)
.SECONDARY:
MODELS  := $(wildcard cells/*.v)

.PHONY: all test clean damage release
all: $(SRC_MAG) $(THK_MAG) $(LS_MAG) $(LS_CELLS:%=$(T)/reports/%.txt) $(VIEWS) $(T)/reports/sizing.txt $(T)/reports/leakage.txt datasheets
.PHONY: datasheets
datasheets: $(DATASHEETS)

# ---- sizing (thick): n and p widths and lengths and stacking with least leakage under
# the delay bounds, relative to the kit's cell of the same function (its extraction,
# kitcompare's; SIZE_RULE below, after the pairs), else to ours at the kit's sizing
# the reset flop: scripts/size_seq.tcl, CLK->Q against the kit's extracted flop
SIZE_SEQ  := dfrtp_1
SIZE_DEPS := $(MODELS) scripts/size.tcl scripts/size_seq.tcl $(BENCH) templates/thick.tcl thickhop/engine.tcl thickhop/retarget.tcl

# ---- layout
$(B)/thickhop_src/thickhop_src__%.mag: cells/%.tcl cells/%.cdl $(ENGINE)
	@scripts/build_cell.sh src $*
$(T)/thickhop__%.mag: cells/%.tcl cells/%.cdl $(ENGINE) $(T)/size/%.scale
	@TH_SIZE="$$(cat $(T)/size/$*.scale)" scripts/build_cell.sh thick $*
$(LS_MAG): $(T)/thickhop__%.mag: cells/%.tcl cells/%.cdl $(ENGINE)
	@scripts/build_cell.sh thick $*

# ---- level-shifter benches on the extraction: lowest working LVPWR per corner, swing,
# delay, energy, leakage with LVPWR on and off, Monte Carlo, thin-oxide stress
$(LS_CELLS:%=$(T)/reports/%.txt): $(T)/reports/%.txt: $(T)/pex/thickhop__%.pex.spice scripts/lsup_bench.tcl templates/corners.tcl
	@mkdir -p $(@D) $(T)/bench/$*; echo "bench  $*"; rm -f $@; \
	 tclsh scripts/lsup_bench.tcl $< $(T)/bench/$* $@.tmp >$(T)/bench/$*.log 2>&1; rc=$$?; \
	 [ -f $@.tmp ] && mv $@.tmp $@; [ $$rc = 0 ] || { tail -3 $(T)/bench/$*.log >&2; true; }; echo $$rc >$(T)/bench/$*.rc
$(LS_CELLS:%=$(T)/chk/%.bench.result): $(T)/chk/%.bench.result: $(T)/reports/%.txt
	@mkdir -p $(@D); rc=$$(cat $(T)/bench/$*.rc); last=$$(tail -1 $(T)/bench/$*.log); \
	 printf '%-10s %-6s benches: %s %s\n' $* thick "$$last" $$([ "$$rc" = 0 ] && echo pass || echo FAIL) >$@; cat $@

# ---- checks per cell
$(B)/thickhop_src/chk/thickhop_src__%.result: $(B)/thickhop_src/thickhop_src__%.mag $(B)/thickhop_src/thickhop_src__tap.mag scripts/check_cell.*
	@scripts/check_cell.sh src $*
$(T)/chk/thickhop__%.result: $(T)/thickhop__%.mag $(T)/thickhop__tap.mag scripts/check_cell.*
	@scripts/check_cell.sh thick $*
$(B)/thickhop_src/chk/array.result: $(SRC_MAG) scripts/array.*
	@scripts/array.sh src $(LOGIC)
$(T)/chk/array.result: $(THK_MAG) $(LS_MAG) scripts/array.*
	@TH_ISLAND_CELLS="$(LS_CELLS)" scripts/array.sh thick $(LOGIC) $(THICK_ONLY) $(LS_CELLS) $(LS_CELLS)

# ---- LEF: Magic's lef write per cell, merged with the SITE into one library
$(T)/lef/thickhop__%.lef: $(T)/thickhop__%.mag scripts/lef.tcl templates/thick.tcl
	@mkdir -p $(@D); TH_DIR=$(T) TH_TOP=thickhop__$* TH_OUT=$(@D) scripts/magic.sh scripts/lef.tcl >$(@D)/thickhop__$*.log 2>&1; \
	 [ -f $@ ] || { grep -h '^thickhop:' $(@D)/thickhop__$*.log >&2; echo "LEF of $* failed (see $(@D)/thickhop__$*.log)" >&2; exit 1; }
# ... plus each cell's mcon cuts as OBS (scripts/lef_cuts.py: Magic's lef write leaves them out)
$(T)/thickhop.lef: $(VIEW_CELLS:%=$(T)/lef/thickhop__%.lef) scripts/lef_lib.sh scripts/lef_cuts.py templates/thick.tcl
	@scripts/lef_lib.sh thick $(T)/lef $@.nocuts $(VIEW_CELLS) && \
	 klayout -b -r scripts/lef_cuts.py -rd lef_in=$@.nocuts -rd gds_dir=$(T) -rd lef_out=$@.tmp >$(T)/lef/cuts.log 2>&1 && \
	 mv $@.tmp $@ || { cat $(T)/lef/cuts.log >&2; exit 1; }
# every PORT RECT on its net's layout shape, and the committed LEF equals the regenerated one
$(T)/chk/lef.result: $(T)/thickhop.lef scripts/lefcheck.tcl lib/thickhop.lef
	@mkdir -p $(@D)/lef; rm -f $@ $(@D)/lef/lefcheck.txt; \
	 TH_LEF=$< TH_DIR=$(T) TH_WORK=$(@D)/lef scripts/magic.sh scripts/lefcheck.tcl >$(@D)/lef/magic.log 2>&1; rc=$$?; \
	 n=$$(grep -c ' ok$$' $(@D)/lef/lefcheck.txt 2>/dev/null); bad=$$(grep -m1 ' FAIL ' $(@D)/lef/lefcheck.txt 2>/dev/null); \
	 cmp -s $< lib/thickhop.lef && same=yes || same=no; \
	 ok=pass; [ $$rc = 0 ] && [ "$$n" = $(words $(VIEW_CELLS)) ] && [ $$same = yes ] || ok=FAIL; \
	 printf '%-24s %-6s pins on shapes %s/%s, lib/thickhop.lef current=%s %s%s\n' "lef(all macros)" thick "$${n:-0}" $(words $(VIEW_CELLS)) $$same "$${bad:+($$bad) }" $$ok >$@; cat $@

# ---- extraction with parasitic capacitance, for characterisation and leakage
$(T)/pex/thickhop__%.pex.spice: $(T)/thickhop__%.mag scripts/pex.tcl
	@mkdir -p $(@D)/$*; TH_DIR=$(CURDIR)/$(T) TH_TOP=thickhop__$* TH_WORK=$(CURDIR)/$(@D)/$* scripts/magic.sh scripts/pex.tcl >$(@D)/$*.log 2>&1; \
	 cp $(@D)/$*/thickhop__$*.pex.spice $@
$(B)/thickhop_src/pex/thickhop_src__%.pex.spice: $(B)/thickhop_src/thickhop_src__%.mag scripts/pex.tcl
	@mkdir -p $(@D)/$*; TH_DIR=$(CURDIR)/$(B)/thickhop_src TH_TOP=thickhop_src__$* TH_WORK=$(CURDIR)/$(@D)/$* scripts/magic.sh scripts/pex.tcl >$(@D)/$*.log 2>&1; \
	 cp $(@D)/$*/thickhop_src__$*.pex.spice $@

# ---- leakage over all input states, 25 C and 125 C, source and thick
$(T)/leak/%.txt: $(T)/pex/thickhop__%.pex.spice scripts/leak.tcl $(BENCH) $(MODELS)
	@mkdir -p $(@D); tclsh scripts/leak.tcl thick $* $< $(@D)/work >$@.tmp && mv $@.tmp $@
$(B)/thickhop_src/leak/%.txt: $(B)/thickhop_src/pex/thickhop_src__%.pex.spice scripts/leak.tcl $(BENCH) $(MODELS)
	@mkdir -p $(@D); tclsh scripts/leak.tcl src $* $< $(@D)/work >$@.tmp && mv $@.tmp $@
$(T)/reports/leakage.txt: $(VIEW_CELLS:%=$(T)/leak/%.txt) $(CELLS:%=$(B)/thickhop_src/leak/%.txt) scripts/leak_report.sh
	@mkdir -p $(@D); scripts/leak_report.sh $@ $(VIEW_CELLS) >/dev/null

# ---- Liberty: one ngspice session per cell and corner
define CHAR_RULE
$(T)/char/$(1)/%.lib: $(T)/pex/thickhop__%.pex.spice scripts/char.tcl scripts/char_seq.tcl $(BENCH) $(MODELS)
	@mkdir -p $$(@D)/work; tclsh scripts/char.tcl $$* $(1) $$< $$(@D)/work/$$* $$@ 2>$$(@D)/$$*.err || { cat $$(@D)/$$*.err >&2; exit 1; }
$(T)/lib/thickhop__$(1).lib: $(VIEW_CELLS:%=$(T)/char/$(1)/%.lib) scripts/liberty.tcl
	@mkdir -p $$(@D); tclsh scripts/liberty.tcl $(1) $$@ $(VIEW_CELLS:%=$(T)/char/$(1)/%.lib)
endef
$(foreach c,$(CORNERS),$(eval $(call CHAR_RULE,$(c))))
$(T)/chk/liberty.result: $(LIBS) $(CORNERS:%=lib/thickhop__%.lib) scripts/libcheck.sh scripts/libcmp.tcl scripts/arccheck.tcl
	@scripts/libcheck.sh $(CORNERS) >$@; cat $@

# ---- Verilog: models with specify blocks; function, arcs and faults checked by Icarus
$(T)/thickhop.v: $(wildcard cells/*.v) $(wildcard cells/*.cdl) scripts/verilog.tcl Makefile
	@tclsh scripts/verilog.tcl $@
$(T)/chk/verilog.result: $(T)/thickhop.v lib/thickhop.v tests/verilog_check.sh tests/verilog_check.tcl
	@mkdir -p $(@D); if tests/verilog_check.sh >$(@D)/verilog.log 2>&1 && cmp -s $< lib/thickhop.v; then r=pass; else r=FAIL; fi; \
	 printf '%-24s %-6s %s %s\n' "verilog(all cells)" thick "$$(grep -c PASS $(@D)/verilog.log) cell checks, lib/thickhop.v current=$$(cmp -s $< lib/thickhop.v && echo yes || echo no)" $$r >$@; cat $@

# ---- datasheets: one page per thick cell, with a KLayout picture of the layout
$(T)/datasheets/%.png: $(T)/thickhop__%.mag scripts/render.py
	@mkdir -p $(@D); klayout -zz -r scripts/render.py -rd gds=$(T)/thickhop__$*.gds -rd png=$@ >/dev/null 2>&1
$(T)/datasheets/%.md: $(LIBS) $(T)/datasheets/%.png $(T)/size/%.scale scripts/datasheet.tcl
	@tclsh scripts/datasheet.tcl $* $(T)/lib $(T)/size $(T)/datasheets/$*.png $@
$(LS_CELLS:%=$(T)/datasheets/%.md): $(T)/datasheets/%.md: $(LIBS) $(T)/datasheets/%.png $(T)/reports/%.txt scripts/datasheet.tcl
	@tclsh scripts/datasheet.tcl $* $(T)/lib $(T)/size $(T)/datasheets/$*.png $@ $(T)/reports/$*.txt

# ---- no cell of ours equals a kit cell (diffusion, poly, met1 XOR, 8 orientations).
# In make test (viewchecks; the planted copy in the damage stage).  `make kitxor` runs
# both by hand.
KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
# the anchors beside the project (../shared), wherever the clone lives on this machine
KIT_HVL ?= $(firstword $(wildcard $(abspath $(CURDIR)/../shared/anchors/sky130_fd_sc_hvl/gds) /work/shared/anchors/sky130_fd_sc_hvl/gds) \
             $(abspath $(CURDIR)/../shared/anchors/sky130_fd_sc_hvl/gds))
export KITXOR_HVL := $(KIT_HVL)
.PHONY: kitxor
kitxor: $(T)/chk/kitxor.result
	@KITXOR_HVL=$(KIT_HVL) tests/damage_kitxor.sh
# every cell of both libraries against every hd cell and every hvl anchor cell
$(T)/chk/kitxor.result: $(SRC_MAG) $(THK_MAG) $(LS_MAG) scripts/kitxor.py
	@mkdir -p $(T)/chk/kitxor; klayout -b -r scripts/kitxor.py -rd ours="$(SRC_MAG:.mag=.gds) $(THK_MAG:.mag=.gds) $(LS_MAG:.mag=.gds)" \
	   -rd kit="$(KIT_HD) $(KIT_HVL)" -rd report=$(T)/chk/kitxor/report.txt >$(T)/chk/kitxor/log 2>&1; rc=$$?; \
	 nk=$$(sed -n 's/^ours: \([0-9]*\) cells.*kit: \([0-9]*\) cells.*/\1 ours vs \2 kit cells/p' $(T)/chk/kitxor/report.txt 2>/dev/null); \
	 ne=$$(sed -n 's/^equal pairs: //p' $(T)/chk/kitxor/report.txt 2>/dev/null); \
	 printf '%-24s %-6s %s, equal pairs %s %s\n' "kitxor(all cells)" both "$${nk:-no report}" "$${ne:-?}" $$([ $$rc = 0 ] && [ "$$ne" = 0 ] && echo pass || echo FAIL) >$@; cat $@

# ---- kitcompare (issue 13): our benches on our thick cells and on the kit's hvl cells of
# the same function (extracted by Magic from the anchors' GDS, read in place, under build/
# only): leakage at tt 25/125 C, delay and energy at 0.25 ns x 5/20 fF, input capacitance,
# area.  Writes build/reports/kitcompare.txt and the rows of the targets missed; the check
# fails when UNMET.md's kitcompare rows differ from them (`make unmet` rewrites them).
KC       := $(B)/kitcompare
# every cell of the thick library, with the kit's twin or - where the kit has none (ours is
# still measured: the README's cell table lists every cell)
KC_PAIRS := tap:- inv_1:inv_1 inv_2:inv_2 inv_4:inv_4 buf_2:buf_2 buf_4:buf_4 nand2_1:nand2_1 nor2_1:nor2_1 \
            xor2_1:xor2_1 mux2_1:mux2_1 ha_1:- fa_1:- incdec_1:- pri_1:- dfrtp_1:dfrtp_1 conb_1:conb_1 \
            decap_4:decap_4 fill_1:fill_1 fill_2:fill_2 fill_4:fill_4 lsup_1:lsbuflv2hv_1
KC_TWINS := $(filter-out %:-,$(KC_PAIRS))
KC_OURS  := $(foreach p,$(KC_PAIRS),$(word 1,$(subst :, ,$(p))))
KC_KIT   := $(foreach p,$(KC_TWINS),$(word 1,$(subst :, ,$(p))))
KC_AXES  := {0.25} {0.005 0.02}
KIT_HVL_LEF = $(KIT_HVL)/../lef
KC_CHAR  := scripts/char.tcl scripts/char_seq.tcl $(BENCH) $(MODELS)
define KC_RULE
$(KC)/kit/$(1).pex.spice: $(KIT_HVL)/sky130_fd_sc_hvl__$(2).gds scripts/pex.tcl
	@mkdir -p $$(@D)/$(1); TH_GDS=$$< TH_TOP=sky130_fd_sc_hvl__$(2) TH_WORK=$(CURDIR)/$$(@D)/$(1) scripts/magic.sh scripts/pex.tcl >$$(@D)/$(1).log 2>&1; \
	 cp $$(@D)/$(1)/sky130_fd_sc_hvl__$(2).pex.spice $$@ || { tail -3 $$(@D)/$(1).log >&2; exit 1; }
$(KC)/kit/$(1).lib: $(KC)/kit/$(1).pex.spice $(KC_CHAR)
	@echo "kitcmp kit $(2)"; w=$$$$(awk '/^  SIZE/ {printf "%d", $$$$2 * 1000; exit}' $(KIT_HVL_LEF)/sky130_fd_sc_hvl__$(2).lef); \
	 TH_TOP=sky130_fd_sc_hvl__$(2) TH_CELLW=$$$$w TH_AXES="$(KC_AXES)" tclsh scripts/char.tcl $(1) tt_025C_3v30 $$< $$(@D)/work/$(1) $$@ >$$(@D)/$(1).char.log 2>&1 || { tail -3 $$(@D)/$(1).char.log >&2; exit 1; }
$(KC)/kit/$(1).leak: $(KC)/kit/$(1).pex.spice scripts/leak.tcl $(BENCH) $(MODELS)
	@TH_TOP=sky130_fd_sc_hvl__$(2) tclsh scripts/leak.tcl thick $(1) $$< $$(@D)/work/$(1) >$$@.tmp && mv $$@.tmp $$@
$(KC)/kit/$(1).fo4: $(KC)/kit/$(1).pex.spice scripts/fo4.tcl $(BENCH) $(MODELS)
	@tclsh scripts/fo4.tcl $(1) $$< sky130_fd_sc_hvl__$(2) $$(@D)/work/$(1) >$$@.tmp && mv $$@.tmp $$@
endef
$(foreach p,$(KC_TWINS),$(eval $(call KC_RULE,$(word 1,$(subst :, ,$(p))),$(word 2,$(subst :, ,$(p))))))
# sizing of a cell (issue 31).  The search (scripts/size.tcl; the flop: size_seq.tcl) runs
# against the kit's twin where there is one (its delays by scripts/fo4.tcl, kitcompare's),
# minutes to an hour a cell: `make size` runs it into $(B)/search, `make update-size` keeps
# each choice, its report and its certificate in sizing/ (commit them).  The library is
# built from sizing/; make test checks every certificate (SIZECHK below).
kit_of = $(word 2,$(subst :, ,$(filter $(1):%,$(KC_PAIRS))))
SEARCH := $(B)/search
define SIZE_RULE
$(SEARCH)/$(1).scale: cells/$(1).tcl cells/$(1).cdl $(SIZE_DEPS) $(if $(filter-out - ,$(call kit_of,$(1))),$(if $(filter $(SIZE_SEQ),$(1)),$(KC)/kit/$(1).pex.spice,$(KC)/kit/$(1).fo4))
	@mkdir -p $$(@D); echo "search $(1)"; tclsh scripts/$(if $(filter $(SIZE_SEQ),$(1)),size_seq,size).tcl $(1) $$(@D)/work/$(1) $$@ \
	   $(if $(filter-out - ,$(call kit_of,$(1))),$(if $(filter $(SIZE_SEQ),$(1)),$(KC)/kit/$(1).pex.spice,$(KC)/kit/$(1).fo4) sky130_fd_sc_hvl__$(call kit_of,$(1))) >$$(@D)/$(1).log 2>&1 || { tail -3 $$(@D)/$(1).log >&2; exit 1; }
$(T)/chk/size/$(1).result: sizing/$(1).cert cells/$(1).tcl cells/$(1).cdl $(SIZE_DEPS) $(if $(filter-out - ,$(call kit_of,$(1))),$(if $(filter $(SIZE_SEQ),$(1)),$(KC)/kit/$(1).pex.spice,$(KC)/kit/$(1).fo4))
	@mkdir -p $$(@D); tclsh scripts/$(if $(filter $(SIZE_SEQ),$(1)),size_seq,size).tcl -check $(1) $$(@D)/work/$(1) $$< $$@ \
	   $(if $(filter-out - ,$(call kit_of,$(1))),$(if $(filter $(SIZE_SEQ),$(1)),$(KC)/kit/$(1).pex.spice,$(KC)/kit/$(1).fo4) sky130_fd_sc_hvl__$(call kit_of,$(1))) >$$(@D)/$(1).log 2>&1; \
	 [ -s $$@ ] || { tail -3 $$(@D)/$(1).log >&2; exit 1; }; cat $$@
endef
$(foreach c,$(THK_CELLS),$(eval $(call SIZE_RULE,$(c))))
# the library's sizing: the committed choice (sizing/CELL.cert) and its search report
# (the .scale is rewritten only when the choice changes: a new report text or witness list
# rebuilds no cell)
$(T)/size/%.scale: sizing/%.cert sizing/%.txt
	@mkdir -p $(@D); sed -n 's/^chosen {\(.*\)}$$/\1/p' $< >$@.tmp; [ -s $@.tmp ] || { echo "size: $<: no chosen sizing" >&2; rm -f $@.tmp; exit 1; }; \
	 cp sizing/$*.txt $@.txt; if cmp -s $@.tmp $@; then rm -f $@.tmp; else mv $@.tmp $@; fi
SIZECHK := $(THK_CELLS:%=$(T)/chk/size/%.result)
$(T)/chk/sizing.result: $(SIZECHK)
	@cat $^ | grep -v '^  ' >$@.tmp; n=$$(grep -c ' pass$$' $@.tmp); \
	 printf '%-24s %-6s %s/%s certificates of the committed sizing (sizing/) hold: choice meets both bounds, every less leaky candidate refused or behind a witness that misses %s\n' \
	   "sizing(certificates)" thick $$n $(words $^) $$([ $$n = $(words $^) ] && echo pass || echo FAIL) >>$@.tmp; mv $@.tmp $@; tail -1 $@
RESULTS += $(T)/chk/sizing.result
.PHONY: size update-size
size: $(THK_CELLS:%=$(SEARCH)/%.scale)
update-size: size
	@mkdir -p sizing; for c in $(THK_CELLS); do cp $(SEARCH)/$$c.scale.cert sizing/$$c.cert; cp $(SEARCH)/$$c.scale.txt sizing/$$c.txt; done; echo "sizing/: $(words $(THK_CELLS)) cells (commit them)"
$(KC)/ours/%.lib: $(T)/pex/thickhop__%.pex.spice $(KC_CHAR)
	@mkdir -p $(@D); echo "kitcmp ours $*"; TH_AXES="$(KC_AXES)" tclsh scripts/char.tcl $* tt_025C_3v30 $< $(@D)/work/$* $@ >$(@D)/$*.char.log 2>&1 || { tail -3 $(@D)/$*.char.log >&2; exit 1; }
# FO4 and 20 fF delay by the sizing bench's deck (scripts/fo4.tcl), ours and the kit's
$(KC)/ours/%.fo4: $(T)/pex/thickhop__%.pex.spice scripts/fo4.tcl $(BENCH) $(MODELS)
	@mkdir -p $(@D); tclsh scripts/fo4.tcl $* $< thickhop__$* $(@D)/work/$* >$@.tmp && mv $@.tmp $@
# our leakage is the leakage report's own measurement (the same bench)
$(KC)/ours/%.leak: $(T)/leak/%.txt
	@mkdir -p $(@D); cp $< $@
$(KC)/gmin: $(BENCH)
	@mkdir -p $(@D); tclsh <(echo 'source thickhop/bench.tcl; puts $$bench::gmin') >$@
$(B)/reports/kitcompare.txt: $(foreach c,$(KC_OURS),$(KC)/ours/$(c).lib $(KC)/ours/$(c).leak $(KC)/ours/$(c).fo4) \
                             $(foreach c,$(KC_KIT),$(KC)/kit/$(c).lib $(KC)/kit/$(c).leak $(KC)/kit/$(c).fo4) $(KC)/gmin scripts/kitcompare.tcl
	@mkdir -p $(@D); tclsh scripts/kitcompare.tcl report $(KC) $(KIT_HVL_LEF) $@ $(KC)/unmet_rows.md $(KC_PAIRS) >/dev/null
.PHONY: kitcompare
kitcompare: $(T)/chk/kitcompare.result
# ... and tests/kitcross.py re-simulates the figures of inv_1 and nand2_1 (ours and kit)
# with its own code, testbenches and measurements
$(T)/chk/kitcompare.result: $(B)/reports/kitcompare.txt UNMET.md scripts/kitcompare.tcl tests/kitcross.py
	@mkdir -p $(@D); st=$$(tclsh scripts/kitcompare.tcl selftest); u=$$(tclsh scripts/kitcompare.tcl check $(KC)/unmet_rows.md UNMET.md); rc=$$?; \
	 rm -rf $(B)/kitcross.*; xs=$$(python3 tests/kitcross.py --selftest); python3 tests/kitcross.py $< >$(KC)/kitcross.txt 2>&1; xr=$$?; \
	 met=$$(sed -n 's/^cells meeting each target: \([^(]*\).*/\1/p' $<); \
	 printf '%-24s %-6s %s cells vs hvl; met: %s; selftest %s/%s; kitcross: %s; UNMET.md %s %s\n' "kitcompare" thick $(words $(KC_PAIRS)) "$$met" "$${st#selftest }" "$${xs#selftest }" \
	   "$$(tail -1 $(KC)/kitcross.txt | sed 's/^kitcross: //; s/ re-simulated//; s/ pass$$//' | cut -c1-80)" "$${u:0:120}" \
	   $$([ $$rc = 0 ] && [ "$$st" = "selftest ok" ] && [ "$$xs" = "selftest ok" ] && [ $$xr = 0 ] && echo pass || echo FAIL) >$@; cat $@

# ---- the README's cell table (issue 30): kitcompare writes it (build/kitcompare/cells.md),
# `make readme` puts it into README.md (commit the result), make test fails when the README's
# table differs from it (scripts/readme.tcl: every word, every number within 1 %)
.PHONY: readme
readme: $(B)/reports/kitcompare.txt
	@tclsh scripts/readme.tcl update $(KC)/cells.md README.md; echo "README.md: cell table rewritten from $(KC)/cells.md"
$(T)/chk/readme.result: $(B)/reports/kitcompare.txt README.md scripts/readme.tcl
	@mkdir -p $(@D); st=$$(tclsh scripts/readme.tcl selftest); r=$$(tclsh scripts/readme.tcl check $(KC)/cells.md README.md); rc=$$?; \
	 printf '%-24s %-6s README %s lines, cell table %s; selftest %s %s\n' "readme" - $$(wc -l <README.md) "$${r:0:150}" "$${st#selftest }" \
	   $$([ $$rc = 0 ] && [ "$$st" = "selftest ok" ] && [ $$(wc -l <README.md) -le 150 ] && echo pass || echo FAIL) >$@; cat $@

# ---- gmin (issue 13): leakage states of a few cells re-measured with gmin 1000x lower
# (under build/gmin-work, outside the audited folders)
# move by at most 1 %; every ngspice deck the benches wrote sets the benches' gmin
GMIN_CELLS := $(T)/pex/thickhop__inv_1.pex.spice $(T)/pex/thickhop__nand2_1.pex.spice $(T)/pex/thickhop__dfrtp_1.pex.spice \
              $(T)/pex/thickhop__lsup_1.pex.spice $(B)/thickhop_src/pex/thickhop_src__inv_1.pex.spice $(B)/thickhop_src/pex/thickhop_src__nand2_1.pex.spice
$(T)/chk/gmin.result: $(GMIN_CELLS) scripts/gmincheck.tcl scripts/leak.tcl $(BENCH) $(B)/reports/kitcompare.txt $(T)/chk/liberty.result
	@mkdir -p $(@D)/gmin; rm -rf $(B)/gmin-work; st=$$(tclsh scripts/gmincheck.tcl selftest); \
	 tclsh scripts/gmincheck.tcl measure $(B)/gmin-work >$(@D)/gmin/measure.txt 2>&1; m=$$?; \
	 tclsh scripts/gmincheck.tcl audit $(B)/thickhop $(B)/thickhop_src $(KC) >$(@D)/gmin/audit.txt 2>&1; a=$$?; \
	 printf '%-24s %-6s %s; %s; selftest %s %s\n' "gmin" both "$$(tail -1 $(@D)/gmin/measure.txt | cut -c1-90)" "$$(tail -1 $(@D)/gmin/audit.txt | cut -c1-90)" "$${st#selftest }" \
	   $$([ $$m = 0 ] && [ $$a = 0 ] && [ "$$st" = "selftest ok" ] && echo pass || echo FAIL) >$@; cat $@

# ---- the independent audit (issue 14): its own extraction, decks and measurement code
# re-measure every Liberty entry type of every thick cell (tt, ss; leakage also at
# 125 C), the datasheets, and the leakage, sizing and lsup_1 reports (tests/audit/)
$(T)/chk/audit.result: $(LIBS) $(DATASHEETS) $(T)/reports/leakage.txt $(T)/reports/sizing.txt $(LS_CELLS:%=$(T)/reports/%.txt) \
                       $(SRC_MAG) $(wildcard tests/audit/*)
	@mkdir -p $(@D); r=$$(tests/audit/run.sh); printf '%-24s %-6s %s\n' "audit(independent)" thick "$$r" >$@; cat $@

# ---- the proof block's leakage with its inputs held (issue 31): every instance of the
# routed lockcode in the state that CLK = 0, RESET_B = 1 (after a reset), EN = DN = 0 put it
# in, summed from the cells' leakage per state at tt 25 and 125 C: before (reports/before31,
# the leakage files of the L = 0.5 um library as landed, no n-well diode) and now
$(B)/reports/blockleak.txt: $(B)/blocks/chk/lockcode.result $(VIEW_CELLS:%=$(T)/leak/%.txt) scripts/blockleak.tcl
	@mkdir -p $(@D); tclsh scripts/blockleak.tcl $(B)/blocks/lockcode/lockcode.route.v lockcode "CLK=0 RESET_B=1 EN=0 DN=0" \
	   before=reports/before31 now=$(T)/leak >$@.tmp && mv $@.tmp $@
# in the blocks stage (flow/blocks.mk's blocks target lists the flow's own results)
blocks: $(B)/blocks/chk/blockleak.result
$(B)/blocks/chk/blockleak.result: $(B)/reports/blockleak.txt
	@n=$$(grep -c '^ *thickhop__' $(B)/blocks/lockcode/lockcode.route.v); b=$$(awk '$$1 == "TOTAL" && $$2 == "before"' $<); a=$$(awk '$$1 == "TOTAL" && $$2 == "now"' $<); \
	 printf '%-24s %-6s lockcode, inputs held: before %s / %s pW, now %s / %s pW at 25 / 125 C, %s instances %s\n' "blockleak" thick \
	   "$$(echo $$b | cut -d' ' -f3)" "$$(echo $$b | cut -d' ' -f4)" "$$(echo $$a | cut -d' ' -f3)" "$$(echo $$a | cut -d' ' -f4)" "$$(echo $$a | cut -d' ' -f5)" \
	   $$([ -n "$$b" ] && [ -n "$$a" ] && [ "$$(echo $$a | cut -d' ' -f5)" = "$$n" ] && echo pass || echo FAIL) >$@; cat $@
# ---- the n-well diode (issue 31; stage cellchecks): scripts/pex.tcl puts one
# ps2nw_noresistor diode per n-well into every extracted netlist; every thick cell's
# netlist must carry a diode for each n-well KLayout measures in its GDS (merged nwell,
# scripts/wells.py), area and perimeter within 1 %, and the model library's diode must
# leak the issue's 41.5 pW (+-2 %) for its well at tt 125 C (scripts/wellcheck.tcl)
WELL_CELLS := $(VIEW_CELLS)
RESULTS += $(T)/chk/well.result
$(T)/chk/well.result: $(WELL_CELLS:%=$(T)/pex/thickhop__%.pex.spice) $(WELL_CELLS:%=$(T)/thickhop__%.mag) scripts/wells.py scripts/wellcheck.tcl $(BENCH)
	@mkdir -p $(@D)/well; klayout -b -r scripts/wells.py -rd gds="$(WELL_CELLS:%=$(T)/thickhop__%.gds)" -rd out=$(@D)/well/klayout.txt >$(@D)/well/klayout.log 2>&1; \
	 tclsh scripts/wellcheck.tcl compare $(@D)/well/klayout.txt $(foreach c,$(WELL_CELLS),$(T)/pex/thickhop__$(c).pex.spice thickhop__$(c)) >$(@D)/well/compare.txt 2>&1; w=$$?; \
	 tclsh scripts/wellcheck.tcl calibrate $(@D)/well/cal >$(@D)/well/calibrate.txt 2>&1; k=$$?; \
	 printf '%-24s %-6s %s; %s %s\n' "well(n-well diodes)" thick "$$(tail -1 $(@D)/well/compare.txt | sed 's/^wells: //; s/ pass$$//' | cut -c1-110)" \
	   "$$(tail -1 $(@D)/well/calibrate.txt | sed 's/ at tt 125 C 3.3 V, well / of /; s/ ok$$//' | cut -c1-80)" $$([ $$w = 0 ] && [ $$k = 0 ] && echo pass || echo FAIL) >$@; cat $@

# ---- reports
$(T)/reports/sizing.txt: $(THK_CELLS:%=$(T)/size/%.scale) $(THK_CELLS:%=sizing/%.txt) $(LS_CELLS:%=sizing/%.txt)
	@mkdir -p $(@D); cat $(THK_CELLS:%=$(T)/size/%.scale.txt) $(LS_CELLS:%=sizing/%.txt) >$@

# `make update-lib`: copy the regenerated views into lib/, the committed copy that make
# test compares with the views it builds (commit the result)
.PHONY: update-lib
update-lib: $(VIEWS)
	cp $(T)/thickhop.lef lib/thickhop.lef
	cp $(LIBS) lib/
	cp $(T)/thickhop.v lib/thickhop.v
# a release (lib/ current, then a tag) is cut only when UNMET.md holds no row
UNMET ?= UNMET.md
UNMET_ROWS = $(shell awk '/^\|/ && !/^\|[- |]*$$/ && !/^\| figure /' $(UNMET) | wc -l)
.PHONY: unmet-count
unmet-count:
	@echo $(UNMET_ROWS)
release:
	@if [ "$(UNMET_ROWS)" != 0 ]; then echo "release refused: $(UNMET) holds $(UNMET_ROWS) figure(s) not yet met" >&2; exit 1; fi
	@$(MAKE) --no-print-directory update-lib
	@echo "release: lib/ current, UNMET.md empty; tag it (git tag vX.Y)"

# ---- hygiene (issue 15), needs no build: every entry point refuses to run without the
# kit in one line "nokit: ..." (tests/nokit.sh), every file under tests/cases/ and
# tests/fixtures/ and every such path named by a script is tracked (tests/tracked.sh:
# always re-run, git's state has no date), `make quick` passes with HOME empty
# (tests/home.sh, in a temporary copy).  Stage `hygiene` of make test, the first.
HYGIENE := $(B)/chk/nokit.result $(B)/chk/tracked.result $(B)/chk/kitnames.result $(B)/chk/home.result
RESULTS += $(HYGIENE)
.PHONY: FORCE
$(B)/chk/nokit.result: tests/nokit.sh tests/tracked.sh $(wildcard .ci/*) Makefile flow/blocks.mk scripts/lib.sh tests/audit/run.sh
	@mkdir -p $(@D); tests/nokit.sh >$(@D)/nokit.txt 2>&1; rc=$$?; \
	 printf '%-24s %-6s %s, limit 3 s %s\n' "nokit(entry points)" - "$$(tail -1 $(@D)/nokit.txt | sed 's/^nokit: //')" $$([ $$rc = 0 ] && echo pass || echo FAIL) >$@; cat $@
# no tracked file names a kit that is not under $PDK_ROOT (tests/kitnames.sh; always re-run,
# rewritten only when its line changes, as tracked.result below)
$(B)/chk/kitnames.result: tests/kitnames.sh FORCE
	@mkdir -p $(@D); tests/kitnames.sh >$(@D)/kitnames.txt 2>&1; rc=$$?; \
	 printf '%-24s %-6s %s %s\n' "kitnames(tracked files)" - "$$(tail -1 $(@D)/kitnames.txt | sed 's/^kitnames: //')" $$([ $$rc = 0 ] && echo pass || echo FAIL) >$@.tmp; \
	 cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; cat $@
# (rewritten only when its line changes, so that what depends on it is not remade for nothing)
$(B)/chk/tracked.result: tests/tracked.sh FORCE
	@mkdir -p $(@D); tests/tracked.sh >$(@D)/tracked.txt 2>&1; rc=$$?; \
	 printf '%-24s %-6s %s; gate %s %s\n' "tracked(tests/cases)" - "$$(grep -m1 ' tree must=' $(@D)/tracked.txt | sed 's/.* got=[a-z]* //')" \
	   "$$(tail -1 $(@D)/tracked.txt | sed 's/^tracked: //')" $$([ $$rc = 0 ] && echo pass || echo FAIL) >$@.tmp; \
	 cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; cat $@
$(B)/chk/home.result: tests/home.sh tests/tracked.sh $(wildcard Makefile flow/blocks.mk .ci/* scripts/* thickhop/* templates/* cells/* tests/*.sh)
	@mkdir -p $(@D); tests/home.sh >$(@D)/home.txt 2>&1; rc=$$?; \
	 printf '%-24s %-6s %s\n' "home(empty HOME)" - "$$(tail -1 $(@D)/home.txt | sed 's/^home: //')" >$@; \
	 [ $$rc = 0 ] || grep -q 'FAIL$$' $@ || echo "home: exit $$rc FAIL" >>$@; cat $@
# `make quick`: the suite's quick part (under a minute on 2 cores): inv_1 and nand2_1 built and
# checked at both templates, and the hygiene checks that need no build (not home: it runs this)
QUICK := $(foreach c,inv_1 nand2_1,$(B)/thickhop_src/chk/thickhop_src__$(c).result $(T)/chk/thickhop__$(c).result) \
         $(B)/chk/nokit.result $(B)/chk/tracked.result
.PHONY: quick hygiene
quick: $(QUICK)
	@cat $^; f=$$(cat $^ | grep -vc ' pass$$'); echo "quick: $$(( $(words $^) - f )) passed, $$f failed"; [ $$f = 0 ]
hygiene: $(HYGIENE)

# ==== issue 31: gate lengths and stacks (one block).  Both results are cell checks.
# labut.result: inv_1 built at every gate length the thick template offers (lchoices, n
# and p alike) and stacked n and p at the longest, each into a folder of its own, abutted
# in rows in every order (each pair both ways, a cell beside itself, flipped left to
# right: right edge to right edge and left to left), each row between taps and mirrored
# about the rail it shares with the row below: Magic drc(full) and the KLayout deck
# (scripts/labut.sh, scripts/labut.tcl).  stacks.result: inv_1, nand2_1 and nor2_1 with
# every n (then every p) device as two in series at L = STACK_L, each checked as every
# cell is, LVS against the mapped CDL with the stacked pairs (scripts/stack_check.sh).
unexport LABUT_CELL LABUT_REUSE LABUT_ONLY LABUT_FLIP TH_LABUT_DROP TH_HVI_CUT
STACK_CELLS := inv_1 nand2_1 nor2_1
STACK_L     := 2000
STACK_RES   := $(foreach c,$(STACK_CELLS),$(foreach k,n p,$(T)/chk/stack/$(c).$(k).result))
L31_DEPS    := $(ENGINE) scripts/build_cell.sh scripts/lib.sh scripts/assemble.tcl thickhop/hints.tcl cells/tap.tcl
$(T)/chk/labut.result: $(L31_DEPS) cells/inv_1.tcl cells/inv_1.cdl scripts/labut.sh scripts/labut.tcl
	@scripts/labut.sh $(T)/chk/labut
define STACK_RULE
$(T)/chk/stack/$(1).$(2).result: $(L31_DEPS) cells/$(1).tcl cells/$(1).cdl $(wildcard cells/$(1).v) scripts/check_cell.sh scripts/check_cell.tcl scripts/stack_check.sh
	@scripts/stack_check.sh $(1) $(2) $(STACK_L)
endef
$(foreach c,$(STACK_CELLS),$(foreach k,n p,$(eval $(call STACK_RULE,$(c),$(k)))))
$(T)/chk/stacks.result: $(STACK_RES)
	@cat $^ >$@.tmp; n=$$(grep -c ' pass$$' $@.tmp); \
	 printf '%-24s %-6s %s/%s stacked cells (n and p, L %s nm) DRC, LVS, devices, pins, function clean %s\n' "stacks(n,p)" thick $$n $(words $^) $(STACK_L) \
	   $$([ $$n = $(words $^) ] && echo pass || echo FAIL) >>$@.tmp; mv $@.tmp $@; cat $@
.PHONY: labut stacks
labut: $(T)/chk/labut.result
stacks: $(T)/chk/stacks.result
RESULTS += $(T)/chk/labut.result $(T)/chk/stacks.result
# `make lfit`: every sized cell built at every L and stack, the table of widths (what fits
# the tap span) in build/thickhop/reports/lfit.txt and its committed copy reports/lfit.txt
# (builds only, 2 at once; not part of make test)
.PHONY: lfit
lfit:
	@scripts/lfit.sh $(T)/reports/lfit.txt 2 >/dev/null && cp $(T)/reports/lfit.txt reports/lfit.txt && echo "reports/lfit.txt: rewritten"
# ==== end of issue 31 block

# make test runs these stages in order (scripts/stages.sh times each)
.PHONY: layouts cellchecks views viewchecks report blocks
layouts: $(SRC_MAG) $(THK_MAG) $(LS_MAG)
VIEWCHECKS := %/lef.result %/liberty.result %/verilog.result %/kitxor.result %/kitcompare.result %/readme.result %/gmin.result %/audit.result
cellchecks: $(filter-out $(VIEWCHECKS) $(B)/blocks/% $(HYGIENE),$(RESULTS))
# the longest characterisations first (CPU seconds for the 4 corners, 8 at once on 8
# cores: fa_1 513, incdec_1 340, dfrtp_1 324, ha_1 78, mux2_1 54; all cells 1490): with
# -j2 the stage does not end on one long job with the other core idle
CHAR_LONG := $(foreach c,fa_1 incdec_1 dfrtp_1,$(foreach k,$(CORNERS),$(T)/char/$(k)/$(c).lib)) \
             $(LS_CELLS:%=$(T)/reports/%.txt) $(foreach c,ha_1 mux2_1 pri_1 xor2_1 lsup_1,$(foreach k,$(CORNERS),$(T)/char/$(k)/$(c).lib))
views: $(CHAR_LONG) all
viewchecks: $(filter $(VIEWCHECKS),$(RESULTS))

damage: all
	@tests/damage.sh

# every gate at its limit (tests/gates/run.sh; after the planted faults, whose rows it reads):
# each case just past a limit must fail, each just inside must pass, and the gate table of
# docs/gates.md must name exactly the cases run
.PHONY: gates
gates: $(B)/chk/gates.result
$(B)/chk/gates.result: all $(RESULTS) $(wildcard tests/gates/*) $(B)/damage/summary.txt docs/gates.md
	@mkdir -p $(@D); r=$$(tests/gates/run.sh | tail -1); printf '%-24s %-6s %s\n' "gates(at limits)" both "$$r" >$@; cat $@
$(B)/damage/summary.txt:
	@tests/damage.sh >/dev/null

# ---- what is not done (issue 30): one row for every item of brief.tcl whose proving result
# is missing or failed in the last make test (scripts/unmet.tcl), then kitcompare's figure
# rows.  It reads build/ and builds nothing.  unmet-derive writes the list of the last run
# (build/reports/unmet.md; the brief's status item by item in build/reports/brief.txt);
# `make unmet` writes it to UNMET.md (commit the result); the report step derives it and
# fails when UNMET.md's brief rows differ from it (kitcompare's rows: kitcompare.result).
.PHONY: unmet unmet-derive
unmet-derive:
	@mkdir -p $(B)/reports; tclsh scripts/unmet.tcl derive . $(B)/reports/unmet_brief.md $(B)/reports/brief.txt && \
	 tclsh scripts/unmet.tcl write $(B)/reports/unmet_brief.md $(KC)/unmet_rows.md $(B)/reports/unmet.md
unmet: unmet-derive
	@cp $(B)/reports/unmet.md UNMET.md; echo "UNMET.md: $$($(MAKE) -s --no-print-directory unmet-count) rows, from the last make test"
$(B)/chk/unmet.result: $(B)/chk/gates.result brief.tcl scripts/unmet.tcl FORCE
	@b=$$($(MAKE) -s --no-print-directory unmet-derive); c=$$(tclsh scripts/unmet.tcl check $(B)/reports/unmet_brief.md UNMET.md); rc=$$?; \
	 printf '%-24s %-6s %s; UNMET.md %s %s\n' "unmet(brief.tcl)" - "$${b#brief: }" "$${c:0:160}" $$([ $$rc = 0 ] && echo pass || echo FAIL) >$@; cat $@

report: $(RESULTS) $(B)/chk/unmet.result
	@scripts/report.sh $(RESULTS) $(B)/chk/gates.result $(B)/chk/unmet.result

test:
	@scripts/stages.sh

clean:
	rm -rf $(B)
