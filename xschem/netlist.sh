#!/bin/sh
# Writes netlist/CELL.spice from xschem/CELL.sch with xschem in batch mode.
# xschem comments out the top level's .subckt and .ends lines unless it runs in LVS mode,
# which drops the kit's X prefix, so those lines and the port list's continuation lines are
# uncommented here instead. The sch_path and sym_path lines name the checkout's absolute path and are dropped
# so that the file is portable. A symbol that xschem cannot find fails the netlist.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
[ -f "$rcfile" ] || { echo "netlist: no xschemrc at $rcfile" >&2; exit 1; }
command -v xschem >/dev/null || { echo "netlist: xschem is not installed" >&2; exit 1; }

work=$(mktemp -d)
# hierarchical symbols (osc_cell.sym) are found beside the schematics
cd "$root/xschem"
trap 'rm -rf "$work"' EXIT
# xschem keeps its state in HOME/.xschem; an empty HOME in CI gets a folder of its own
export HOME="$work/home"
mkdir -p "$HOME" "$root/netlist"

cells=$(for sch in "$root"/xschem/*.sch; do basename "$sch" .sch; done | tr '\n' ' ')
for sch in "$root"/xschem/*.sch; do
    cell=$(basename "$sch" .sch)
    xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set undo_type memory' \
        -o "$work" -N "$cell.spice" "$sch" >"$work/$cell.out" 2>&1 || {
        cat "$work/$cell.out" >&2; echo "netlist: xschem failed on $sch" >&2; exit 1; }
    # xschem writes a comment in place of an instance whose symbol it cannot find, and goes on
    if grep -q "IS MISSING" "$work/$cell.spice"; then
        grep "IS MISSING" "$work/$cell.spice" >&2; echo "netlist: xschem could not find a symbol of $sch" >&2; exit 1
    fi
    [ -s "$work/$cell.spice" ] || { echo "netlist: xschem wrote no netlist for $sch" >&2; exit 1; }
    grep -q "^\*\*\.subckt $cell " "$work/$cell.spice" || {
        echo "netlist: $work/$cell.spice has no .subckt $cell line" >&2; exit 1; }
    {
        echo "* $cell, written by xschem/netlist.sh (make netlist) from xschem/$cell.sch"
        # the top level's port list runs on over commented continuation lines too
        # and a subcircuit of another cell of the folder is left to that cell's own netlist
        awk -v cell="$cell" -v cells="$cells" '
            BEGIN { split(cells, names, " "); for (n in names) other[names[n]] = 1 }
            /^\*\* s[cy][hm]_path:/ { next }
            /^\.subckt / && ($2 in other) && $2 != cell { inner = 1 }
            inner { if (/^\.ends/) inner = 0; next }
            $0 ~ "^\\*\\*\\.subckt " cell " " { sub(/^\*\*/, ""); print; ports = 1; next }
            ports && /^\*\+/ { sub(/^\*/, ""); print; next }
            { ports = 0 }
            /^\*\*\.ends$/ { print ".ends"; next }
            { print }' "$work/$cell.spice"
    } >"$root/netlist/$cell.spice"
    echo "wrote netlist/$cell.spice"
done
