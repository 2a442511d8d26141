#!/usr/bin/env bash
# ============================================================================
# crossings.sh    shortest benches at the crossings between corners
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

config=benches/crossings.toml
benches=(startup loop shift supply gain gain_taps noise channel channel_taps cmstep)
out=build/crossings
mkdir -p "$out"

# label, corner, extra settings
crossings=(
  "ff_hot_low      ff_085C_1v98          --at vdd=1.62 --at vaon=1.62"
  "ss_hot          ss_000C_1v62          --at temp=85"
  "ss_hot_rc_low   ss_000C_1v62_rc_low   --at temp=85"
  "tt_rc_low       tt_027C_1v80_rc_low"
  "tt_rc_high      tt_027C_1v80_rc_high"
  "ss_avdd_high    ss_000C_1v62          --at vdd=1.98"
  "ss_dvdd_high    ss_000C_1v62          --at vaon=1.98"
)

status=0
: > "$out/summary.txt"

# run one bench, log it and keep its figures in the summary
run() {
  local title=$1 log=$2 pattern=$3
  shift 3
  echo "== $title: $*" | tee -a "$out/summary.txt"
  "$@" > "$log" 2>&1 || status=1
  grep -E "$pattern" "$log" >> "$out/summary.txt" || status=1
}

for line in "${crossings[@]}"; do
  read -r label corner extra <<< "$line"
  for bench in "${benches[@]}"; do
    settings=${extra:-}

    # loop and startup have no DVDD, so a DVDD setting means nothing there
    if [[ $bench == loop || $bench == startup ]]; then
      settings=$(sed -E 's/--at vaon=[0-9.]+//' <<< "$settings")
      if [[ -n ${extra:-} && -z ${settings// } ]]; then
        echo "== $label $bench: not run, the bench has no DVDD" | tee -a "$out/summary.txt"
        continue
      fi
    fi

    # nominal devices only; rows that need mismatch samples print their
    # figures but are not judged here
    run "$label $bench" "$out/$label.$bench.log" "^(row|$bench )" \
      signoff sim $config $bench --corner $corner --samples 0 $settings --out $out/$label/$bench
  done
done

# The output range is tightest hot at 1.62 V, so the gain benches run there
# again with the mismatch samples of the gain rows.
hot_low=(
  "ff_hot_low      ff_085C_1v98          --at vdd=1.62 --at vaon=1.62"
  "ss_hot          ss_000C_1v62          --at temp=85"
  "ss_hot_rc_low   ss_000C_1v62_rc_low   --at temp=85"
)
for line in "${hot_low[@]}"; do
  read -r label corner extra <<< "$line"
  for bench in gain gain_taps; do
    run "$label $bench, samples" "$out/$label.${bench}_samples.log" "^row" \
      signoff sim $config $bench --corner $corner $extra --out $out/$label/${bench}_samples
  done
done
exit $status
