#!/bin/bash
# OpenSTA reads a Liberty file with no error and no warning.
# usage: staread.sh LIB LOG -> prints "ok" or "FAIL(<lines with error or warning>)"
# (scripts/libcheck.sh per corner; tests/gates/view.sh on a Liberty that warns)
printf 'read_liberty %s\nexit\n' "$1" >"$2.tcl"
sta -no_init -no_splash -exit "$2.tcl" >"$2" 2>&1; rc=$?
n=$(grep -ciE 'error|warning' "$2")
[ $rc = 0 ] && [ "$n" = 0 ] && echo ok || echo "FAIL($n)"
