#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
WORK_HOME=${WORK_HOME:-$root/build/flow}
# four threads at most, because the flow is the longest run of CI and the router takes about as
# much CPU on four threads as on two
# nproc obeys the OMP_NUM_THREADS=1 that signoff sets, so the cores of the machine are counted instead
cores=$(nproc --all)
(( cores > 4 )) && cores=4

export WORK_HOME
export NUM_CORES=${NUM_CORES:-$cores}
export TMPDIR=/tmp

# any step but a timing session (run) changes the layout, so the folder's stamp is dropped first
if [[ ${1:-finish} != run ]]; then
  rm -f "$WORK_HOME/layout.stamp"
fi

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "${@:-finish}"
