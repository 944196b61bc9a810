# Wiring of a ring node

A ring node is one cell's output and the next cell's inputs, joined by the link wiring. The ring
model adds its wiring capacitance to every node, and the search sizes the pair, the loads and the
tail, so that wiring must follow the sizes. This study draws and extracts the ring over the
search's sizes and fits a form of few terms to the mean wiring of a node. `src/regora/wiring.py`
evaluates the form from the committed coefficients in tables/wiring_fit.csv.

## Form

    C_node = c0 + c_width·X + c_drain·(w_pair + w_load)/2 + c_pair·nf_pair/2 + c_load·nf_load/2

X is the cell's widest row in um, the pair row counting both pair devices and the gap between
them, each row as long as `mos_width` in layout/primitives/mos.py draws it. The output tracks of
a cell and the link track to the next cell both span the cell, and the 5 to 1 link crosses the
row, so their length goes with X. The drawn dcell is 2.22 um wider than X at every point run,
which fit.py checks. Each node also holds the drain straps of one pair device and one load: nf/2
straps a device, each over one finger width, so (w_pair + w_load)/2 um in all, plus a fixed run
from each strap to its Metal2 track.

| term | unit | coefficient (fF) | wiring it stands for |
|---|---|---|---|
| constant | 1 | 2.4340 | pins, vias, the output column across the rings, the input line to the next pair's gate pad |
| cell_width | um | 0.3467 | output tracks and link tracks |
| drain_width | um | 0.2044 | drain straps over the Activ |
| pair_drains | 1 | 0.8366 | a pair drain strap's run across the gate bar to its track |
| load_drains | 1 | 0.3202 | a load drain strap's run to its track |

At the control-path design (tests/cases/designs/control_path.yaml), X is 5.58 um (the loads and
the tail), so the node gets 2.434 + 0.3467·5.58 + 0.2044·3.6 + 0.8366·1 + 0.3202·2 = 6.58 fF
against 6.58 fF extracted.

## Design points and flow

`points.py` writes 24 design points to tests/cases/wiring (seed 2026). Finger widths lie on a
Latin hypercube that is even in their logarithm (pair 0.5 to 4 um, load 0.3 to 4 um, tail 0.5 to
4 um), finger counts are even from 2 to 8, and lengths take the tables' grid values (pair 0.13 to
0.3 um, load 0.13 to 1.0 um, tail 0.3 to 1.0 um), each value about equally often. No point has
diode loads, since the layout stops on them, and none has a ctrl section, which dcell and ring do
not need. The six cases of the layout sweep, designs/vco.yaml and the control-path design are run
too, but not fitted.

`run.py` unpacks the committed tree at HEAD (`git archive`) into
build/runs/wiring/JOB/CASE/tree, so work in progress in the working tree stays out, and puts the
case in as designs/vco.yaml. It then runs `regora annotate`, `xschem/netlist.sh` for dcell and
ring, `regora layout` and `signoff run signoff/vco.toml --only drc,lvs,pex`, which must pass all
three. `checks/netcap.py` reads the wiring of the ten ring nodes (n1p to n4n, outp, outn) from
signoff's extracted ring, build/signoff/vco/netlists/ring.spice. A capacitor between two ring
nodes counts on both. Each case leaves result.json in its folder, and the run leaves
results.json. One case runs at a time by default, because a signoff run keeps about two cores
busy (17 to 21 s of CPU in 11 to 15 s).

`fit.py` fits the generated points by least squares and writes tables/wiring.csv (every point's
sizes, X, drawn width, extracted mean, least and greatest node, the fit and its error, and for
a fitted point its error against the fit of the others) and tables/wiring_fit.csv. It stops when
a case has no result, when a point outside KNOWN_STOPS fails, or when the drawn width does not
follow X.

    .venv/bin/python studies/wiring/points.py
    taskset -c 6,7 .venv/bin/python studies/wiring/run.py      # build/runs/wiring/main
    .venv/bin/python studies/wiring/fit.py

## Results

Run: `taskset -c 6,7 .venv/bin/python studies/wiring/run.py` on the tree of commit 9ca2d87, this
study uncommitted, 31 cases one at a time, 521 s of CPU and 358 s wall. Then
`.venv/bin/python studies/wiring/fit.py`.

The fit over the 21 points that were drawn has an rms error of 0.22 fF and a largest error of
0.54 fF (4.3 %). Each point left out of the fit in turn gives an rms of 0.28 fF and at most
0.66 fF. Sizes are w/l in um and nf, for the pair, the loads and the tail. Error is the fit less
the extraction.

| case | sizes | X (um) | extracted mean (fF) | least to greatest node (fF) | fit (fF) | error (fF) |
|---|---|---|---|---|---|---|
| w01 | 5.39/0.2 nf2, 0.82/1 nf2, 3/0.7 nf6 | 8.54 | 7.20 | 5.84 to 9.87 | 7.19 | -0.01 (-0.2 %) |
| w02 | 11.64/0.13 nf8, 5.76/0.145 nf6, 2.82/0.3 nf4 | 11.01 | stopped in `regora layout` | | | |
| w03 | 5.79/0.16 nf2, 7.22/0.3 nf4, 3.68/0.7 nf4 | 6.38 | 7.49 | 6.30 to 9.78 | 7.45 | -0.03 (-0.4 %) |
| w04 | 4.44/0.2 nf4, 7.86/0.16 nf6, 11.44/0.7 nf8 | 10.70 | 9.86 | 8.34 to 13.61 | 10.04 | +0.18 (+1.8 %) |
| w05 | 4.08/0.16 nf6, 3.92/0.5 nf8, 1.47/1 nf2 | 9.45 | 10.25 | 8.85 to 14.53 | 10.32 | +0.07 (+0.7 %) |
| w06 | 11.43/0.3 nf6, 6.28/0.13 nf8, 7.47/0.7 nf2 | 11.69 | 12.30 | 11.00 to 15.88 | 12.09 | -0.21 (-1.7 %) |
| w07 | 16.96/0.2 nf8, 4.78/0.7 nf2, 21.36/1 nf8 | 13.10 | 12.82 | 11.53 to 16.56 | 12.86 | +0.04 (+0.3 %) |
| w08 | 1/0.16 nf2, 2.9/0.2 nf2, 6.48/1 nf4 | 7.58 | 6.62 | 5.22 to 10.28 | 6.62 | +0.00 (+0.0 %) |
| w09 | 13.98/0.3 nf4, 0.73/0.13 nf2, 2.36/0.7 nf4 | 8.97 | 9.43 | 8.32 to 12.11 | 9.04 | -0.39 (-4.1 %) |
| w10 | 10.72/0.3 nf8, 7.62/1 nf4, 11.24/0.3 nf8 | 14.41 | 13.57 | 12.19 to 17.95 | 13.29 | -0.27 (-2.0 %) |
| w11 | 6.28/0.16 nf4, 5.55/0.7 nf2, 8.04/0.5 nf8 | 9.10 | 8.58 | 7.28 to 11.60 | 8.79 | +0.22 (+2.5 %) |
| w12 | 1.15/0.3 nf2, 6.64/0.13 nf8, 2.35/0.5 nf2 | 6.25 | 7.51 | 6.26 to 10.95 | 7.51 | +0.00 (+0.0 %) |
| w13 | 3.5/0.2 nf4, 23.4/0.2 nf6, 5.13/0.5 nf6 | 7.77 | 10.62 | 9.45 to 13.54 | 10.51 | -0.11 (-1.0 %) |
| w14 | 1.22/0.13 nf2, 9.15/0.16 nf6, 6.6/0.3 nf8 | 7.10 | 7.70 | 6.30 to 11.05 | 7.75 | +0.06 (+0.7 %) |
| w15 | 10.29/0.13 nf6, 1.36/1 nf2, 3.45/1 nf2 | 8.97 | 9.39 | 8.24 to 12.37 | 9.57 | +0.18 (+1.9 %) |
| w16 | 10.26/0.16 nf4, 4.8/0.7 nf4, 28.64/0.5 nf8 | 9.10 | 9.43 | 8.11 to 12.29 | 9.44 | +0.01 (+0.1 %) |
| w17 | 18.68/0.2 nf8, 13.44/0.5 nf6, 6.57/1 nf2 | 12.41 | 14.07 | 12.79 to 17.70 | 14.33 | +0.26 (+1.8 %) |
| w18 | 8.44/0.3 nf8, 2.38/0.145 nf4, 5.12/0.3 nf4 | 14.41 | stopped in `regora layout` | | | |
| w19 | 19.08/0.13 nf6, 27.68/0.5 nf8, 13.05/0.3 nf6 | 9.10 | 14.17 | 12.94 to 17.08 | 14.16 | -0.01 (-0.1 %) |
| w20 | 5.01/0.2 nf6, 24/0.3 nf8, 3.66/0.7 nf6 | 10.09 | 12.19 | 10.89 to 15.79 | 12.69 | +0.50 (+4.1 %) |
| w21 | 23.1/0.13 nf6, 2.56/0.3 nf8, 11.94/0.5 nf4 | 8.97 | 12.50 | 11.30 to 15.21 | 11.96 | -0.54 (-4.3 %) |
| w22 | 3.8/0.3 nf4, 1.68/0.16 nf4, 13.95/1 nf6 | 10.34 | 8.85 | 7.44 to 12.86 | 8.89 | +0.05 (+0.5 %) |
| w23 | 6.12/0.16 nf8, 2.12/0.145 nf4, 14.37/0.3 nf6 | 11.61 | stopped in `regora layout` | | | |
| w24 | 2.45/0.13 nf2, 5.91/0.2 nf6, 3.88/0.5 nf2 | 4.94 | 6.78 | 5.67 to 9.10 | 6.80 | +0.02 (+0.3 %) |

Not in the fit:

| case | sizes | X (um) | extracted mean (fF) | least to greatest node (fF) | fit (fF) | error (fF) |
|---|---|---|---|---|---|---|
| vco (designs/vco.yaml, as sized by `regora size specs/vco.yaml`; `run.py --only vco control_path` at fc7af27) | 4.8/0.13 nf6, 2.4/0.5 nf8, 5.2/0.7 nf4 | 9.10 | 10.04 | 8.66 to 14.11 | 10.12 | +0.07 (+0.7 %) |
| control_path (the design point before the sizer) | 4/0.13 nf2, 3.2/0.5 nf4, 4/0.5 nf4 | 5.58 | 6.58 | 5.45 to 8.78 | 6.58 | +0.00 (+0.0 %) |
| big_load | 2/0.13 nf2, 12/0.13 nf6, 1/2 nf1 | 4.89 | 7.70 | 6.59 to 10.01 | 7.36 | -0.34 (-4.4 %) |
| kit_minimum | 0.15/0.13 nf1 for every device | 4.23 | 5.58 | 4.56 to 8.42 | 4.51 | -1.07 (-19.2 %) |
| long_load | 4/0.13 nf2, 1.6/2 nf2, 4/0.5 nf4 | 6.82 | 6.45 | 5.20 to 8.90 | 6.53 | +0.08 (+1.2 %) |
| narrow_fingers | 0.8/0.13 nf4, 0.4/0.13 nf2, 1.2/0.5 nf6 | 7.82 | 7.30 | 5.86 to 13.03 | 7.26 | -0.04 (-0.6 %) |
| odd_fingers | 1.5/0.13 nf3, 0.6/0.2 nf3, 3/0.5 nf3 | 5.91 | 7.36 | 6.28 to 10.47 | 6.43 | -0.93 (-12.6 %) |
| wide | 8/0.13 nf4, 4/0.13 nf8, 10/1 nf4 | 7.58 | 9.07 | 7.87 to 11.71 | 9.24 | +0.17 (+1.9 %) |

The greatest node is outn at every point, one of the two nets of the 5 to 1 link across the
row, at 1.2 to 1.8 times the mean (1.55 at most among the generated points). The model takes the
mean, so the two long nodes are slower than it assumes.

## Limits

- The three points with 0.145 um loads (w02, w18, w23) stop in `regora layout`: a row's dummy
  gate is as long as its gates, and its contact sits half a dummy length from its edge, which is
  off the 5 nm grid for any length that is an odd multiple of 5 nm (0.135, 0.145, 0.155 um). The
  tables' grid holds 0.145 um. fit.py lists the three as known stops and fails once one of them
  passes.
- The form counts nf/2 drain straps a device, so it holds for the search's even finger counts
  only. A row with an odd count ends in a drain whose dummy is joined to the drain straps, which
  adds wiring the form does not have: odd_fingers and kit_minimum (one finger) read 12.6 % and
  19.2 % low.
- `per_node` stops with WiringError on a design with diode loads, which the layout does not draw.
