# Layout sweep of the delay cell

`bash studies/layout_sweep/sweep.sh` (from the project's root, after `make venv`) copies the
project into build/runs/layout_sweep/CASE/ for each design point in `cases/`, draws dcell and ring
through the project's own flow there (`regora annotate`, `xschem/netlist.sh`, `regora layout`),
runs `signoff run signoff/vco.toml --only drc,lvs,pex` on it and then the kit's KLayout LVS deck on
dcell (`python -m checks.klayout_lvs dcell`). It shows that the generators draw DRC-clean,
LVS-matched cells beyond the default design point. It gates nothing; CI does not run it.

| case | what it exercises | drc | lvs | pex | KLayout LVS of dcell | dcell (um²) | ring (um²) |
|---|---|---|---|---|---|---|---|
| kit_minimum | every device 0.15/0.13 um, one finger: dog-bone diffusions | pass | pass | pass | fail | 72.4 | 491.9 |
| odd_fingers | three fingers: a drain at one row end, its dummy tied to the drain | pass | pass | pass | fail | 113.6 | 707.3 |
| wide | up to 10 um a device, several contacts a finger, a 1 um tail | pass | pass | pass | pass | 200.0 | 1174.7 |
| narrow_fingers | fingers under 0.30 um beside plain ones | pass | pass | pass | fail | 105.5 | 648.9 |
| long_diode | 2 um diode loads with 0.5 um dummies | pass | pass | pass | pass | 218.6 | 1246.0 |
| big_load | a 12 um load row over a 5 um diode | pass | pass | pass | fail | 246.1 | 1391.4 |

Each KLayout LVS failure is a row with an odd finger count (the diode rows of narrow_fingers and
big_load, the tail of big_load, every row of kit_minimum and odd_fingers). Such a row ends in a
drain, and its dummy there has gate, drain and source on the drain net and its bulk on the well.
The kit's deck keeps it as a device (for example `sg13_lv_pmos L=0.13 W=0.2 S=outp G=outp D=outp
B=VDD / unpaired` in narrow_fingers), and the drawing has no instance for it. signoff's lvs matches
every case. The row regora:layout:odd_nf_dummies in signoff/pending holds this.

Run for the table above: `JOBS=2 bash studies/layout_sweep/sweep.sh` after the ring landed, on
the tree that draws the pair's dummies MD1 and MD2 in xschem/dcell.sch, 2026-12-25, about 60 s
wall.

The dcell areas are unchanged from the run on the tree that first drew every layout rule
constant to exactly its value (`bash studies/layout_sweep/sweep.sh`, 18 s wall). The first run,
at the commit that added this file, had the wider margins of the first generator (kit_minimum
86.5, odd_fingers 131.9, wide 224.6, narrow_fingers 122.8, long_diode 246.6, big_load
275.8 um²). That first generator failed drc at odd_fingers and wide (Via1 pads of the load and
diode rows met on a shared drain track; a pin label 2.5 nm off the grid); both were mended before
its table was made.
