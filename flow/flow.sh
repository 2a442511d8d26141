#!/usr/bin/env bash
# ============================================================================
# flow.sh    place, route and time the sequencer
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: $out is in the source tree" >&2; exit 1 ;;
esac

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export WB_ROOT=$root
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$out/orfs/results/sky130hd/wb_seq/base

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# ORFS runs from the build folder, because some of its steps write into the
# working directory. Its work folders are cleared first, so every run starts
# from the RTL and the SDC as they are now.

cd "$out"
rm -rf orfs drc.rpt drc.log timing_*.log
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$out/orfs" NUM_CORES=2 OR_SEED=1 > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Routing check
# ----------------------------------------------------------------------------

cat > drc.tcl <<TCL
read_db $results/6_final.odb
drt::check_drc -output_file $out/drc.rpt
TCL
openroad -no_init -threads 2 -exit drc.tcl > drc.log 2>&1 \
  || { tail -n 20 drc.log >&2; echo "flow: the routing check failed" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  cat > "timing_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/wb_seq.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "== end"
TCL
  openroad -no_init -threads 1 -exit "timing_$corner.tcl" > "timing_$corner.log" 2>&1 \
    || { tail -n 20 "timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$out"
