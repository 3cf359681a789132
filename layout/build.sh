#!/bin/sh
# Writes build/gds/CELL.gds for every layout/CELL.tcl that draws a cell: Magic draws it from the
# kit's generators, then marks.py adds the rppd marker layers that Magic does not write.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
python="${PYTHON_EXE:-/opt/eda/bin/python3}"
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
[ -f "$rcfile" ] || { echo "layout: no magicrc at $rcfile" >&2; exit 1; }
command -v magic >/dev/null || { echo "layout: magic is not installed" >&2; exit 1; }

python3 -m caslock layout-sizes
mkdir -p build/gds build/layout

for cell in osc_cell; do
    raw="build/gds/$cell.raw.gds"
    log="build/layout/$cell.log"
    rm -f "$raw" "build/gds/$cell.gds"
    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile "$rcfile" "layout/$cell.tcl" </dev/null >"$log" 2>&1 || true
    if grep -q "^Error" "$log" || [ ! -s "$raw" ]; then
        grep -A3 "^Error" "$log" >&2 || tail -n 20 "$log" >&2
        echo "layout: Magic did not draw $cell (log in $log)" >&2
        exit 1
    fi
    "$python" layout/marks.py "$raw" "build/gds/$cell.gds"
    echo "wrote build/gds/$cell.gds"
done
