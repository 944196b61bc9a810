# Layout sweep of the delay cell

`bash studies/layout_sweep/sweep.sh` (from the project's root, after `make venv`) copies the
project into build/runs/layout_sweep/CASE/ for each design point in `cases/`, draws dcell and ring
through the project's own flow there (`regora annotate`, `xschem/netlist.sh`, `regora layout`),
runs `signoff run signoff/vco.toml --only drc,lvs,pex` on it and then the kit's KLayout LVS deck on
dcell (`python -m checks.klayout_lvs dcell`). It shows that the generators draw DRC-clean,
LVS-matched cells beyond the default design point. It gates nothing; CI does not run it.

| case | what it exercises | drc | lvs | pex | KLayout LVS of dcell | dcell (um²) | ring (um²) |
|---|---|---|---|---|---|---|---|
| kit_minimum | every device 0.15/0.13 um, one finger: dog-bone diffusions | pass | pass | pass | fail | 69.7 | 473.5 |
| odd_fingers | three fingers: a drain at one row end, its dummy tied to the drain | pass | pass | pass | fail | 94.5 | 607.1 |
| wide | up to 10 um a device, several contacts a finger, a 1 um tail | pass | pass | pass | pass | 138.5 | 856.2 |
| narrow_fingers | fingers under 0.30 um beside plain ones | pass | pass | pass | pass | 98.8 | 608.1 |
| long_load | 2 um loads, so their dummies stop at the 0.5 um cap | pass | pass | pass | pass | 120.2 | 754.8 |
| big_load | a 12 um load in six fingers over a one-finger tail 2 um long | pass | pass | pass | fail | 106.8 | 707.5 |

Each KLayout LVS failure is a row with an odd finger count (the tail of big_load, every row of
kit_minimum and odd_fingers). Such a row ends in a drain, and its dummy there has gate, drain and
source on the drain net and its bulk on the well or substrate. The kit's deck keeps it as a device
(for example `sg13_lv_nmos L=0.5 W=1 S=$2 G=$2 D=$2 B=VSS / unpaired`, the tail's in big_load), and
the drawing has no instance for it. signoff's lvs matches every case. The row
regora:layout:odd_nf_dummies in signoff/pending holds this.

Run for the table above: `JOBS=2 bash studies/layout_sweep/sweep.sh` on the tree whose dcell has
no diode loads (MP1 and MP2 stacked in the n+ ring) and whose ring has cell 5's tail gate on
vbn5, 2026-12-25, 56 s wall. No case has a diode group any more, since the layout stops on one.
long_diode became long_load, which keeps a row of gates longer than the dummy cap. narrow_fingers
now passes the kit's deck, because its odd-finger row was the diode row.

The earlier runs drew the diode loads beside the loads. The last of them (after the ring landed,
with MD1 and MD2 in the schematic) gave kit_minimum 72.4, odd_fingers 113.6, wide 200.0,
narrow_fingers 105.5, long_diode 218.6 and big_load 246.1 um² for dcell. The first run, at the
commit that added this file, had the wider margins of the first generator (kit_minimum 86.5,
odd_fingers 131.9, wide 224.6, narrow_fingers 122.8, long_diode 246.6, big_load 275.8 um²). That
first generator failed drc at odd_fingers and wide (Via1 pads of the load and diode rows met on a
shared drain track; a pin label 2.5 nm off the grid); both were mended before its table was made.
