#!/bin/sh
# flow.sh: trim_sar through the stock OpenROAD-flow-scripts flow on sky130hd (logic/flow/config.mk,
# logic/flow/constraint.sdc), then a sign-off timing pass on the routed design at the flow's slow and
# fast Liberty corners with the SDC's 5 % derate and the routed parasitics (OpenRCX, the flow's SPEF).
# Work and results in build/flow (emptied first); logs in $SIGNOFF_DIR when signoff runs it, else in
# build/flow. Prints figures only:
#   violations       detailed-route DRC violations (the route's last DRC report) plus antenna
#                    violations (check_antennas on the final database)
#   setup_slack_ns   worst setup (and recovery) slack over the slow and fast corners
#   hold_slack_ns    worst hold (and removal) slack over the slow and fast corners
#   core_area_um2, cell_area_um2, cell_count   the routed core, its standard-cell area, and its cells
#                    (fill, tap and decap cells not counted)
#   unconstrained_endpoints   endpoints without a timing check (0 expected)
#   sar_leak_ff_ua   static current at the fast, hot Liberty corner ff_100C_1v95 (the hottest ff
#                    Liberty of the kit): the leakage column of OpenSTA's report_power on the routed
#                    design (every cell, fill, tap and decap too), over that Liberty's nom_voltage, uA
# Exits non-zero when the flow fails or a report is missing or unparsed.
set -eu
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=$ROOT/build/flow
LOGS=${SIGNOFF_DIR:-$WORK}
: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$WORK"
mkdir -p "$WORK" "$LOGS"
die() { echo "flow.sh: $*" >&2; exit 1; }

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/logic/flow/config.mk" WORK_HOME="$WORK" finish \
    > "$LOGS/flow.log" 2>&1 || { tail -30 "$LOGS/flow.log" >&2; die "the flow failed (log: $LOGS/flow.log)"; }

RES=$WORK/results/sky130hd/trim_sar/base
REP=$WORK/reports/sky130hd/trim_sar/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.gds" "$REP/5_route_drc.rpt"; do
    [ -s "$f" ] || [ "$f" = "$REP/5_route_drc.rpt" -a -e "$f" ] || die "missing $f"
done
drc=$(grep -c "violation type" "$REP/5_route_drc.rpt" || true)

LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# Sign-off timing: both Liberty corners in one session, the SDC as written (its 5 % derate), the
# routed parasitics; worst slack per corner over every path group (asynchronous: recovery and
# removal from the release flop), and the count of unconstrained endpoints.
cat > "$WORK/signoff_sta.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $RES/6_final.odb
read_sdc $ROOT/logic/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $RES/6_final.spef
read_spef -corner fast $RES/6_final.spef
proc worst {scene minmax} {
  set f $WORK/slack_\${scene}_\${minmax}.txt
  report_checks -scenes \$scene -path_delay \$minmax -format slack_only -digits 4 > \$f
  set w {}
  set fh [open \$f]
  foreach line [split [read \$fh] "\n"] {
    if {[regexp {^\S+\s+(-?[0-9.]+)\s*\$} \$line -> v]} {
      if {\$w eq {} || \$v < \$w} { set w \$v }
    }
  }
  close \$fh
  if {\$w eq {}} { error "no slack for \$scene \$minmax" }
  return \$w
}
foreach c {slow fast} {
  puts "SAR_STA setup_\$c [worst \$c max]"
  puts "SAR_STA hold_\$c [worst \$c min]"
  report_checks -scenes \$c -path_delay max -digits 4 -format full_clock_expanded
  report_checks -scenes \$c -path_delay min -digits 4 -format full_clock_expanded
}
check_setup -verbose -unconstrained_endpoints > $WORK/unconstrained.txt
set fh [open $WORK/unconstrained.txt]
set unc 0
regexp {There (?:are|is) ([0-9]+) unconstrained endpoint} [read \$fh] -> unc
close \$fh
puts "SAR_STA unconstrained \$unc"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "SAR_STA antenna [check_antennas]"
set blk [ord::get_db_block]
set dbu [\$blk getDefUnits]
set core [\$blk getCoreArea]
puts "SAR_STA core_area [format %.1f [expr {double([\$core dx]) * [\$core dy] / \$dbu / \$dbu}]]"
set area 0.0
set n 0
foreach inst [\$blk getInsts] {
  set m [[\$inst getMaster] getName]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} \$m]} { continue }
  set area [expr {\$area + double([[\$inst getMaster] getWidth]) * [[\$inst getMaster] getHeight] / \$dbu / \$dbu}]
  incr n
}
puts "SAR_STA cell_area [format %.1f \$area]"
puts "SAR_STA cell_count \$n"
TCL
openroad -no_init -threads 1 -exit "$WORK/signoff_sta.tcl" > "$LOGS/sta.log" 2>&1 \
    || { tail -20 "$LOGS/sta.log" >&2; die "the timing pass failed (log: $LOGS/sta.log)"; }

# Static current: a session of its own with the fast, hot Liberty only (the timing pass keeps its two
# corners); no switching (every input's activity 0) and only the leakage column is read, so the clock's
# internal and switching power stay out; leakage does not depend on the parasitics (no SPEF).
LEAKLIB=$LIBDIR/sky130_fd_sc_hd__ff_100C_1v95.lib
[ -s "$LEAKLIB" ] || die "missing $LEAKLIB"
vleak=$(sed -n 's/^[[:space:]]*nom_voltage[[:space:]]*:[[:space:]]*\([0-9.]*\)[[:space:]]*;.*$/\1/p' "$LEAKLIB" | head -1)
[ -n "$vleak" ] || die "no nom_voltage in $LEAKLIB"
cat > "$WORK/signoff_leak.tcl" <<TCL
read_liberty $LEAKLIB
read_db $RES/6_final.odb
read_sdc $ROOT/logic/flow/constraint.sdc
set_power_activity -global -activity 0
set_power_activity -input -activity 0
report_power -digits 6 > $WORK/power_ff_100C.txt
set fh [open $WORK/power_ff_100C.txt]
set txt [read \$fh]
close \$fh
puts \$txt
# the Total row: internal, switching, leakage and total power in W (then a percentage)
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} \$txt -> pi ps pl pt]} {
  error "report_power has no Total row"
}
puts "SAR_STA leak_w \$pl"
TCL
openroad -no_init -threads 1 -exit "$WORK/signoff_leak.tcl" > "$LOGS/leak.log" 2>&1 \
    || { tail -20 "$LOGS/leak.log" >&2; die "the leakage pass failed (log: $LOGS/leak.log)"; }

get() {
    v=$(sed -n "s/^SAR_STA $1 \(-\{0,1\}[0-9][0-9.eE+-]*\)\$/\1/p" "$LOGS/sta.log" | head -1)
    [ -n "$v" ] || die "the timing pass printed no $1 (log: $LOGS/sta.log)"
    echo "$v"
}
leakw=$(sed -n 's/^SAR_STA leak_w \(-\{0,1\}[0-9][0-9.eE+-]*\)$/\1/p' "$LOGS/leak.log" | head -1)
[ -n "$leakw" ] || die "the leakage pass printed no leakage power (log: $LOGS/leak.log)"
awk -v p="$leakw" 'BEGIN { exit !(p > 0) }' || die "the leakage power is not positive: $leakw W (log: $LOGS/leak.log)"
leak=$(awk -v p="$leakw" -v v="$vleak" 'BEGIN { printf "%.4g", p / v * 1e6 }')
ss=$(get setup_slow); sf=$(get setup_fast); hs=$(get hold_slow); hf=$(get hold_fast)
ant=$(get antenna); unc=$(get unconstrained)
core=$(get core_area); area=$(get cell_area); cells=$(get cell_count)
min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "violations = $((drc + ant))"
echo "drc_violations = $drc"
echo "antenna_violations = $ant"
echo "setup_slack_ns = $(min "$ss" "$sf")"
echo "hold_slack_ns = $(min "$hs" "$hf")"
echo "setup_slack_slow_ns = $ss"
echo "setup_slack_fast_ns = $sf"
echo "hold_slack_slow_ns = $hs"
echo "hold_slack_fast_ns = $hf"
echo "unconstrained_endpoints = $unc"
echo "core_area_um2 = $core"
echo "cell_area_um2 = $area"
echo "cell_count = $cells"
echo "sar_leak_ff_ua = $leak"
echo "flow_wall_s = $(( $(date +%s) - start ))"
