#!/usr/bin/env bash
# Usage: flow/run_flow.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# ORFS is read-only here, so every output goes under WORK_HOME. make lvs is left out because it
# fails as installed. A calling make's flags are dropped, because ORFS's stages under its -j lost
# their order (no rule to make 2_1_floorplan.sdc).
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" finish
