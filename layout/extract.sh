#!/bin/sh
# ============================================================================
# extract.sh    the project's RC extraction of a layout
# ============================================================================
#
# sh layout/extract.sh                                  the LNA
# sh layout/extract.sh GDS TOP OUT "PORTS" [GROUND]
#
# The LNA reads build/lna/lna.gds and writes build/lna/lna_extracted.spice.
# Magic's files go to the folder extract_TOP beside OUT, emptied by each run.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
gds=${1:-build/lna/lna.gds}
top=${2:-lna}
out=${3:-build/lna/lna_extracted.spice}
ports=${4:-RFIN RFOUT VCC GNDE GND IREF}
ground=${5:-GND}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
magicrc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

fail() {
    echo "extract.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# A failed run leaves no netlist, so the old one is removed first.
rm -f "$out"
for tool in magic tclsh timeout; do
    command -v $tool >/dev/null 2>&1 || fail "cannot find $tool on the PATH; no netlist written"
done
[ -r "$magicrc" ] || fail "cannot read $magicrc"
[ -r "$gds" ] || fail "cannot read $gds"

folder=$(dirname "$out")/extract_$top
rm -rf "$folder"
mkdir -p "$folder" || fail "cannot make $folder"
folder=$(cd "$folder" && pwd)

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

EXTRACT_GDS=$gds EXTRACT_TOP=$top EXTRACT_FOLDER=$folder \
    timeout 600 magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/extract.tcl" \
    </dev/null >"$folder/magic.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    grep '^Error' "$folder/magic.log" >&2
    [ $status -eq 124 ] && fail "Magic ran out of its 600 s; see $folder/magic.log"
    fail "Magic failed; see $folder/magic.log"
fi

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

tclsh "$root/layout/extract_netlist.tcl" "$folder" "$top" "$out" "$ports" "$ground" "$gds" || exit 1
