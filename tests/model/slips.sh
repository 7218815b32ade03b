#!/usr/bin/env bash
# Deliberate slips in copies of the model, each of which tb_model must catch: tests/model/slips.sh FIT_FILE OUT_DIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 FIT_FILE OUT_DIR" >&2
  exit 2
fi
fit=$1
out=$2
here=$(cd "$(dirname "$0")" && pwd)
model=$here/../../model/orr_dual_range_ldo.sv
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$out"

if ! LDO_MODEL=$model "$here/run.sh" "$fit" "$out/intact" > "$out/intact.log" 2>&1; then
  echo "the intact model fails, see $out/intact.log"
  exit 1
fi
echo "intact model passes"

# slip NAME SED_EXPRESSION...: every expression must change the copy, and tb_model must then report misses
failed=0
slip() {
  local name=$1 copy=$scratch/$1.sv expression
  shift
  cp "$model" "$copy"
  for expression in "$@"; do
    cp "$copy" "$copy.before"
    sed -i "$expression" "$copy"
    if cmp -s "$copy" "$copy.before"; then
      echo "$name: '$expression' changes nothing"
      failed=1
      return
    fi
  done
  if ! LDO_MODEL=$copy "$here/run.sh" "$fit" "$out/$name" > "$out/$name.log" 2>&1 &&
    grep -q '^MISS' "$out/$name"/tb_model.*.log; then
    echo "$name: caught, $(grep -c '^MISS' "$out/$name"/tb_model.*.log | sed "s|$out/$name/||" | tr '\n' ' ')"
  else
    echo "$name: NOT caught, see $out/$name.log"
    failed=1
  fi
}

slip deglitch_bypassed 's/>= 1e9 \* (range_pending/>= 0 * (range_pending/'
slip open_range_read_as_1 "s/(RANGE === 1'b1)/(RANGE === 1'b1 || RANGE === 1'bz)/"
slip vin_thresholds_swapped 's/"vin_on") vin_on/"vin_on") vin_off/' 's/"vin_off") vin_off/"vin_off") vin_on/'
slip beta_swapped 's/"beta_lo") beta\[0\]/"beta_lo") beta[1]/' 's/"beta_hi") beta\[1\]/"beta_hi") beta[0]/'
exit $failed
