#!/usr/bin/env bash
# ============================================================================
# logic.sh    sequencer bench and reset test in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$out"

# ----------------------------------------------------------------------------
# Compile from source
# ----------------------------------------------------------------------------

iverilog -g2012 -s wb_seq_tb -o wb_seq_tb.vvp \
  "$root/benches/wb_seq_tb.sv" "$root/rtl/wb_seq.sv"
iverilog -g2012 -s wb_seq_reset_tb -o wb_seq_reset_tb.vvp \
  "$root/benches/wb_seq_reset_tb.sv" "$root/rtl/wb_seq.sv"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

status=0
vvp -n wb_seq_tb.vvp > bench.log 2>&1 || status=$?
vvp -n wb_seq_reset_tb.vvp > reset.log 2>&1 || status=$?
grep -h '^FAIL\|^ERROR' bench.log reset.log >&2 || true
if [ "$status" -ne 0 ]; then
  echo "logic: a simulation stopped with status $status, see $out" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Each figure must be printed exactly once by its bench, and a bench that
# made no check gives none.

figure() {
  local log=$1 name=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic: $log does not give $name exactly once" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

checks=$(figure bench.log checks)
if [ "${checks#checks = }" -eq 0 ]; then
  echo "logic: the bench made no check" >&2
  exit 1
fi
echo "$checks"
figure bench.log failures
figure reset.log reset_samples
figure reset.log unknown_outputs
