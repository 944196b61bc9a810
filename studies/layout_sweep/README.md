# Layout sweep of the delay cell

`bash studies/layout_sweep/sweep.sh` (from the project's root, after `make venv`) copies the
project into build/runs/layout_sweep/CASE/ for each design point in `cases/`, draws dcell through
the project's own flow there (`regora annotate`, `xschem/netlist.sh`, `regora layout`) and runs
`signoff run signoff/vco.toml --only drc,lvs,pex` on it. It shows that the generator draws
DRC-clean, LVS-matched cells beyond the default design point. It gates nothing; CI does not run it.

| case | what it exercises | drc | lvs | pex | area (um²) |
|---|---|---|---|---|---|
| kit_minimum | every device 0.15/0.13 um, one finger: dog-bone diffusions | pass | pass | pass | 86.5 |
| odd_fingers | three fingers: a drain at one row end, its dummy tied to the drain | pass | pass | pass | 131.9 |
| wide | up to 10 um a device, several contacts a finger, a 1 um tail | pass | pass | pass | 224.6 |
| narrow_fingers | fingers under 0.30 um beside plain ones | pass | pass | pass | 122.8 |
| long_diode | 2 um diode loads with 0.5 um dummies | pass | pass | pass | 246.6 |
| big_load | a 12 um load row over a 5 um diode | pass | pass | pass | 275.8 |

Run: `bash studies/layout_sweep/sweep.sh` at the commit that adds this file, 2026-12-25, 8 cores,
26 s wall. The first version of the generator failed drc at odd_fingers and wide (Via1 pads of
the load and diode rows met on a shared drain track; a pin label 2.5 nm off the grid); both were
mended in the generator before this table was made.
