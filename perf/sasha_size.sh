#!/bin/sh
# ============================================================================
# sasha_size.sh    time of a whole sasha size run on one core
# ============================================================================
#
# sh perf/sasha_size.sh [SPEC]
#
# Runs sasha size on SPEC (spec/lna.spec by default), every run and the
# five files included, pinned to one processor with one ngspice thread, and
# prints the wall time and the count of ngspice runs. The files go to the
# build folder, not to design/lna. It judges nothing. The aim is under 30
# seconds.

set -eu
cd "$(dirname "$0")/.."
spec="${1:-spec/lna.spec}"
build="build/perf/sasha_size"
log="$build/size.log"

export OMP_NUM_THREADS=1
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
mkdir -p "$build"

# ----------------------------------------------------------------------------
# One core
# ----------------------------------------------------------------------------

pin=""
if command -v taskset >/dev/null; then
    pin="taskset -c $(taskset -cp $$ | sed 's/.*: *//; s/[,-].*//')"
fi

start=$(date +%s.%N)
if ! $pin tclsh sasha/bin/sasha size "$spec" --build "$build" --out "$build/design" >"$log" 2>&1; then
    cat "$log" >&2
    echo "sasha_size: sasha size failed on $spec" >&2
    exit 1
fi
end=$(date +%s.%N)

runs=$(sed -n 's/^ngspice runs: \([0-9]*\) .*/\1/p' "$log")
if [ -z "$runs" ]; then
    echo "sasha_size: sasha size printed no count of ngspice runs, see $log" >&2
    exit 1
fi

echo "spec:          $spec"
echo "processor:     ${pin:-not pinned, taskset is not installed}"
echo "time:          $(awk "BEGIN { printf \"%.2f\", $end - $start }") s"
echo "ngspice runs:  $runs"
