#!/usr/bin/env bash
# Draw one cell from its Magic script
set -euo pipefail
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/layout
mkdir -p "$folder" "$root/build/gds"
cd "$folder"

# start from nothing, since Magic would load an old view of the cell
rm -f "$cell.mag" "$cell.gds" "$cell"_*.mag
echo "layout: $cell"
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$root/layout/$cell.tcl" </dev/null >"$cell.log" 2>&1 || true

# fail on a script error or a missing view
if grep -q "^Error\|Error parsing\|invalid command\|can't read" "$cell.log" || [ ! -s "$cell.gds" ]; then
    echo "layout: $cell failed; see $folder/$cell.log" >&2
    grep -m 5 "Error\|invalid command\|can't read" "$cell.log" >&2 || true
    exit 1
fi

# Magic leaves EXTBlock out of its rppd resistors, so add it with KLayout
"${PYTHON_EXE:-python3}" "$root/scripts/extblock.py" "$cell.gds" "$root/build/gds/$cell.gds"
