# Layout sweep of the delay cell

`bash studies/layout_sweep/sweep.sh` (from the project's root, after `make venv`) copies the
project into build/runs/layout_sweep/CASE/ for each design point in `cases/`, draws dcell through
the project's own flow there (`regora annotate`, `xschem/netlist.sh`, `regora layout`) and runs
`signoff run signoff/vco.toml --only drc,lvs,pex` on it. It shows that the generator draws
DRC-clean, LVS-matched cells beyond the default design point. It gates nothing; CI does not run it.

| case | what it exercises | drc | lvs | pex | area (um²) | area before (um²) |
|---|---|---|---|---|---|---|
| kit_minimum | every device 0.15/0.13 um, one finger: dog-bone diffusions | pass | pass | pass | 72.4 | 86.5 |
| odd_fingers | three fingers: a drain at one row end, its dummy tied to the drain | pass | pass | pass | 113.6 | 131.9 |
| wide | up to 10 um a device, several contacts a finger, a 1 um tail | pass | pass | pass | 200.0 | 224.6 |
| narrow_fingers | fingers under 0.30 um beside plain ones | pass | pass | pass | 105.5 | 122.8 |
| long_diode | 2 um diode loads with 0.5 um dummies | pass | pass | pass | 218.6 | 246.6 |
| big_load | a 12 um load row over a 5 um diode | pass | pass | pass | 246.1 | 275.8 |

Run: `bash studies/layout_sweep/sweep.sh` on the tree that draws every layout rule constant to
exactly its value (devices in a row Act.b apart, guard rings pSD.d and pSD.d1 from the devices,
minimum Metal2 wires), 2026-12-25, 8 cores, 18 s wall. The column "area before" is the first
run, at the commit that added this file (26 s wall), with the wider margins of the first
generator. That first generator failed drc at odd_fingers and wide (Via1 pads of the load and
diode rows met on a shared drain track; a pin label 2.5 nm off the grid); both were mended before
its table was made.
