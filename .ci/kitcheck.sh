#!/bin/bash
# The kit check of every entry point (Makefile, flow/blocks.mk, .ci/run, scripts/lib.sh,
# tests/*.sh, tests/audit/run.sh): the project needs the sky130A kit at $PDK_ROOT.
# Silent and exit 0 when every file of the kit that the project reads is there; else one
# line on stderr, "nokit: <what is missing>", and exit 1.
#   PDK_ROOT unset or empty          -> nokit
#   PDK set to anything but sky130A  -> nokit (PDK unset or empty counts as sky130A)
#   $PDK_ROOT/sky130A or one of the kit files below missing -> nokit, naming it
# It reads nothing but the environment and the file system (no tool is started), so it
# answers in milliseconds; it lives in .ci/ (the machine's set-up), not in scripts/, so that
# the independent audit (tests/audit/run.sh) can call it without running code of scripts/.
nokit() { echo "nokit: $*" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || nokit "PDK_ROOT is not set (it must name the folder that holds the sky130A kit)"
case "${PDK:-sky130A}" in
    sky130A) ;;
    *) nokit "PDK=$PDK, but this project is built for sky130A only (set PDK=sky130A, or unset PDK)" ;;
esac
[ -d "$PDK_ROOT/sky130A" ] || nokit "$PDK_ROOT/sky130A is missing (PDK_ROOT=$PDK_ROOT holds no sky130A kit)"
# every file of the kit that the project reads (Magic, netgen, KLayout, ngspice, hd cells,
# the OpenRCX rules of the blocks' RC corners)
for f in libs.tech/magic/sky130A.magicrc \
         libs.tech/netgen/sky130A_setup.tcl \
         libs.tech/klayout/drc/sky130A_mr.drc \
         libs.tech/klayout/tech/sky130A.lyp \
         libs.tech/combined/sky130.lib.spice \
         libs.tech/combined/continuous/models_fet.spice \
         libs.tech/combined/continuous/models_resistors.spice \
         libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
         libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
         libs.tech/openlane/rules.openrcx.sky130A.nom.calibre \
         libs.tech/openlane/rules.openrcx.sky130A.max.calibre \
         libs.tech/openlane/rules.openrcx.sky130A.min.calibre; do
    [ -f "$PDK_ROOT/sky130A/$f" ] || nokit "$PDK_ROOT/sky130A/$f is missing (the sky130A kit at PDK_ROOT=$PDK_ROOT is incomplete)"
done
exit 0
