#!/usr/bin/env bash
# Netlist one xschem leaf cell to build/netlist/CELL.spice (the cell as the top .subckt).
# Usage: tools/netlist.sh CELL XSCHEMRC. Fails when xschem writes no .subckt for the cell.
set -euo pipefail
cell=$1 rc=$2
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/netlist
mkdir -p "$out" "$root/build/xhome/.xschem"
printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s/xschem\n' "$rc" "$root" > "$root/build/xhome/xschemrc"
( cd "$root/xschem" && HOME=$root/build/xhome xschem -n -s -q -x \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    --rcfile "$root/build/xhome/xschemrc" -o "$out" -N "$cell.spice" "$cell.sch" ) > "$out/$cell.log" 2>&1 \
  || { cat "$out/$cell.log"; echo "netlist: xschem failed on $cell" >&2; exit 1; }
grep -qi "^\.subckt $cell " "$out/$cell.spice" || { echo "netlist: no .subckt $cell in $out/$cell.spice" >&2; exit 1; }
# Defaults of the symbol's parameters (template minus name=), as xschem writes them for a child.
params=$(perl -0ne 'print $1 if /^template="([^"]*)"/m' "$root/xschem/$cell.sym" | tr '\n' ' ' | sed 's/name=[^ ]*//')
if [ -n "${params// /}" ]; then
  sed -i "0,/^\.subckt $cell .*/I s//& $params/" "$out/$cell.spice"
fi
