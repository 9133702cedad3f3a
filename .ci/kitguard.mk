# The kit guard of the Makefile and of flow/blocks.mk run stand-alone (issue 15): without
# the sky130A kit (.ci/kitcheck.sh says what is missing, in one line "nokit: ...") make
# stops before it builds anything, prints that line only, and exits 1.  GNU make adds
# "make: *** ..." to a failing recipe or $(error); instead the guard switches make to
# question mode (-q: run no recipe, print nothing, exit 1 when a goal is out of date) and
# gives every goal a phony prerequisite, so every goal is out of date.  (make -C DIR, or
# make run from another make, still wraps it in make's own "Entering directory" lines,
# printed before any makefile is read.)
ifneq ($(shell $(dir $(lastword $(MAKEFILE_LIST)))kitcheck.sh && echo kit),kit)
MAKEFLAGS += -q
# touch mode (-t) would touch the goals even so: there make's own error line follows
ifneq ($(findstring t,$(firstword -$(MAKEFLAGS))),)
$(error nokit: make -t refused)
endif
.DEFAULT_GOAL := nokit
$(filter-out nokit,$(MAKECMDGOALS)): nokit
.PHONY: nokit
nokit: ; @:
endif
