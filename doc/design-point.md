# Design point

The VCO's design point is designs/vco.yaml. The sizer wrote it with
`regora size specs/vco.yaml --trials 400 --seed 1` (Sizer), and `regora annotate` and
`make netlist` carried its sizes into the xschem drawings and netlist/*.spice. It keeps the
circuit of Control path with new sizes: five dcells whose loads sit on vg, and ctrl, which turns
vctrl into vg. f rises with vctrl over 0.10 to 0.38 V.

| group | devices | w (um, total) | l (um) | nf | w a finger (um) |
|---|---|---|---|---|---|
| pair | MN1, MN2 | 4.8 | 0.13 | 6 | 0.8 |
| load | MP1, MP2 | 2.4 | 0.5 | 8 | 0.3 |
| tail | MN0 | 5.2 | 0.7 | 4 | 1.3 |
| bias_n | MB1 | 1.3 | 0.7 | 1 | 1.3 |
| res | R1 (rppd) | 0.5 | 128 | | |
| mirror_n_out | MN2 of ctrl | 4 | 1 | 4 | 1 |
| replica | MR | 0.3 | 0.5 | 1 | 0.3 |

The tail current is 82 uA a cell and there is no diode load. The other groups of ctrl keep the
sizes of the control-path design (Control path, section "Circuit"). MB1 is one tail finger into
the 16 fingers of MB2, so a bias unit is itail/64, 1.28 uA, and MO takes one unit off the servo
current. The mirrors go 1:1 and then 1:2 into the replica, and a load has eight fingers of the
replica's one, so each load carries 16 (vctrl/R1 − 1.28 uA) while it stays in saturation.

## The search's run

The search met the spec at 114 of its 400 trials (one pruned off the tables' grid) and kept trial
392. It judged every trial with the ring model at the eleven pairings of Regora: architecture,
section 6, with the 10.1 fF of wiring a ring node that the fit on extracted rings gives for these
sizes, and with the plain beta multiplier's spread on the reference (Sizer, section "How a trial
is judged"). Judged so, the worst current at fmax is 1.123 mA (res_bcs with ff 1.32 V 125 °C) and
the change of mode at tt comes at 451.1 MHz. The file's `prediction` section holds the model's f
at every pairing and step.

The benches below feed an ideal reference. Where we put the model beside them, it is run again
without the spread and with the bench's 11 fF a node, `Model(design, wiring_f=11e-15)` with no
reference, which prints the same as `regora model designs/vco.yaml --steps 9 --wiring-ff 11`.

## In schematic

We ran the control-path study (Control path, section "Study") on the sized point. Its bench
simulates netlist/ring.spice and netlist/ctrl.spice with an ideal 82 uA reference into a diode
NMOS of the tail's size, an ideal supply and vctrl, and 11 fF on every ring node, and it stops
unless both netlists carry the sizes of designs/vco.yaml. We kept the bench's 11 fF, not the
design's fitted 10.1 fF, because the larger load is the conservative side for the fast end. It
flatters the slow end a little, but the slow end keeps 23 % of margin or more.

| command | ngspice runs | wall time | CPU time (user + sys) |
|---|---|---|---|
| `studies/control_path/run.py tune --jobs 4 --job sized` | 243 | 26 min 36 s | 104.7 min |
| `studies/control_path/run.py pairs --jobs 4 --job sized` | 72 | 8 min 29 s | 33.3 min |
| `studies/control_path/run.py ota --jobs 4 --job sized` | 55 | 23 s | 1.2 min |
| `studies/design_point/run.py design --node-ff 11 --values 9 --job g_11ff` | 45 | 2 min 42 s | 8.0 min |

Each ran with `PDK_ROOT=/opt/pdk` between commits fc7af27 and 44261a6, which do not differ in
designs/, netlist/, the control-path study or the model, one ngspice thread a run, on a machine
shared with other jobs. The last row, candidate G, ran on 44261a6 with the study's `--node-ff`
and `--values` options, which were added for it. Times are from `/usr/bin/time`.

### The binding rows

The current at fmax is the bench's VDD source (ring and ctrl) at the step of fmax, plus the
82 uA reference and the 0.35 mA that Regora: architecture, section 12 allows the d2s. The least
rise is the smallest step-to-step rise of f at any point, held against the search's 3 %. The
margin is 1 − f/200 MHz for fmin, f/500 MHz − 1 for fmax and 1 − I/1.5 mA for the current.

| row | limit | worst over the 27 points | margin | worst at the resistor pairings | margin |
|---|---|---|---|---|---|
| fmin | slow end ≤ 200 MHz | 121.8 MHz, ff 1.08 V 125 °C | 39.1 % | 153.5 MHz, res_bcs ff 1.32 V 125 °C | 23.3 % |
| fmax | fast end ≥ 500 MHz | 586.4 MHz, ss 1.08 V 125 °C | 17.3 % | 521.1 MHz, res_wcs ss 1.08 V 125 °C | 4.2 % |
| alive | no dead step | 0 of 243 | | 0 of 72 | |
| monotonic | f rises at every step | least rise 11.3 %, ss 1.32 V −40 °C | 8.3 points over 3 % | least rise 10.3 %, res_wcs ss 1.08 V 125 °C | 7.3 points over 3 % |
| idd_fmax | ≤ 1.5 mA | 0.916 mA, ff 1.32 V 27 °C | 38.9 % | 0.920 mA, res_bcs ff 1.32 V −40 °C | 38.7 % |

Every row that the schematic can show is met at every point and every pairing, so none of these
runs adds a row to signoff/pending. The thinnest margin is fmax at res_wcs with ss 1.08 V 125 °C,
521.1 MHz, where the search kept 10 % on the model's figure. Section "Against the model" shows
where that margin went. The worst current is 484.5 uA of ring and ctrl at ff 1.32 V 27 °C, so
0.916 mA with the reference and the d2s. The bias block of Release 3 is not in it, and the budget
of the same section allows it 0.12 mA, which would still leave 0.46 mA.

At tt 1.2 V 27 °C the last full-swing step is 0.345 V at 652.8 MHz and the next one, 0.38 V, is
in the small-swing mode, so on this grid the change of mode sits above the 440 MHz that the search
asks for. The fine sweep that would place it closer was not run.

### The 27 points

Nine steps of vctrl from 0.10 to 0.38 V at res_typ. f is in MHz at the ring taps, * marks the
small-swing mode, and the last column is the bench's ring and ctrl current at fmax, without the
reference and the d2s. The table is `studies/control_path/report.py --job sized`'s, with the
step voltages written out.

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.08V_-40C | 81.9 | 179.1 | 254.3 | 316.1 | 368.6 | 413.5 | 460.4 | 618.6 | 880.3* | 81.9 | 880.3 | 0 | 11.3 % | 437 |
| tt_1.08V_27C | 86.2 | 185.7 | 262.0 | 325.6 | 379.9 | 427.5 | 476.7 | 587.9 | 803.5* | 86.2 | 803.5 | 0 | 11.5 % | 441 |
| tt_1.08V_125C | 98.0 | 198.9 | 277.6 | 343.8 | 401.2 | 452.8 | 505.5 | 582.5 | 701.8 | 98.0 | 701.8 | 0 | 11.6 % | 443 |
| tt_1.20V_-40C | 77.0 | 179.3 | 253.6 | 312.7 | 361.3 | 402.3 | 459.0 | 715.2 | 958.3* | 77.0 | 958.3 | 0 | 11.3 % | 454 |
| tt_1.20V_27C | 81.4 | 185.0 | 260.8 | 322.0 | 373.1 | 417.5 | 470.8 | 652.8 | 875.3* | 81.4 | 875.3 | 0 | 11.9 % | 457 |
| tt_1.20V_125C | 94.5 | 197.5 | 275.7 | 340.2 | 395.2 | 444.4 | 498.7 | 613.6 | 781.7* | 94.5 | 781.7 | 0 | 12.2 % | 459 |
| tt_1.32V_-40C | 71.8 | 178.5 | 251.7 | 308.5 | 355.5 | 398.0 | 487.9 | 803.0* | 1023.0* | 71.8 | 1023.0 | 0 | 12.0 % | 470 |
| tt_1.32V_27C | 76.6 | 183.9 | 258.8 | 318.0 | 367.7 | 413.0 | 485.2 | 726.0* | 933.5* | 76.6 | 933.5 | 0 | 12.3 % | 471 |
| tt_1.32V_125C | 91.7 | 196.2 | 273.7 | 336.5 | 390.2 | 439.3 | 502.8 | 657.1 | 829.6* | 91.7 | 829.6 | 0 | 12.6 % | 472 |
| ss_1.08V_-40C | 77.4 | 164.1 | 234.3 | 293.4 | 344.8 | 390.3 | 435.3 | 532.3 | 805.2* | 77.4 | 805.2 | 0 | 11.5 % | 423 |
| ss_1.08V_27C | 80.5 | 169.7 | 240.4 | 300.5 | 353.3 | 400.6 | 447.6 | 528.4 | 718.4 | 80.5 | 718.4 | 0 | 11.7 % | 425 |
| ss_1.08V_125C | 86.7 | 179.4 | 251.9 | 313.9 | 368.6 | 418.3 | 466.6 | 520.2 | 586.4 | 86.7 | 586.4 | 0 | 11.5 % | 420 |
| ss_1.20V_-40C | 73.9 | 165.6 | 235.9 | 292.5 | 340.3 | 380.3 | 423.2 | 622.7 | 905.2* | 73.9 | 905.2 | 0 | 11.3 % | 440 |
| ss_1.20V_27C | 76.8 | 170.1 | 240.7 | 298.9 | 348.3 | 390.9 | 435.4 | 569.5 | 817.3* | 76.8 | 817.3 | 0 | 11.4 % | 444 |
| ss_1.20V_125C | 83.1 | 178.5 | 251.0 | 311.8 | 364.2 | 411.0 | 459.5 | 549.2 | 719.3 | 83.1 | 719.3 | 0 | 11.8 % | 447 |
| ss_1.32V_-40C | 69.8 | 166.2 | 235.4 | 289.5 | 334.2 | 371.8 | 430.4 | 726.3* | 980.6* | 69.8 | 980.6 | 0 | 11.3 % | 457 |
| ss_1.32V_27C | 72.8 | 170.0 | 239.8 | 295.9 | 342.7 | 383.2 | 434.5 | 648.1 | 885.0* | 72.8 | 885.0 | 0 | 11.8 % | 458 |
| ss_1.32V_125C | 79.7 | 177.7 | 249.8 | 308.9 | 359.2 | 404.1 | 454.9 | 587.7 | 778.4* | 79.7 | 778.4 | 0 | 12.5 % | 460 |
| ff_1.08V_-40C | 86.3 | 196.0 | 276.9 | 341.8 | 395.3 | 440.7 | 498.7 | 720.6 | 953.2* | 86.3 | 953.2 | 0 | 11.5 % | 452 |
| ff_1.08V_27C | 92.3 | 203.9 | 286.7 | 354.0 | 410.2 | 459.3 | 516.1 | 672.1 | 877.9* | 92.3 | 877.9 | 0 | 12.0 % | 456 |
| ff_1.08V_125C | 121.8 | 223.8 | 307.9 | 378.1 | 438.2 | 492.2 | 550.1 | 650.5 | 792.2* | 121.8 | 792.2 | 0 | 11.8 % | 458 |
| ff_1.20V_-40C | 80.1 | 194.6 | 274.4 | 336.5 | 387.5 | 433.7 | 522.2 | 807.2* | 1020.3* | 80.1 | 1020.3 | 0 | 11.9 % | 469 |
| ff_1.20V_27C | 86.7 | 202.2 | 284.0 | 348.7 | 402.9 | 452.3 | 526.0 | 739.6 | 937.9* | 86.7 | 937.9 | 0 | 12.3 % | 471 |
| ff_1.20V_125C | 120.3 | 222.0 | 304.9 | 373.1 | 431.4 | 485.0 | 551.1 | 686.6 | 842.4* | 120.3 | 842.4 | 0 | 12.4 % | 472 |
| ff_1.32V_-40C | 73.5 | 192.5 | 270.9 | 331.4 | 383.7 | 437.1 | 563.6 | 880.5* | 1076.2* | 73.5 | 1076.2 | 0 | 13.9 % | 484 |
| ff_1.32V_27C | 81.2 | 200.2 | 280.7 | 344.0 | 399.3 | 453.6 | 551.3 | 802.2* | 987.9* | 81.2 | 987.9 | 0 | 13.6 % | 484 |
| ff_1.32V_125C | 119.7 | 220.7 | 302.1 | 368.8 | 427.4 | 483.8 | 563.8 | 726.8* | 882.7* | 119.7 | 882.7 | 0 | 13.2 % | 484 |

### Resistor pairings

rppd at res_wcs with the slow corners and at res_bcs with the fast ones, then the crossed pairs,
as in Control path. The fast end is decided here. ss 1.08 V 125 °C at res_wcs gives 521.1 MHz
against 586.4 MHz at res_typ, because the higher resistance lowers vctrl/R1 and with it the
loads' current at vctrl_hi.

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| res_wcs ss_1.08V_125C | 55.2 | 150.1 | 221.5 | 282.0 | 335.3 | 383.2 | 427.8 | 471.9 | 521.1 | 55.2 | 521.1 | 0 | 10.3 % | 406 |
| res_wcs ss_1.08V_-40C | 49.1 | 136.2 | 204.8 | 263.2 | 313.5 | 358.5 | 398.8 | 441.1 | 535.0 | 49.1 | 535.0 | 0 | 10.6 % | 413 |
| res_bcs ff_1.32V_125C | 153.5 | 258.0 | 339.4 | 407.5 | 469.9 | 549.9 | 723.5* | 894.1* | 1001.6* | 153.5 | 1001.6 | 0 | 12.0 % | 488 |
| res_bcs ff_1.32V_-40C | 118.5 | 229.2 | 304.9 | 365.9 | 422.7 | 534.0 | 875.7* | 1089.4* | 1214.2* | 118.5 | 1214.2 | 0 | 11.5 % | 488 |
| res_bcs ss_1.08V_125C | 119.9 | 212.1 | 286.4 | 350.1 | 406.7 | 460.3 | 519.1 | 592.9 | 666.1 | 119.9 | 666.1 | 0 | 12.3 % | 428 |
| res_bcs ss_1.08V_-40C | 107.6 | 195.6 | 267.4 | 327.4 | 379.9 | 428.8 | 529.2 | 825.5* | 1016.7* | 107.6 | 1016.7 | 0 | 12.9 % | 426 |
| res_wcs ff_1.32V_125C | 93.9 | 187.1 | 268.4 | 334.6 | 391.6 | 443.4 | 495.9 | 576.3 | 729.5* | 93.9 | 729.5 | 0 | 11.9 % | 479 |
| res_wcs ff_1.32V_-40C | 25.1 | 157.4 | 239.4 | 300.6 | 351.8 | 398.1 | 451.1 | 593.3 | 884.5* | 25.1 | 884.5 | 0 | 13.2 % | 481 |

The slow end at res_wcs with ff 1.32 V −40 °C is 25.1 MHz. There the servo current is barely
above the offset and the replica carries 0.17 uA at vctrl_lo (the ota run's DC sweep below),
against the 0.06 uA below which the search calls the loads cut off. The point is live. Mismatch,
which moves the slow end most (Control path, section "Mismatch"), was run only at tt.

### The control loop

ctrl's OTA was compensated for the control-path design's ten load gates (3.2/0.5 um a load),
and the sized loads are smaller (2.4/0.5 um). The ota mode breaks the loop at the servo's gate
and measures it with Middlebrook's voltage and current injections at both ends of the range.

| point | vctrl (V) | DC gain (dB) | unity gain (MHz) | phase margin (°) |
|---|---|---|---|---|
| tt_1.20V_27C | 0.10 | 47.1 | 33.9 | 64.8 |
| tt_1.20V_27C | 0.38 | 52.9 | 41.0 | 61.9 |
| ss_1.08V_125C | 0.10 | 43.2 | 23.8 | 67.7 |
| ss_1.08V_125C | 0.38 | 49.5 | 29.8 | 63.2 |
| ff_1.32V_-40C | 0.10 | 49.2 | 44.5 | 62.4 |
| ff_1.32V_-40C | 0.38 | 55.1 | 53.0 | 60.6 |

The phase margin is 60.6 to 67.7°, against 45°. The second break, at the OTA's vr input, gave
64.9° at tt 0.10 V against 64.8° at the servo. A step of vctrl by one tune step (35 mV) at both
ends overshoots by at most 4.02 % (ff 1.32 V −40 °C, 0.345 to 0.38 V), with no second extremum past
1 %, and settles to 1 % in 10.0 to 16.1 ns. In the DC sweep vr stays within 0.36 % of vctrl at
the 27 points and the eight pairings (worst at ff 1.32 V 125 °C with res_wcs, at 0.10 V), against
2 %.

### Enable and the control path's own current

`studies/control_path/run.py enable --jobs 2 --job sized` (10 ngspice runs, 1 min 51 s wall,
3.5 CPU min, on 082e0d1) holds en low, then releases the ring as ctrl's enable does, at both ends
of the range at the five deciding points.

| point | ctrl alone at vctrl_lo, en low (uA) | at vctrl_hi (uA) | start at vctrl_lo (ns) | start at vctrl_hi (ns) |
|---|---|---|---|---|
| tt_1.20V_27C | 37.4 | 53.9 | 25.8 | 25.9 |
| ss_1.08V_125C | 35.9 | 50.6 | 24.2 | 28.2 |
| ss_1.08V_-40C | 35.2 | 50.4 | 27.2 | 114.4 |
| ff_1.32V_-40C | 39.4 | 57.4 | 27.3 | 27.3 |
| ff_1.32V_125C | 40.5 | 57.5 | 27.0 | 27.9 |

The control path alone draws at most 57.5 uA, inside the 0.06 mA that Regora: architecture,
section 12 allots it (the control-path design drew up to 67.4 uA). The model's own figure for
it at vctrl_hi is 50.4 to 57.2 uA at the same points. Every start was live, but at
ss 1.08 V −40 °C and vctrl_hi the ring took 114.4 ns, past the 100 ns of the startup row
(`vco:spec:startup` in signoff/pending).

### Margin at the fast end

The thinnest margin is fmax at res_wcs with ss 1.08 V 125 °C, 521.1 MHz against 500 MHz. The
model read 638.7 MHz there, 23 % high, so the search's 10 % margin on f_hi did not cover the
model's error where it has switched to the RC form while the ring still swings fully (Against
the model, below). The extracted ring's largest node carries 14.1 fF against the bench's 11 fF,
and the d2s's input will load a tap, so the row can fall below 500 MHz at this crossing, and with the extracted ring it does (After extraction, below)
(`regora:search:fmax_margin` in signoff/pending).

### After extraction

We ran the control-path study's own deck with the extracted ring (`signoff extract signoff/vco.toml
ring`) in place of the five dcells and their 11 fF wiring capacitors. The save line loses the
ring's inner nodes and every other line of the deck is the study's. The same deck with the
schematic ring gives exactly the study's f at all seven points. The last two columns are a second
bench, which drives the ring on vg directly at the vg that the study measured, without ctrl. f is
in MHz at vctrl_hi (0.38 V), and the margin is that of the extracted ring through ctrl.

| point | res | study, 11 fF | through ctrl, schematic, 11 fF | through ctrl, extracted | margin on 500 MHz | on vg, schematic, 11 fF | on vg, extracted |
|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | typ | 875.3* | 875.3* | 829.1* | +65.8 % | 885.6* | 841.0* |
| ss_1.08V_125C | typ | 586.4 | 586.4 | 553.7 | +10.7 % | 600.1 | 568.1 |
| ss_1.08V_-40C | typ | 805.2* | 805.2* | 767.7* | +53.5 % | 835.4* | 790.7* |
| ff_1.32V_-40C | typ | 1076.2* | 1076.2* | 1028.7* | +105.7 % | 1084.3* | 1038.2* |
| ff_1.32V_125C | typ | 882.7* | 882.7* | 840.1* | +68.0 % | 888.7* | 846.6* |
| ss_1.08V_125C | wcs | 521.1 | 521.1 | 493.1 | −1.4 % | 527.8 | 501.2 |
| ss_1.08V_-40C | wcs | 535.0 | 535.0 | 522.4 | +4.5 % | 578.3 | 555.0 |

Through ctrl the extracted ring runs 2.3 to 5.6 % below the study, and fmax at res_wcs with ss 1.08
V 125 °C falls to 493.1 MHz, 1.4 % short of 500 MHz. The bench on vg puts the same crossing at
501.2 MHz, but with the schematic ring it runs 0.5 to 3.8 % faster than the study at 12 of the 13
points it ran and 8.1 % faster at res_wcs with ss 1.08 V −40 °C, so we judge fmax by the deck
through ctrl.

The extracted ring is slower although its ring nodes carry 10.04 fF of wiring on average, less than
the bench's 11 fF. Only 2.7 fF of a node's wiring goes to VDD and VSS, and about 3.0 fF couples it
to the other output of its own cell, which swings the opposite way and so loads it about twice as
hard as a capacitor to ground. The taps outp and outn carry 12.4 and 14.1 fF, each tail node
carries 3.5 fF that the schematic bench leaves out, and the wiring's resistance is small (at most
123 Ω between two device pins of a ring net).

| command | ngspice runs | wall time | CPU time (user + sys) |
|---|---|---|---|
| `studies/model_truth/control.py fast_ctrl --job sized --jobs 2` | 14 | 7 min 33 s | 13.6 min |
| `studies/model_truth/control.py fast --job sized --jobs 2` | 39 | 7 min 18 s | 13.6 min |

Both ran with `PDK_ROOT=/opt/pdk`, one ngspice thread a run, and both extract the ring first. The
first ran on c867c28 with the fast_ctrl mode added to studies/model_truth/control.py, the second on
3de1a7f with the fast mode added. A run through ctrl took 88 to 102 s with the extracted ring and
20 to 26 s with the schematic one. The reports are build/runs/model_truth/fast_ctrl/report.md and
build/runs/model_truth/fast/report.md.

## Against the model

The model's f at the five deciding points, res_typ, with the error against the schematic
(model/schematic − 1):

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 |
|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 91.6 (+13 %) | 209.3 (+13 %) | 291.9 (+12 %) | 356.6 (+11 %) | 409.0 (+10 %) | 514.5 (+23 %) | 684.6 (+45 %) | 810.8 (+24 %) | 915.9 (+5 %) |
| ss_1.08V_125C | 97.7 (+13 %) | 197.6 (+10 %) | 267.8 (+6 %) | 321.0 (+2 %) | 359.8 (−2 %) | 430.9 (+3 %) | 551.7 (+18 %) | 637.6 (+23 %) | 695.3 (+19 %) |
| ss_1.08V_-40C | 82.8 (+7 %) | 173.7 (+6 %) | 243.6 (+4 %) | 300.5 (+2 %) | 346.8 (+1 %) | 441.5 (+13 %) | 627.7 (+44 %) | 769.4 (+45 %) | 886.1 (+10 %) |
| ff_1.32V_-40C | 80.6 (+10 %) | 223.1 (+16 %) | 320.0 (+18 %) | 394.1 (+19 %) | 454.0 (+18 %) | 641.9 (+47 %) | 828.7 (+47 %) | 971.6 (+10 %) | 1087.2 (+1 %) |
| ff_1.32V_125C | 139.3 (+16 %) | 260.2 (+18 %) | 349.1 (+16 %) | 415.7 (+13 %) | 467.4 (+9 %) | 566.2 (+17 %) | 715.6 (+27 %) | 828.3 (+14 %) | 919.9 (+4 %) |

f is within 15 % at 26 of the 45 steps, and the model reads high at all but one. The large
errors, +44 % to +47 %, sit at 0.275 to 0.345 V. The model takes its RC form from 0.275 V at all
five points, while the schematic ring keeps its full swing up to 0.31 V at every point and up to
0.345 V at three of them. At the ends the model is 7 % to 16 % high at the slow end and 1 % to
19 % high at the fast end, worst at ss 1.08 V 125 °C (695.3 against 586.4 MHz). The same model at
the pairing that decides fmax, res_wcs with ss 1.08 V 125 °C, gives 638.7 MHz against 521.1 MHz
in schematic, 23 % high. That error is larger than the 10 % margin the search kept on f_hi, which
leaves 4.2 % in schematic. The current at fmax agrees within 0.6 % at the five points (0.850 to
0.914 mA in the model, 0.852 to 0.916 mA in schematic).

## Candidate G against the search

Candidate G, the first design point (section "The first design point" below), is a bare ring
whose load gates are vctrl itself, with diode loads beside them. f falls as vctrl rises from
0.12 to 0.96 V, so its slow end is vctrl_hi. G has no ctrl for the control-path bench to drive,
so we ran it on the design-point study's ring bench with 11 fF a ring node (`--node-ff 11`) and
nine vctrl values (`--values 9`). Both designs then see the same wiring and the same steps as the
search. The ring bench starts the ring with a short kick, not with an enable, and has no ctrl.
G's current at fmax is its ring, the 60 uA reference, the 0.06 mA that the model allows a
design's control path and the 0.35 mA of the d2s, the sum that the model gives for G.

The five deciding points, schematic and model (`Model(design, wiring_f=11e-15)`) side by side.
The least step is the smallest rise of f from one step to the next, taken from the slow end.

| design | point | slow end (MHz), schematic / model | fast end (MHz) | least step | mA at fmax |
|---|---|---|---|---|---|
| search's point | tt_1.20V_27C | 81.4 / 91.6 | 875.3 / 915.9 | 11.9 % / 13.0 % | 0.889 / 0.886 |
| search's point | ss_1.08V_125C | 86.7 / 97.7 | 586.4 / 695.3 | 11.5 % / 9.0 % | 0.852 / 0.855 |
| search's point | ss_1.08V_-40C | 77.4 / 82.8 | 805.2 / 886.1 | 11.5 % / 15.2 % | 0.855 / 0.850 |
| search's point | ff_1.32V_-40C | 73.5 / 80.6 | 1076.2 / 1087.2 | 13.9 % / 11.9 % | 0.916 / 0.914 |
| search's point | ff_1.32V_125C | 119.7 / 139.3 | 882.7 / 919.9 | 13.2 % / 11.1 % | 0.916 / 0.914 |
| G | tt_1.20V_27C | 50.8 / 49.6 | 875.2 / 839.0 | 4.2 % / 2.4 % | 0.771 / 0.768 |
| G | ss_1.08V_125C | 27.4 / 26.6 | 343.4 / 432.1 | 1.3 % / 0.4 % | 0.726 / 0.740 |
| G | ss_1.08V_-40C | 19.9 / 22.9 | 610.0 / 641.9 | −0.05 % / −0.07 % | 0.740 / 0.736 |
| G | ff_1.32V_-40C | 97.6 / 89.0 | 1226.2 / 1244.3 | 10.0 % / 13.3 % | 0.791 / 0.790 |
| G | ff_1.32V_125C | 112.8 / 102.6 | 921.0 / 923.0 | 12.6 % / 13.8 % | 0.795 / 0.793 |

The search's point meets every row at the five points, in schematic and in the model. G draws
about 0.1 mA less, but in schematic it misses two rows of the specification and the search's
step condition, and the model agrees on each.

- fmax at ss 1.08 V 125 °C is 343.4 MHz, 31 % short of 500 MHz. At 2 fF a node G reached 570 MHz
  there (below), so the wiring of an extracted ring alone rules it out.
- f is flat at ss 1.08 V −40 °C over the last three steps (19.9, 20.0 and 20.0 MHz from 0.96 to
  0.75 V), where the diode loads set its floor, so f does not move one way at every step.
- The least step is 1.3 % at ss 1.08 V 125 °C, under the search's 3 %.

G's nine steps in schematic, and the model's f with its error:

| point | 0.120 | 0.225 | 0.330 | 0.435 | 0.540 | 0.645 | 0.750 | 0.855 | 0.960 |
|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 875.2 | 615.9 | 301.9 | 229.8 | 163.2 | 104.7 | 68.1 | 52.9 | 50.8 |
| model | 839.0 (−4 %) | 655.1 (+6 %) | 383.8 (+27 %) | 258.6 (+13 %) | 176.4 (+8 %) | 105.3 (+1 %) | 58.8 (−14 %) | 50.8 (−4 %) | 49.6 (−2 %) |
| ss_1.08V_125C | 343.4 | 261.9 | 192.0 | 128.8 | 78.0 | 45.0 | 30.9 | 27.8 | 27.4 |
| model | 432.1 (+26 %) | 267.5 (+2 %) | 203.7 (+6 %) | 137.8 (+7 %) | 81.1 (+4 %) | 41.1 (−9 %) | 28.0 (−9 %) | 26.7 (−4 %) | 26.6 (−3 %) |
| ss_1.08V_-40C | 610.0 | 268.5 | 182.0 | 102.7 | 45.7 | 21.1 | 20.0 | 20.0 | 19.9 |
| model | 641.9 (+5 %) | 279.0 (+4 %) | 187.0 (+3 %) | 101.6 (−1 %) | 39.8 (−13 %) | 23.2 (+10 %) | 22.9 (+15 %) | 22.9 (+15 %) | 22.9 (+15 %) |
| ff_1.32V_-40C | 1226.2 | 1115.0 | 957.4 | 592.5 | 292.9 | 219.6 | 162.4 | 121.0 | 97.6 |
| model | 1244.3 (+1 %) | 1098.5 (−1 %) | 918.9 (−4 %) | 679.3 (+15 %) | 350.6 (+20 %) | 257.7 (+17 %) | 169.3 (+4 %) | 101.7 (−16 %) | 89.0 (−9 %) |
| ff_1.32V_125C | 921.0 | 817.8 | 650.8 | 400.2 | 309.0 | 242.0 | 187.6 | 144.8 | 112.8 |
| model | 923.0 (+0 %) | 811.4 (−1 %) | 674.0 (+4 %) | 489.7 (+22 %) | 350.4 (+13 %) | 281.3 (+16 %) | 211.4 (+13 %) | 149.1 (+3 %) | 102.6 (−9 %) |

The model has G's f within 15 % at 37 of 45 steps, against 26 of 45 for the search's point.

## Not run

These runs are the schematic with an ideal reference and 11 fF of wiring a ring node, at the ring
taps. They do not sign anything off. The specification's rows are judged at out on the extracted
top cell in Release 2 and stay in signoff/pending until then. Not run on the sized point:

- The reference's spread. The search applied it, the bench does not.
- The skewed corners, the fine sweep at tt (pushing and the change of mode on a 10 mV grid),
  mismatch and the release comparison of Control path.
- The resistor corners at the other 23 points.
- Layout and extraction of ctrl, the d2s and out.

## The first design point: candidate G

Candidate G of the schematic ring study in studies/design_point was the first design point of the
VCO, chosen before the control path existed. It stays as a case of the ring model,
tests/cases/model/candidate_g.yaml, with its loads on the load-gate voltage vctrl. The sections
below keep the candidates, the choice and what G did not meet at 2 fF a node. The comparison at
11 fF is in section "Candidate G against the search".

### Circuit and conditions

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
  buffer yet. Candidate G4 repeats G at 4 fF a node, and `--node-ff` sets another load in the
  design and spot modes.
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

### Candidates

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

### Choice of G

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

### G over its range at 2 fF

Command: `.venv/bin/python studies/design_point/run.py design` at c7e653e, when it read
designs/vco.yaml and that file held candidate G, with ten vctrl values from vctrl_lo to
vctrl_hi (50 runs, 2 min 40 s with the spot check). Output:
build/runs/design_point/design/table.md, which also holds the ring current, the swing of v(op1)
and the differential peak at every run. The
`design` and `spot` modes now read tests/cases/model/candidate_g.yaml, which holds the same sizes
and range, so with their defaults they write the same decks. They stop on a design point with a
control path.

pair 4u/0.13u nf2, load 1.6u/0.5u nf2, diode 0.3u/2u nf2, tail 4u/0.5u nf4, itail 60 uA, 2 fF a ring node

f (MHz):

| point | 0.12 V | 0.21 V | 0.31 V | 0.40 V | 0.49 V | 0.59 V | 0.68 V | 0.77 V | 0.87 V | 0.96 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 1347 | 1062 | 539 | 409 | 306 | 213 | 142 | 99 | 81 | 79 |
| ss_1.08V_125C | 570 | 437 | 331 | 236 | 156 | 96 | 61 | 47 | 43 | 43 |
| ss_1.08V_-40C | 1015 | 461 | 324 | 204 | 107 | 48 | 31 | 30 | 30 | 30 |
| ff_1.32V_-40C | 1810 | 1682 | 1513 | 1204 | 567 | 413 | 316 | 240 | 183 | 152 |
| ff_1.32V_125C | 1377 | 1254 | 1073 | 752 | 544 | 440 | 352 | 280 | 221 | 176 |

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

### What G did not meet at 2 fF

- Only 5 of the 27 PVT points were run.
- Margins were thin at the slow and fast corners: fmax 570 MHz at ss 1.08 V 125 °C (14 % above
  500 MHz), fmin 176 MHz at ff 1.32 V 125 °C and 152 MHz at ff 1.32 V −40 °C. G4 at 4 fF a node
  took fmax at ss 1.08 V 125 °C to 496 MHz, and the 11 fF run above takes it to 343.4 MHz.
- Monotonic: at ss 1.08 V −40 °C f is flat at 30 MHz from vctrl 0.77 V to 0.96 V (the diode
  floor), and at ss 1.08 V 125 °C the last two steps are both 43 MHz.
- Spread: at a fixed vctrl the fastest ff point over the slowest ss point is 3.2× at 0.12 V and
  up to 11.5× at 0.68 V, where ss reaches its diode floor. Each point's range spans 7.8×
  (ff 1.32 V 125 °C) to 34× (ss 1.08 V −40 °C).
- The top of the range is a different regime. From about vctrl 0.68 V (ss), 0.77 V (tt) and
  0.87 V (ff) the triode loads carry less than the set tail current. The ring current falls from
  300 uA to 11 to 60 uA at vctrl 0.96 V, and v(op1) swings from about 0.02 V to only 0.55 to
  0.79 V, so the d2s would have to take an input whose common mode is low there.
- Swing at the bottom of the range: at vctrl 0.12 V the differential peak is 0.19 V at ff 1.32 V
  −40 °C and 0.30 V at ff 1.32 V 125 °C. The cell is live but close to its gain limit.
- Tuning gain at tt 1.20 V 27 °C is uneven: about 5.6 GHz/V between 0.21 V and 0.31 V, 20 MHz
  over the top two steps.
- The diode load is at the kit's minimum finger width (0.15 um) with l = 2.0 um, and its mismatch
  is not known.

### Observations

- ngspice 45 prints "Note: No compatibility mode selected!" on every run, and uses SPARSE 1.3
  (the kit's .spiceinit leaves KLU off). No model warning was printed in any run of this study.
- The reference current through the ideal mirror does not all reach the ring: at the top of the
  range the tails sit in triode (ring current 28 uA at tt 1.20 V 27 °C, vctrl 0.96 V, against
  300 uA set).
- Runs are fixed: no random source; two runs of the same deck give the same f (the first
  exploration and the recorded candidate run agree to the printed digit).

## Files

- studies/control_path: the bench and the tables of the 27 points, the resistor pairings and the
  OTA (Control path, section "Study"). Its runs for the sized point are in
  build/runs/control_path/MODE/sized.
- studies/design_point/ring.py: deck writer (dcell, ring, bias, start kick, loads), ngspice
  runner and the f and current measure (`read_wrdata`, `measure_arrays`). The model check study
  writes candidate G's schematic ring with the same `dcell` and `ring`, adding the pair's end
  dummies and naming cell 5's outputs outp and outn. `run_point` raises on a missing, failing,
  timed-out (600 s) or truncated ngspice run, and the reader raises on a garbled data file.
- studies/design_point/run.py: the candidates, the three modes and the tables. `--job NAME`
  writes to build/runs/design_point/NAME, and `--reuse` takes earlier results of the same sizes
  from that folder without running ngspice. `--node-ff` sets the load on every ring node in the
  design and spot modes (2 fF unless given), and `--values` the count of vctrl values from lo to
  hi in the design mode (10 unless given). A load at or below 0 fF, fewer than two values, or
  either option in a mode that does not take it stops the study before any run.
- tests/test_study_design_point.py: the measure on synthetic waveforms with known answers, each
  limit of the live test, garbled inputs, the two options and their refusals, and one point
  (candidate G, tt 1.20 V 27 °C, vctrl 0.12 V) against ngspice's own `meas tran` of the same run:
  f 1347.464 MHz both, ring current 300.48 uA both.
- Both studies need PDK_ROOT set (the kit under $PDK_ROOT/ihp-sg13g2) and ngspice on PATH.
