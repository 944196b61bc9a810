#!/usr/bin/env bash
# Netlist xschem/CELL.sch into netlist/CELL.spice as a .subckt: the LVS reference.
# Usage: bash xschem/netlist.sh CELL     (`make netlist` runs it for dcell, ring and ctrl)
# Paths follow this script's place: a copy of xschem/ netlists into netlist/ beside the copy.
# Needs xschem on PATH and PDK_ROOT set; xschem/xschemrc loads the kit's xschemrc.
set -euo pipefail

me=xschem/netlist.sh
if [ $# -ne 1 ] || [ -z "$1" ]; then
  echo "$me: usage: bash xschem/netlist.sh CELL" >&2
  exit 2
fi
cell=$1
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
sch=$here/$cell.sch
out=$root/netlist/$cell.spice

[ -f "$sch" ] || { echo "$me: xschem/$cell.sch: no such schematic" >&2; exit 2; }
command -v xschem >/dev/null 2>&1 || { echo "$me: xschem is not on PATH" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "$me: PDK_ROOT is not set" >&2; exit 1; }
kitrc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$kitrc" ] || { echo "$me: $kitrc: no such file (the kit's xschemrc; is PDK_ROOT right?)" >&2; exit 1; }

# xschem exits 1 without a netlist when HOME has no .xschem folder (an empty HOME in CI).
mkdir -p "$HOME/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

set +e
(cd "$root" && xschem -n -s -q -x --rcfile "$here/xschemrc" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$work" -N "$cell.spice" "$sch" </dev/null >"$work/xschem.log" 2>&1)
rc=$?
set -e
raw=$work/$cell.spice
if [ $rc -ne 0 ] || [ ! -s "$raw" ]; then
  echo "$me: xschem failed on xschem/$cell.sch (exit $rc)" >&2
  cat "$work/xschem.log" >&2
  exit 1
fi
if grep -q 'IS MISSING' "$raw"; then
  echo "$me: xschem/$cell.sch: a symbol was not found:" >&2
  grep 'IS MISSING' "$raw" >&2
  exit 1
fi
grep -q "^\.subckt $cell " "$raw" || { echo "$me: netlist of $cell has no '.subckt $cell'" >&2; exit 1; }
grep -q '^\.ends' "$raw" || { echo "$me: netlist of $cell has no '.ends'" >&2; exit 1; }

# The committed file is reproducible byte for byte: a fixed header, and xschem's
# sch_path and sym_path comments (absolute paths) left out.
body=$work/body.spice
grep -vE '^\*\* s(ch|ym)_path:' "$raw" >"$body"
if grep -nE '(^|[[:space:]=])/' "$body" >&2; then
  echo "$me: netlist of $cell still holds an absolute path (lines above)" >&2
  exit 1
fi

mkdir -p "$root/netlist"
tmp=$root/netlist/.$cell.spice.tmp$$
{
  echo "* $cell: generated from xschem/$cell.sch by xschem; do not edit."
  echo "* Made by: make netlist (bash xschem/netlist.sh $cell), after regora annotate wrote the sizes."
  cat "$body"
} >"$tmp"
mv "$tmp" "$out"
echo "$me: wrote netlist/$cell.spice"
