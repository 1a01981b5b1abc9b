#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# Every run starts from the RTL.
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/pll_ctrl"
done
mkdir -p "$work"

cd "$work"
make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish
