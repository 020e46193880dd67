#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
reports=$work/reports/ihp-sg13g2/cosca_seq/base
log=$work/flow.log
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

orfs() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_THREADS:-2}" "$@" >>"$log" 2>&1 || {
    tail -n 40 "$log" >&2
    echo "flow: make $* failed, see $log" >&2
    exit 1
  }
}

mkdir -p "$work"
: >"$log"

# synthesis alone, for the Makefile
if [ "${1:-}" = synth ]; then
  orfs clean_synth
  orfs synth
  exit 0
fi

# one synthesis serves the routed sequencer and the column's kit-cell netlist
make --no-print-directory build/cosca_seq_core_cells.spice build/cosca_seq_aon_cells.spice >>"$log" 2>&1 || {
  tail -n 40 "$log" >&2
  echo "flow: the shared synthesis failed, see $log" >&2
  exit 1
}

start=$SECONDS
orfs clean_floorplan clean_place clean_cts clean_route clean_finish
orfs finish
echo "flow: placed, routed and reported in $(( (SECONDS - start) / 60 )) min $(( (SECONDS - start) % 60 )) s" >&2

python3 -m cosca.flow "$reports"
