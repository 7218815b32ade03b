#!/usr/bin/env bash
# Model testbenches in Icarus Verilog and Verilator: tests/model/run.sh FIT_FILE OUT_DIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 FIT_FILE OUT_DIR" >&2
  exit 2
fi
fit=$1
out=$2
here=$(cd "$(dirname "$0")" && pwd)
# LDO_MODEL can name another copy of the model, as slips.sh does.
model=${LDO_MODEL:-$here/../../model/orr_dual_range_ldo.sv}

if [ ! -f "$fit" ]; then
  echo "$0: no fit file $fit" >&2
  exit 1
fi
if [ ! -f "$model" ]; then
  echo "$0: no model $model" >&2
  exit 1
fi
mkdir -p "$out"

icarus() {
  iverilog -g2012 -o "$out/$1.vvp" "$here/$1.sv" "$model" && vvp -n "$out/$1.vvp" "+ldo_fit=$fit"
}

# The model's run-time step draws a ZERODLY warning, so warnings stay in the log and are not fatal.
# --x-assign 0 makes an x on RANGE read as 0 here, as the pull-down does.
verilator_binary() {
  verilator --binary --timing -j 1 -Wno-fatal --x-assign 0 --Mdir "$out/$1.obj" --top-module "$1" -o "$1" \
    "$here/$1.sv" "$model" && "$out/$1.obj/$1" "+ldo_fit=$fit"
}

# A run passes on exit code 0 with its PASS line in the log.
failed=0
run() {
  local bench=$1 simulator=$2 log=$out/$1.$2.log verdict=FAIL
  if "$3" "$bench" > "$log" 2>&1 && grep -q "^$bench: PASS" "$log"; then
    verdict=PASS
  else
    failed=1
  fi
  printf '%-14s %-10s %s\n' "$bench" "$simulator" "$verdict"
}

run tb_model icarus icarus
run tb_model verilator verilator_binary
run tb_powerup_x icarus icarus
exit $failed
