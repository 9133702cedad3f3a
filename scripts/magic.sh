#!/bin/sh
# run a Magic batch script with the kit's rc: magic.sh SCRIPT
exec magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$@" </dev/null
