#!/bin/sh
# Writes netlist/CELL.spice from xschem/CELL.sch with xschem in batch mode.
# xschem comments out the top level's .subckt and .ends lines unless it runs in LVS mode,
# which drops the kit's X prefix, so the two lines are uncommented here instead. The
# sch_path line names the checkout's absolute path and is dropped so that the file is portable.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
[ -f "$rcfile" ] || { echo "netlist: no xschemrc at $rcfile" >&2; exit 1; }
command -v xschem >/dev/null || { echo "netlist: xschem is not installed" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
# xschem keeps its state in HOME/.xschem; an empty HOME in CI gets a folder of its own
export HOME="$work/home"
mkdir -p "$HOME" "$root/netlist"

for sch in "$root"/xschem/*.sch; do
    cell=$(basename "$sch" .sch)
    xschem -n -s -q -x --rcfile "$rcfile" --tcl 'set undo_type memory' \
        -o "$work" -N "$cell.spice" "$sch" >"$work/$cell.out" 2>&1 || {
        cat "$work/$cell.out" >&2; echo "netlist: xschem failed on $sch" >&2; exit 1; }
    [ -s "$work/$cell.spice" ] || { echo "netlist: xschem wrote no netlist for $sch" >&2; exit 1; }
    grep -q "^\*\*\.subckt $cell " "$work/$cell.spice" || {
        echo "netlist: $work/$cell.spice has no .subckt $cell line" >&2; exit 1; }
    {
        echo "* $cell, written by xschem/netlist.sh (make netlist) from xschem/$cell.sch"
        sed -e '/^\*\* sch_path:/d' -e "s/^\*\*\.subckt $cell /.subckt $cell /" -e 's/^\*\*\.ends$/.ends/' \
            "$work/$cell.spice"
    } >"$root/netlist/$cell.spice"
    echo "wrote netlist/$cell.spice"
done
