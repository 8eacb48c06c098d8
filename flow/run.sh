#!/usr/bin/env bash
# cupel_ctrl through the kit's stock OpenROAD flow; prints slack and routing figures
set -eu -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not point to OpenROAD-flow-scripts" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work/home" "$work/tmp" "$work/runtime"
chmod 700 "$work/runtime"

# Tools keep settings and scratch files in these, so point them into the run folder.
export HOME="$work/home" TMPDIR="$work/tmp" XDG_RUNTIME_DIR="$work/runtime"
export PYTHONPYCACHEPREFIX="$work/pycache"

# one core and one thread, for CI's CPU budget
export NUM_CORES=1 OMP_NUM_THREADS=1

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

cd "$root"
python3 -m cupel.flow "$work"
