#!/bin/bash
# Planted fault for the LEF view: pin A of thick nand2_1 moved 0.5 um off its shape.
# The LEF is written afresh from the built layout (scripts/lef.tcl); the undamaged macro
# must pass scripts/lefcheck.tcl and the damaged one must fail on pin A.
# Prints one row as tests/damage.sh does (fault, check, caught|FAIL); exit 0 only when caught.
set -u
. "$(dirname "$0")/../scripts/lib.sh"
D=$TOP_DIR/build/damage_lef; rm -rf $D; mkdir -p $D
row() { printf '%-44s %-40s %s\n' "$1" "$2" "$3"; }
lib=$TOP_DIR/build/thickhop; top=thickhop__nand2_1
what="LEF pin A moved 0.5 um off its shape (thick)"

lef_pin_damage() {
    TH_DIR=$lib TH_TOP=$top TH_OUT=$D magic_run "$TOP_DIR/scripts/lef.tcl" >$D/lef.log 2>&1
    [ -s $D/$top.lef ] || { row "$what" "LEF not written (see $D/lef.log)" FAIL; return 1; }
    # every PORT RECT of pin A shifted +0.5 um in x
    awk '$1 == "PIN" {p = ($2 == "A")} $1 == "END" && $2 == "A" {p = 0}
         p && $1 == "RECT" {printf "        RECT %.3f %s %.3f %s ;\n", $2 + 0.5, $3, $4 + 0.5, $5; next}
         {print}' $D/$top.lef >$D/moved.lef
    [ "$(diff $D/$top.lef $D/moved.lef | grep -c '^>.*RECT')" -ge 1 ] \
        || { row "$what" "no RECT of pin A to move" FAIL; return 1; }
    local good bad
    TH_LEF=$D/$top.lef TH_DIR=$lib TH_WORK=$D/good magic_run "$TOP_DIR/scripts/lefcheck.tcl" >$D/good.log 2>&1
    good=$(cat $D/good/lefcheck.txt 2>/dev/null)
    TH_LEF=$D/moved.lef TH_DIR=$lib TH_WORK=$D/moved magic_run "$TOP_DIR/scripts/lefcheck.tcl" >$D/moved.log 2>&1
    local rc=$?
    bad=$(cat $D/moved/lefcheck.txt 2>/dev/null)
    if [ "$good" != "$top ok" ]; then
        row "$what" "undamaged LEF: ${good:-no report}" FAIL; return 1
    elif [ $rc != 0 ] && [[ "$bad" = "$top FAIL pin A: "* ]]; then
        row "$what" "lefcheck: pin A not on net A's li1" caught; return 0
    else
        row "$what" "lefcheck rc=$rc: ${bad:-no report}" FAIL; return 1
    fi
}

lef_pin_damage
