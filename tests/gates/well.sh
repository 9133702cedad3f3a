#!/bin/bash
# Gate cases of the n-well diode check (issue 31), each just past its limit (must fail)
# and just inside (must pass), run through scripts/wellcheck.tcl, the check's own code.
# Prints
#     gate <gate-id> <case-id> must=<fail|pass> got=<fail|pass> <detail>
# Work folder build/gates/well/.  Needs the thick cells' netlists (make build/thickhop/chk/well.result).
#   well.diode        wellcheck.tcl compare: inv_1's diode area (pj) x 1.0105 / 0.9895
#                     fails, x 1.0095 / 0.9905 passes (1 % of the larger); area x 1.02
#                     fails; the diode removed, a second diode, lsup_1's LVPWR island
#                     diode removed fail; inv_1 and lsup_1 as built pass; the kit's
#                     lsbuflv2hv_1 (two separate wells on VPB, one diode) passes, and fails
#                     when KLayout's list lacks one of them
#   well.calibration  wellcheck.tcl calibrate: the model library's diode at tt 125 C 3.3 V
#                     with the issue's well (7.96 um2, 11.3 um) must give 41.5 pW +-2 %:
#                     the well scaled by 1.021 / 0.979 (the current scales with it) fails,
#                     by 1.019 / 0.981 passes; no diode, and the well in m2 and m
#                     (wrong units), fail
#   kitcross.diode    tests/kitcross.py --leak (its own well from KLayout, its own diode): the
#                     benches' leakage (scripts/leak.tcl, mean over states, 125 C) of inv_1
#                     and nand2_1, ours and the kit's, on a copy of the netlist without its
#                     diode must disagree (beyond its 2 % + 0.5 %); on the intact copy agree
set -u
. "$(dirname "$0")/../../scripts/lib.sh"   # TOP_DIR, ...
W=$TOP_DIR/build/gates/well; rm -rf $W; mkdir -p $W
T=$TOP_DIR/build/thickhop
line() { printf 'gate %s %s must=%s got=%s %s\n' "$1" "$2" "$3" "$4" "$5"; }
KC=$TOP_DIR/build/kitcompare/kit
# the kit's anchors beside the project (as the Makefile's KIT_HVL)
HVL=$TOP_DIR/../shared/anchors/sky130_fd_sc_hvl/gds; [ -d $HVL ] || HVL=/work/shared/anchors/sky130_fd_sc_hvl/gds
for f in $T/pex/thickhop__{inv_1,lsup_1,nand2_1}.pex.spice $T/thickhop__{inv_1,lsup_1,nand2_1}.gds $KC/{inv_1,nand2_1,lsup_1}.pex.spice \
         $HVL/sky130_fd_sc_hvl__lsbuflv2hv_1.gds; do
    [ -f $f ] || { echo "well gates: $f is not built (run make build/thickhop/chk/well.result kitcompare)" >&2; exit 2; }
done
klayout -b -r $TOP_DIR/scripts/wells.py -rd gds="$T/thickhop__inv_1.gds $T/thickhop__lsup_1.gds $HVL/sky130_fd_sc_hvl__lsbuflv2hv_1.gds" \
    -rd out=$W/klayout.txt >$W/klayout.log 2>&1
grep -q '^cell thickhop__inv_1 1$' $W/klayout.txt || { echo "well gates: KLayout measured no well of inv_1 (see $W/klayout.log)" >&2; exit 2; }

# ---- well.diode: a copy of inv_1's (lsup_1's) netlist changed by one edit
# edit: area*F | pj*F | drop | dup | dropLVPWR | none
plant() { # cell edit out
    python3 - $T/pex/thickhop__$1.pex.spice "$2" "$3" <<'PY'
import re, sys
src, edit, out = sys.argv[1:4]
lines = open(src).read().split("\n")
idx = [i for i, l in enumerate(lines) if re.match(r"^D\S+ .*diode_ps2nw_noresistor", l)]
if not idx:
    sys.exit("no diode in " + src)
i = idx[0]
if edit.startswith(("area*", "pj*")):
    key, f = edit.split("*")
    lines[i] = re.sub(r"\b%s=(\S+)" % key, lambda m: "%s=%.7g" % (key, float(m.group(1)) * float(f)), lines[i])
elif edit == "drop":
    del lines[i]
elif edit == "dup":
    lines.insert(i + 1, re.sub(r"^D(\S+)", r"D\1_2", lines[i]))
elif edit == "dropLVPWR":
    j = [k for k in idx if lines[k].split()[2] == "LVPWR"]
    if not j:
        sys.exit("no LVPWR diode in " + src)
    del lines[j[0]]
open(out, "w").write("\n".join(lines))
print([l for l in lines if "diode_ps2nw" in l])
PY
}
for c in built:inv_1:none:pass built.lsup_1:lsup_1:none:pass \
         area.high0.95pct:inv_1:area*1.0095:pass area.low0.95pct:inv_1:area*0.9905:pass \
         pj.high0.95pct:inv_1:pj*1.0095:pass pj.low0.95pct:inv_1:pj*0.9905:pass \
         area.high1.05pct:inv_1:area*1.0105:fail area.low1.05pct:inv_1:area*0.9895:fail \
         pj.high1.05pct:inv_1:pj*1.0105:fail pj.low1.05pct:inv_1:pj*0.9895:fail \
         area.high2pct:inv_1:area*1.02:fail missing:inv_1:drop:fail extra:inv_1:dup:fail \
         lsup_1.LVPWR-missing:lsup_1:dropLVPWR:fail; do
    IFS=: read -r name cell edit must <<<"$c"
    d=$W/diode/$name; mkdir -p $d
    plant $cell "$edit" $d/x.spice >$d/plant.txt 2>&1 || { echo "well gates: could not plant $name: $(tail -1 $d/plant.txt)" >&2; exit 2; }
    r=$(tclsh $TOP_DIR/scripts/wellcheck.tcl compare $W/klayout.txt $d/x.spice thickhop__$cell 2>&1); rc=$?
    line well.diode $name $must $([ $rc = 0 ] && [[ "$r" == *" pass" ]] && echo pass || echo fail) \
         "$cell $edit: $(echo "$r" | head -1 | sed 's/^thickhop__[a-z0-9_]* *//' | cut -c1-150)"
done
# the kit's level shifter: one diode (VPB) for two separate wells, one diode (LVPWR) for a
# third; KLayout's list as measured, and without VPB's smaller well
grep -A3 '^cell sky130_fd_sc_hvl__lsbuflv2hv_1 ' $W/klayout.txt >$W/kitls.txt
awk '/^cell/ {print; next} {w[++n] = $0} END {for (i = 1; i <= n; i++) if (i != 2) print w[i]}' $W/kitls.txt | sed 's/^cell \([^ ]*\) 3$/cell \1 2/' >$W/kitls.dropped.txt
for c in built.kit-lsbuflv2hv_1:kitls.txt:pass kit-lsbuflv2hv_1.well-dropped:kitls.dropped.txt:fail; do
    IFS=: read -r name wl must <<<"$c"
    r=$(tclsh $TOP_DIR/scripts/wellcheck.tcl compare $W/$wl $KC/lsup_1.pex.spice sky130_fd_sc_hvl__lsbuflv2hv_1 2>&1); rc=$?
    line well.diode $name $must $([ $rc = 0 ] && [[ "$r" == *" pass" ]] && echo pass || echo fail) \
         "KLayout $(grep -c '^well' $W/$wl) wells: $(echo "$r" | head -1 | sed 's/^sky130_fd_sc_hvl__[a-z0-9_]* *//' | cut -c1-170)"
done

# ---- well.calibration: the model library's diode at tt 125 C, one ngspice run per case
for c in issue-well:7.96:11.3:pass geometry.high1.9pct:8.11124:11.5147:pass geometry.low1.9pct:7.80876:11.0853:pass \
         geometry.high2.1pct:8.12716:11.5373:fail geometry.low2.1pct:7.79284:11.0627:fail \
         no-diode:none::fail area-m2:7.96e-12:11.3e-6:fail; do
    IFS=: read -r name a p must <<<"$c"
    ( r=$(tclsh $TOP_DIR/scripts/wellcheck.tcl calibrate $W/cal/$name $a $p 2>&1); rc=$?
      line well.calibration $name $must $([ $rc = 0 ] && [[ "$r" == *" ok" ]] && echo pass || echo fail) "$(echo "$r" | tail -1)" >$W/cal.$name.out ) &
done
wait
for n in issue-well geometry.high1.9pct geometry.low1.9pct geometry.high2.1pct geometry.low2.1pct no-diode area-m2; do cat $W/cal.$n.out; done

# ---- kitcross.diode: the benches on a netlist copy that dropped its diode, against kitcross
for cs in inv_1:ours nand2_1:ours inv_1:kit nand2_1:kit; do
    IFS=: read -r cell side <<<"$cs"
    ( if [ $side = ours ]; then pex=$T/pex/thickhop__$cell.pex.spice; top=thickhop__$cell; else pex=$KC/$cell.pex.spice; top=sky130_fd_sc_hvl__$cell; fi
      d=$W/kitcross/$side.$cell; mkdir -p $d
      cp $pex $d/intact.spice
      grep -v '^D[^ ]* .*diode_ps2nw_noresistor' $pex >$d/dropped.spice
      for v in intact:pass dropped:fail; do
          IFS=: read -r name must <<<"$v"
          n=$(grep -c 'diode_ps2nw_noresistor' $d/$name.spice)
          mean=$(TH_TOP=$top tclsh $TOP_DIR/scripts/leak.tcl thick $cell $d/$name.spice $d/work.$name 2>$d/$name.err | awk '$1 == "LEAK" {printf "%.6g", $3 / $4}')
          if [ -z "$mean" ]; then got=not-measured; r="leak.tcl gave no figure ($(tail -1 $d/$name.err))"
          else r=$(python3 $TOP_DIR/tests/kitcross.py --leak $cell $side 125 $mean 2>&1); got=$([ $? = 0 ] && [[ "$r" == *" pass" ]] && echo pass || echo fail); fi
          line kitcross.diode $name.$cell.$side $must $got "netlist with $n diode(s), benches $mean pW: $(echo "$r" | tail -1 | sed 's/^kitcross leak //')"
      done >$d/out ) &
done
wait
for cs in ours.inv_1 ours.nand2_1 kit.inv_1 kit.nand2_1; do cat $W/kitcross/$cs/out; done
exit 0
