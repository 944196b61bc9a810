#!/usr/bin/env bash
# Layout sweep: draws dcell and ring at each design point in studies/layout_sweep/cases through the
# project's own flow (regora annotate, xschem netlist, regora layout) in a copy of the project,
# and runs `signoff run signoff/vco.toml --only drc,lvs,pex` on it. Prints one line a case.
# Run from the project's root after `make venv`: bash studies/layout_sweep/sweep.sh
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
BIN=$ROOT/.venv/bin
RUNS=$ROOT/build/runs/layout_sweep
JOBS=${JOBS:-3}
mkdir -p "$RUNS" "${HOME:-/tmp}/.xschem"

one() {
    local case=$1 name
    name=$(basename "$case" .yaml)
    local d=$RUNS/$name
    rm -rf "$d"; mkdir -p "$d"
    (cd "$ROOT" && git ls-files -z --cached --others --exclude-standard) |
        (cd "$ROOT" && xargs -0 cp --parents -t "$d" 2>/dev/null)
    cp "$case" "$d/designs/vco.yaml"
    (
        cd "$d" &&
        "$BIN/regora" annotate designs/vco.yaml --xschem xschem >/dev/null &&
        bash xschem/netlist.sh dcell >/dev/null &&
        bash xschem/netlist.sh ring >/dev/null &&
        "$BIN/regora" layout designs/vco.yaml --out build/gds --cells dcell ring >/dev/null &&
        signoff run signoff/vco.toml --only drc,lvs,pex > signoff.out 2>&1
    ) || { echo "$name: the flow stopped before signoff ($d)"; return; }
    local area ring checks
    area=$(grep -o 'dcell.area_um2=[0-9.]*' "$d/signoff.out" | cut -d= -f2)
    ring=$(grep -o 'ring.area_um2=[0-9.]*' "$d/signoff.out" | cut -d= -f2)
    checks=$(grep -E '^(PASS|FAIL) +(drc|lvs|pex) ' "$d/signoff.out" | awk '{print $2"="$1}' | tr '\n' ' ')
    if [ "$(echo "$checks" | wc -w)" -ne 3 ] || [ -z "$area" ] || [ -z "$ring" ]; then
        echo "$name: signoff did not report drc, lvs, pex and the area ($d/signoff.out)"
        return
    fi
    checks="$checks$(cd "$d" && "$BIN/python" -m checks.klayout_lvs dcell >/dev/null 2>&1 && echo klayout_lvs=PASS || echo klayout_lvs=FAIL)"
    echo "$name: ${checks} dcell ${area} um2, ring ${ring} um2"
}
export -f one
export ROOT BIN RUNS
ls "$ROOT"/studies/layout_sweep/cases/*.yaml | xargs -P "$JOBS" -I{} bash -c 'one {}' | sort
