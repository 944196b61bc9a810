# Design point: the first sizes of the delay cell

Candidate G of the schematic ring study in studies/design_point was the first design point of
the VCO, the starting point that the sizer (Regora: architecture, section 6) is to replace. The
control-path design has since replaced it in designs/vco.yaml, and the control-path study in
studies/control_path (Control path, section "Study") has its runs. Candidate G stays as a case of the ring
model, tests/cases/model/candidate_g.yaml, with its loads on the load-gate voltage vctrl. This page
records the candidates, the runs and what candidate G does not meet.

## Circuit and conditions

- Ring: five `dcell` as in Regora: architecture, section 4. Links 1→2 crossed, 2→3 straight,
  3→4 crossed, 4→5 straight, 5→1 crossed: loop sign −1 (design review, finding 1).
- Devices: the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits, schematic (no layout, no
  extraction), `.lib cornerMOSlv.lib mos_tt | mos_ss | mos_ff`, PSP through the kit's osdi files.
  NMOS bulks to VSS, PMOS bulks to VDD.
- Bias: an ideal reference current itail into a diode NMOS MB of the size of MN0 (1:1 mirror to
  each of the five tails). The reference current is not in the reported supply current.
- Start: the reference ramps from 0 to itail between 1 ns and 2 ns; an ideal 20 uA source pulls
  on1 to VSS from 1 ns to 2 ns, so the release is asymmetric in the circuit. No `.ic` or
  `.nodeset` on a ring node.
- Load: 2 fF from every ring node to VSS, an estimate of wiring plus the d2s input; there is no
  buffer yet. Candidate G4 repeats G at 4 fF a node.
- Points: tt 1.20 V 27 °C, ss 1.08 V 125 °C, ss 1.08 V −40 °C, ff 1.32 V −40 °C,
  ff 1.32 V 125 °C (5 of the 27 PVT points of Regora: architecture, section 5).
- Transient: max step 20 ps, one thread a run (`set num_threads=1`, OMP_NUM_THREADS=1),
  ngspice 45, at most 3 runs at once.
- f: rising zero crossings of v(op1) − v(on1) after 40 ns. A cycle counts when the differential
  voltage reaches +0.1 V and −0.1 V within it. A point is live with ≥ 10 consecutive counted cycles
  at the end of the window and no decay (last peak ≥ 0.8 × first measured peak); else dead. The
  window is 140 ns; a point with 1 to 9 counted cycles is rerun with 40 ns plus 14 of its periods
  (at most 2000 ns). A point with no counted cycle in 140 ns is dead without a rerun.
- Supply current: mean current of the VDD source over the measured whole periods: the five cells
  only. A point with no counted cycle reports the time mean (trapezoids) from 40 ns to the end
  of its window.

This criterion is on the differential ring node, not on the buffered output of the signoff
benches (10 % and 90 % of VDD at `out`); a live point here is not yet a live point there.

## Candidates

Command: `.venv/bin/python studies/design_point/run.py candidates` (400 runs, 14 min wall time on
3 ngspice runs at once). Output: build/runs/design_point/candidates/table.md. Sizes are total
width / length over nf fingers; lo..hi is the control range read off the tt row; "dead in lo..hi"
counts the dead points of the sweep grid (0.12 V steps) inside lo..hi at the five points.

f at lo / hi (MHz) per point, 2 fF a ring node (4 fF for G4); ring supply current at tt 1.20 V
27 °C, vctrl lo. The per-point grids of f and supply current over all ten vctrl values are in the
run's table.md:

| cand | pair | load | diode | tail | itail | lo..hi | tt_1.20V_27C | ss_1.08V_125C | ss_1.08V_-40C | ff_1.32V_-40C | ff_1.32V_125C | dead in lo..hi | ring idd at lo, tt |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2u/0.13u nf2 | 1u/0.13u nf2 | none | 4u/0.5u nf4 | 100 uA | 0.24..0.72 V | 3378 / 151 | 1397 / dead | 1080 / dead | dead / 649 | dead / 1045 | 7 of 25 | 472 uA |
| B | 2u/0.13u nf2 | 1u/0.13u nf2 | 0.5u/0.13u nf2 | 4u/0.5u nf4 | 100 uA | 0.24..1.08 V | 3235 / 1193 | 1591 / 671 | 1234 / dead | dead / 2044 | dead / 2120 | 8 of 40 | 472 uA |
| C | 4u/0.13u nf2 | 1.6u/0.5u nf2 | none | 4u/0.5u nf4 | 60 uA | 0.12..0.72 V | 1462 / 76 | 669 / dead | 1112 / dead | 1943 / 258 | 1532 / 330 | 2 of 30 | 300 uA |
| D | 4u/0.13u nf2 | 1u/0.5u nf2 | 0.4u/1u nf2 | 4u/0.5u nf4 | 50 uA | 0.00..0.84 V | 1223 / 182 | 633 / 104 | 1112 / 74 | 1595 / 336 | 1209 / 348 | 0 of 40 | 253 uA |
| E | 4u/0.13u nf2 | 1u/0.5u nf2 | 0.3u/1.5u nf2 | 4u/0.5u nf4 | 50 uA | 0.00..0.96 V | 1221 / 105 | 603 / 57 | 1111 / 41 | 1594 / 197 | 1198 / 206 | 0 of 45 | 253 uA |
| F | 4u/0.13u nf2 | 1.6u/0.5u nf2 | 0.3u/1.5u nf2 | 4u/0.5u nf4 | 60 uA | 0.12..0.96 V | 1371 / 104 | 599 / 56 | 1035 / 40 | 1836 / 197 | 1411 / 216 | 0 of 40 | 300 uA |
| G | 4u/0.13u nf2 | 1.6u/0.5u nf2 | 0.3u/2u nf2 | 4u/0.5u nf4 | 60 uA | 0.12..0.96 V | 1347 / 79 | 570 / 43 | 1015 / 30 | 1810 / 152 | 1377 / 176 | 0 of 40 | 300 uA |
| G4 | 4u/0.13u nf2 | 1.6u/0.5u nf2 | 0.3u/2u nf2 | 4u/0.5u nf4 | 60 uA | 0.12..0.96 V | 1204 / 70 | 496 / 38 | 889 / 27 | 1637 / 135 | 1241 / 157 | 0 of 40 | 300 uA |

What the candidates show:

- A (the design review's naive ring, 100 uA): 151 MHz to 3378 MHz at tt 1.20 V 27 °C, dead at
  vctrl ≤ 0.12 V and ≥ 0.84 V at tt. The triode loads alone cut off at the top: ss 1.08 V −40 °C is
  dead from vctrl 0.60 V up, ss 1.08 V 125 °C from 0.72 V up. At ff 1.32 V both temperatures are
  dead at vctrl ≤ 0.36 V (stage gain too low). No single range is live at all five points.
- B (the plan's 1u/0.13u triode load with a 0.5u/0.13u diode load, 100 uA): the diode keeps the
  top live at four points but clamps f: at vctrl 1.08 V f is 1193 MHz at tt 1.20 V 27 °C,
  2044 MHz at ff 1.32 V −40 °C and 2120 MHz at ff 1.32 V 125 °C. ss 1.08 V −40 °C still dies from
  0.72 V up. This repeats the plan's finding (f clamped near 1.2 GHz) at tt; at ff it is higher.
- C (long triode load 1.6u/0.5u, wider pair, 60 uA, no diode): tt 1.20 V 27 °C spans 76 to
  1665 MHz, but ss dies at the top (from 0.72 V at both temperatures) and ff 1.32 V dies from
  0.96 V (−40 °C) and 1.08 V (125 °C).
- D, E, F, G (long triode load with a long, narrow diode load): live at all 50 sweep points each.
  The diode sets the floor of f at the top of the range; a weaker diode (W/L 0.4 → 0.2 → 0.15)
  lowers the floor at ff 1.32 V −40 °C from 312 MHz (D) to 191 MHz (F) to 146 MHz (G), all at
  vctrl 1.08 V. The wider load
  with 60 uA (F, G) raises f at vctrl 0.12 V at ss 1.08 V 125 °C from 426 MHz (E) to 599 MHz (F).
- G4: 4 fF instead of 2 fF a node lowers f by 9 % to 13 % at the same vctrl (all 50 sweep points); the range
  stays
  covered at all five points except fmax at ss 1.08 V 125 °C: 496 MHz at vctrl 0.12 V.

## Choice: candidate G

| group | devices | w (um, total) | l (um) | nf | w a finger (um) |
|---|---|---|---|---|---|
| pair | MN1, MN2 | 4.0 | 0.13 | 2 | 2.0 |
| load (triode) | MP1, MP2 | 1.6 | 0.5 | 2 | 0.8 |
| diode | MP3, MP4 | 0.3 | 2.0 | 2 | 0.15 |
| tail | MN0 | 4.0 | 0.5 | 4 | 1.0 |

itail 60 uA a cell (ring 300 uA at tt 1.20 V 27 °C, vctrl 0.12 V), vctrl_lo 0.12 V,
vctrl_hi 0.96 V. Every finger count is even; every finger width is ≥ 0.15 um and on the 0.005 um
grid; every length is ≥ 0.13 um. Gate area: 5.84 um² a cell, 29.2 um² for the ring (the drawn
ring area is not estimated here; the budget is 2500 um²).

Why G: it is the candidate whose range 0.12 to 0.96 V covers 200 to 500 MHz at all five points
run, with no dead point on the 9-step grid. At tt 1.20 V 27 °C it spans 79 to 1347 MHz: 500 MHz is
at about vctrl 0.34 V and 200 MHz at about 0.61 V (linear between the
9-step points), both well inside the range. F, with the
shorter diode (0.3u/1.5u), has its floor at ff 1.32 V 125 °C at 216 MHz at vctrl 0.96 V (fails
200 MHz); D and E fail fmin at ff. vctrl_lo is 0.12 V, not 0 V: f at 0 V only adds speed at ff
(1950 MHz at ff 1.32 V −40 °C), which the d2s and idd_fmax pay for.

### The chosen point over its range

Command: `.venv/bin/python studies/design_point/run.py design` at c7e653e, when it read
designs/vco.yaml and that file held candidate G (9 equal steps of vctrl from vctrl_lo to
vctrl_hi, as the tune bench steps it; 50 runs, 2 min 40 s with the spot check). Output:
build/runs/design_point/design/table.md. The `design` and `spot` modes now read
tests/cases/model/candidate_g.yaml, which holds the same sizes and range, so they write the same
decks, and they stop on a design point with a control path.

pair 4u/0.13u nf2, load 1.6u/0.5u nf2, diode 0.3u/2u nf2, tail 4u/0.5u nf4, itail 60 uA, 2 fF a ring node

f (MHz):

| point | 0.12 V | 0.21 V | 0.31 V | 0.40 V | 0.49 V | 0.59 V | 0.68 V | 0.77 V | 0.87 V | 0.96 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 1347 | 1062 | 539 | 409 | 306 | 213 | 142 | 99 | 81 | 79 |
| ss_1.08V_125C | 570 | 437 | 331 | 236 | 156 | 96 | 61 | 47 | 43 | 43 |
| ss_1.08V_-40C | 1015 | 461 | 324 | 204 | 107 | 48 | 31 | 30 | 30 | 30 |
| ff_1.32V_-40C | 1810 | 1682 | 1513 | 1204 | 567 | 413 | 316 | 240 | 183 | 152 |
| ff_1.32V_125C | 1377 | 1254 | 1073 | 752 | 544 | 440 | 352 | 280 | 221 | 176 |

ring supply current (uA):

| point | 0.12 V | 0.21 V | 0.31 V | 0.40 V | 0.49 V | 0.59 V | 0.68 V | 0.77 V | 0.87 V | 0.96 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 300 | 298 | 280 | 223 | 160 | 107 | 66 | 39 | 29 | 28 |
| ss_1.08V_125C | 259 | 207 | 153 | 106 | 68 | 40 | 22 | 15 | 13 | 13 |
| ss_1.08V_-40C | 270 | 228 | 157 | 97 | 53 | 26 | 13 | 11 | 11 | 11 |
| ff_1.32V_-40C | 321 | 321 | 320 | 318 | 303 | 253 | 186 | 127 | 80 | 60 |
| ff_1.32V_125C | 325 | 324 | 322 | 316 | 293 | 243 | 186 | 134 | 90 | 60 |

v(op1) low..high over the measured periods (V):

| point | 0.12 V | 0.21 V | 0.31 V | 0.40 V | 0.49 V | 0.59 V | 0.68 V | 0.77 V | 0.87 V | 0.96 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.86..1.19 | 0.71..1.20 | 0.21..1.19 | 0.06..1.20 | 0.03..1.21 | 0.02..1.20 | 0.01..1.11 | 0.01..0.80 | 0.02..0.66 | 0.02..0.64 |
| ss_1.08V_125C | 0.19..1.07 | 0.08..1.08 | 0.05..1.09 | 0.02..1.09 | 0.01..1.08 | 0.01..1.05 | 0.01..0.82 | 0.01..0.61 | 0.01..0.56 | 0.01..0.55 |
| ss_1.08V_-40C | 0.58..1.08 | 0.08..1.08 | 0.03..1.09 | 0.01..1.09 | 0.01..1.09 | 0.01..0.98 | 0.02..0.60 | 0.04..0.57 | 0.04..0.57 | 0.04..0.57 |
| ff_1.32V_-40C | 1.11..1.30 | 1.07..1.31 | 1.02..1.31 | 0.89..1.32 | 0.34..1.32 | 0.06..1.31 | 0.03..1.32 | 0.02..1.22 | 0.02..0.92 | 0.02..0.76 |
| ff_1.32V_125C | 1.00..1.30 | 0.94..1.31 | 0.85..1.31 | 0.57..1.31 | 0.21..1.29 | 0.08..1.28 | 0.04..1.27 | 0.02..1.19 | 0.02..0.98 | 0.02..0.79 |

differential peak of v(op1)-v(on1), last measured cycle (V):

| point | 0.12 V | 0.21 V | 0.31 V | 0.40 V | 0.49 V | 0.59 V | 0.68 V | 0.77 V | 0.87 V | 0.96 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.33 | 0.48 | 0.99 | 1.14 | 1.18 | 1.18 | 1.09 | 0.77 | 0.63 | 0.61 |
| ss_1.08V_125C | 0.88 | 1.00 | 1.04 | 1.06 | 1.07 | 1.03 | 0.78 | 0.58 | 0.53 | 0.52 |
| ss_1.08V_-40C | 0.49 | 1.00 | 1.06 | 1.08 | 1.08 | 0.91 | 0.55 | 0.51 | 0.51 | 0.51 |
| ff_1.32V_-40C | 0.19 | 0.23 | 0.29 | 0.43 | 0.97 | 1.24 | 1.29 | 1.20 | 0.88 | 0.73 |
| ff_1.32V_125C | 0.30 | 0.36 | 0.47 | 0.73 | 1.08 | 1.20 | 1.23 | 1.16 | 0.96 | 0.77 |

"f falls strictly" is "yes" when f falls from each vctrl step to the next and no run of the
point is dead; any dead run makes it "no".

| point | fmin (MHz) | fmax (MHz) | dead points | f falls strictly |
|---|---|---|---|---|
| tt_1.20V_27C | 79 | 1347 | 0 | yes |
| ss_1.08V_125C | 43 | 570 | 0 | yes |
| ss_1.08V_-40C | 30 | 1015 | 0 | no |
| ff_1.32V_-40C | 152 | 1810 | 0 | yes |
| ff_1.32V_125C | 176 | 1377 | 0 | yes |

### Step check

Command: `.venv/bin/python studies/design_point/run.py spot` (run after `design` in the same
timing above). Output: build/runs/design_point/spot/table.md.

| max step | f (MHz) | ring idd (uA) | cycles |
|---|---|---|---|
| 20 ps | 1809.8 | 321.3 | 180 |
| 5 ps | 1817.4 | 321.3 | 181 |

f difference: -0.42 % (20 ps against 5 ps)

The 20 ps step is within 0.5 % of 5 ps at the fastest point of the chosen design (schematic).

## What the starting point does not meet or does not show

- Only 5 of the 27 PVT points were run. VDD 1.2 V at ss and ff, and 1.08 V and 1.32 V at tt,
  were not run; 22 points are open.
- Spread: at a fixed vctrl, the fastest ff point over the slowest ss point is 3.2× at 0.12 V,
  4.7× at 0.31 V, 5.9× at 0.40 V (1204 MHz at ff 1.32 V −40 °C against 204 MHz at ss 1.08 V
  −40 °C) and up to 11.5× at 0.68 V, where ss reaches its diode floor. The plan expected about 4×;
  over the middle of the range it is 4× to 6×, at the top more. Each point's range spans 7.8×
  (ff 1.32 V 125 °C, 1377 to 176 MHz) to 34× (ss 1.08 V −40 °C, 1015 to 30 MHz).
- Margins at the five points are thin at the slow and fast corners: fmax is 570 MHz at ss 1.08 V
  125 °C (14 % above 500 MHz); fmin is 176 MHz at ff 1.32 V 125 °C and 152 MHz at ff 1.32 V
  −40 °C (12 % and 24 % below 200 MHz). With 4 fF a node instead of 2 fF (G4, 0.12 V) fmax at
  ss 1.08 V 125 °C falls to 496 MHz: the node load estimate decides that row. Extraction adds
  wiring capacitance that this study does not have; 2 fF more a node already fails fmax there.
- Monotonic: at ss 1.08 V −40 °C f is flat at 30 MHz from vctrl 0.77 V to 0.96 V (the diode
  floor); the study's strict-fall test fails there. At ss 1.08 V 125 °C the last two steps are
  43 MHz and 43 MHz (falls by less than 1 MHz). The signoff row `monotonic` would fail at ss.
- The top of the range is a different regime. From about vctrl 0.68 V (ss), 0.77 V (tt) and
  0.87 V (ff) the triode loads carry less than the set tail current: the ring
  current falls from 300 uA set to 11 uA to 60 uA at vctrl 0.96 V, and v(op1) swings from about
  0.02 V to only 0.55 V to 0.79 V there: the outputs no longer reach VDD. The d2s must take an
  input whose common mode is low at the top of the range.
- Swing at the bottom of the range: at vctrl 0.12 V the differential peak is 0.19 V at ff
  1.32 V −40 °C and 0.30 V at ff 1.32 V 125 °C (v(op1) between 1.11 V and 1.30 V at −40 °C). The
  cell is live but close to its gain limit; a lower vctrl_lo at ff would die first there.
- Tuning gain at tt 1.20 V 27 °C is uneven: 1062 to 539 MHz between 0.21 V and 0.31 V
  (about 5.6 GHz/V), 99 to 79 MHz over the top two steps.
- fmax at ff 1.32 V −40 °C is 1810 MHz (vctrl 0.12 V). The d2s has to run at it, and idd_fmax
  (≤ 1.5 mA with the d2s) is judged there; the ring takes 321 uA at that point.
- The reference is ideal and temperature-flat. With the beta multiplier of Release 3 the tail
  current grows ×1.3 to ×1.5 from 27 °C to 125 °C (design review, finding 9); not run.
- Current budget: the ring takes at most 325 uA (ff 1.32 V 125 °C, vctrl 0.12 V), within 0.7 mA.
- Not run: mismatch (the 40 MC samples), start-up time against `startup`, duty, the buffered
  output, layout and extraction, phase noise.
- The diode load is at the kit's minimum finger width (0.15 um) with l = 2.0 um; its mismatch is
  not known here.
- Drawn area: the dcell of this design point is 218.63 um² (`signoff run signoff/vco.toml` in
  `make test`, lvs figure dcell.area_um2, with the layout rules drawn to exactly; 246.62 um²
  before that), so five cells take about 1093 um² of the ring's 2500 um² before the links are
  routed.
- Extracted wiring: the same run's extracted dcell has 5.07 fF on outp and 6.50 fF on outn
  inside the cell alone (Layout of the delay cell and the ring), against the study's 2 fF a node. G4 (4 fF a node)
  already takes fmax at ss 1.08 V 125 °C to 496 MHz, so the starting point is expected to miss
  fmax there once the ring is extracted. The extracted ring is timed and measured in the ring
  issue; it is not run here.

## Observations

- ngspice 45 prints "Note: No compatibility mode selected!" on every run, and uses SPARSE 1.3
  (the kit's .spiceinit leaves KLU off). No model warning was printed in any run of this study.
- The reference current through the ideal mirror does not all reach the ring: at the top of the
  range the tails sit in triode (ring current 28 uA at tt 1.20 V 27 °C, vctrl 0.96 V, against
  300 uA set). The sizer's current model has to carry this.
- Runs are fixed: no random source; two runs of the same deck give the same f (the first
  exploration and the recorded candidate run agree to the printed digit).

## Files

- studies/design_point/ring.py: deck writer (dcell, ring, bias, start kick, loads), ngspice
  runner and the f and current measure (`read_wrdata`, `measure_arrays`). The model check study
  writes candidate G's schematic ring with the same `dcell` and `ring`, adding the pair's end
  dummies and naming cell 5's outputs outp and outn. `run_point` raises on
  a missing, failing, timed-out (600 s) or truncated ngspice run, and the reader raises on a
  garbled data file.
- tests/test_study_design_point.py: the measure on synthetic waveforms with known answers, each
  limit of the live test, garbled inputs, and one point (candidate G, tt 1.20 V 27 °C, vctrl
  0.12 V) against ngspice's own `meas tran` of the same run: f 1347.464 MHz both, ring current
  300.48 uA both.
- studies/design_point/run.py: the candidates, the three modes and the tables. `--job NAME`
  writes to build/runs/design_point/NAME; `--reuse` takes earlier results of the same sizes from
  that folder without running ngspice.
- Needs PDK_ROOT set (the kit under $PDK_ROOT/ihp-sg13g2) and ngspice on PATH. Each run folder
  gets a .spiceinit with the kit's four osdi lines; PDK=ihp-sg13g2 is set for each run.
