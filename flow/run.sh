#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"

# every core for the receiver, which has six times the cells and ends the run; the
# router's CPU time stays the same as threads are added, so they shorten the run alone
tx_cores=${TX_CORES:-1}
rx_cores=${RX_CORES:-8}

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# the stock flow is a make of its own: a caller's make flags (its jobserver and output sync,
# from make check) made it stop at once with no rule for the floorplan's SDC
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# openroad's pin access and design-rule checks spend about 40 % of their time in glibc's
# malloc and free, so jemalloc (Debian's libjemalloc2) is preloaded: pin access then takes half
# the time and a routing iteration four fifths
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
if [ -e "$jemalloc" ]; then
  export LD_PRELOAD=$jemalloc${LD_PRELOAD:+:$LD_PRELOAD}
else
  echo "flow: $jemalloc missing, so openroad runs on the C library's allocator, about a quarter slower" >&2
fi

# each top from a clean folder, up to the final report; the GDS is not streamed
run_top() {
  local top=$1 cores=$2
  local folder=$work/$top
  rm -rf "$folder"
  mkdir -p "$folder"
  make -C "$folder" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$top/config.mk" \
    WORK_HOME="$folder" NUM_CORES="$cores" \
    "$folder/logs/ihp-sg13g2/$top/lane/6_report.log" > "$folder/flow.log" 2>&1
}

run_top tx_top "$tx_cores" &
tx_job=$!
run_top rx_top "$rx_cores" &
rx_job=$!

status=0
wait "$tx_job" || { echo "tx_top: the flow failed, see $work/tx_top/flow.log"; status=1; }
wait "$rx_job" || { echo "rx_top: the flow failed, see $work/rx_top/flow.log"; status=1; }
exit "$status"
