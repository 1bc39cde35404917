#!/bin/sh
# ============================================================================
# build.sh    LNA layout and LEF from the sizes file
# ============================================================================
#
# sh layout/build.sh
#
# Writes build/lna/lna.gds and build/lna/lna.lef. The device cells are made
# afresh on every run, so that no cell of an older kit or PCell is reused.

set -e
cd "$(dirname "$0")/.."

: "${PDK_ROOT:=/opt/pdk}"
KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"
export PDK_ROOT KLAYOUT_PATH

# The kit's PCell library writes preprocessed modules to the temporary
# folder under fixed names, so each build takes a folder of its own.
TMPDIR=$(mktemp -d)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

rm -rf build/lna/cells
mkdir -p build/lna
rm -f build/lna/lna.gds build/lna/lna.lef

# Magic can stall on a PCell drawn with edges off 45 degrees, so it is given
# four minutes, inside the five of the build.
timeout 240 magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
      layout/lna.tcl < /dev/null > build/lna/layout.log 2>&1 || true

# Magic exits with status 0 even when the script stops, so the outputs tell.
if ! grep -q '^lna: ' build/lna/layout.log || [ ! -s build/lna/lna.gds ] || [ ! -s build/lna/lna.lef ]; then
    grep -i -m 5 'error' build/lna/layout.log >&2 || tail -n 20 build/lna/layout.log >&2
    echo "build.sh: the layout was not written; see build/lna/layout.log" >&2
    exit 1
fi
grep '^lna: ' build/lna/layout.log
