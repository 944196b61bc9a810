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
| offset | MO | 0.9 | 1 | 1 | 0.9 |

The tail current is 82 uA a cell and there is no diode load. The other groups of ctrl keep the
sizes of the control-path design (Control path, section "Circuit"). MB1 is one tail finger into
the 16 fingers of MB2, so a bias unit is itail/64, 1.28 uA. MO is 0.9 of a unit wide and takes
1.19 uA off the servo current at tt 1.2 V 27 °C (the front end). The mirrors go 1:1 and then
1:2 into the replica, and a load has eight fingers of the replica's one, so each load carries
16 (vctrl/R1 − 1.19 uA) while it stays in saturation. The sizer trimmed MO from one unit to 0.9
so that each load carries at least 5 % of the tail current at vctrl_lo (Sizer, section "The slow
end's floor").

## The search's run

The search met the spec at 114 of its 400 trials (one pruned off the tables' grid) and kept trial
392, with MO trimmed to 0.9 um. It judged every trial with the ring model at the eleven pairings of
Regora: architecture, section 6, with the 10.1 fF of wiring a ring node that the fit on extracted
rings gives for these sizes, and with the plain beta multiplier's spread on the reference (Sizer,
section "How a trial is judged"). Judged so, the worst current at fmax is 1.140 mA (res_bcs with ff
1.32 V 125 °C) and the change of mode at tt comes at 452.2 MHz. With the ideal reference the front
end puts a load at 5.19 % of the tail current at vctrl_lo at its least (ff 1.32 V −40 °C, res_wcs).
The file's `prediction` section holds the model's f at every pairing and step.

The benches below feed an ideal reference. Where we put the model beside them, it is run again
without the spread and with the bench's 11 fF a node, `Model(design, wiring_f=11e-15)` with no
reference, which prints the same as `regora model designs/vco.yaml --steps 9 --wiring-ff 11`.

## In schematic

We ran the control-path study (Control path, section "Study") on the sized point. Its bench
simulates netlist/ring.spice and netlist/ctrl.spice with an ideal 82 uA reference into a diode
NMOS of the tail's size, an ideal supply and vctrl, and 11 fF on every ring node, and it stops
unless both netlists carry the sizes of designs/vco.yaml. We kept the bench's 11 fF, not the
design's fitted 10.1 fF, because the larger load is the conservative side for the fast end. At
the slow end the extracted ring runs slower still (section "Both ends after extraction"), so the
schematic's f is the high side there too, but it does not show the slow end's common-mode orbit,
which only the extracted ring shows.

| command | ngspice runs | wall time | CPU time (user + sys) |
|---|---|---|---|
| `studies/control_path/run.py tune --jobs 3 --job sized` | 243 | 29 min 35 s | 86.1 min |
| `studies/control_path/run.py pairs --jobs 2 --job sized` | 72 | 13 min 17 s | 26.2 min |
| `studies/control_path/run.py ota --jobs 1 --job sized` | 55 | 54 s | 0.9 min |
| `studies/control_path/run.py enable --jobs 2 --job sized` | 10 | 1 min 26 s | 2.7 min |
| `studies/design_point/run.py design --node-ff 11 --values 9 --job g_11ff` | 45 | 2 min 42 s | 8.0 min |

The first four ran with `PDK_ROOT=/opt/pdk` on designs/vco.yaml and netlist/ctrl.spice with MO
trimmed to 0.9 um, as committed in 08d38a4, one ngspice thread a run, on a machine of 8 cores
shared with the other runs of this page. The last row, candidate G, ran on 44261a6 with the
study's `--node-ff` and `--values` options, which were added for it. Times are from
`/usr/bin/time`.

### The binding rows

The current at fmax is the bench's VDD source (ring and ctrl) at the step of fmax, plus the
82 uA reference and the 0.35 mA that Regora: architecture, section 12 allows the d2s. The least
rise is the smallest step-to-step rise of f at any point, held against the search's 3 %. The
margin is 1 − f/200 MHz for fmin, f/500 MHz − 1 for fmax and 1 − I/1.5 mA for the current.

| row | limit | worst over the 27 points | margin | worst at the resistor pairings | margin |
|---|---|---|---|---|---|
| fmin | slow end ≤ 200 MHz | 144.4 MHz, ff 1.08 V 125 °C | 27.8 % | 176.4 MHz, res_bcs ff 1.32 V 125 °C | 11.8 % |
| fmax | fast end ≥ 500 MHz | 602.3 MHz, ss 1.08 V 125 °C | 20.5 % | 535.0 MHz, res_wcs ss 1.08 V 125 °C | 7.0 % |
| alive | no dead step | 0 of 243 | | 0 of 72 | |
| monotonic | f rises at every step | least rise 10.9 %, ss 1.32 V −40 °C | 7.9 points over 3 % | least rise 10.2 %, res_wcs ss 1.08 V 125 °C | 7.2 points over 3 % |
| idd_fmax | ≤ 1.5 mA | 0.917 mA, ff 1.32 V 27 °C | 38.9 % | 0.920 mA, res_bcs ff 1.32 V −40 °C | 38.6 % |

Every row that the schematic can show is met at every point and every pairing, so none of these
runs adds a row to signoff/pending. The thinnest margins are fmax at res_wcs with ss 1.08 V
125 °C, 535.0 MHz, where the search kept 10 % on the model's figure (section "Against the model"
shows where that margin went), and fmin at res_bcs with ff 1.32 V 125 °C, 176.4 MHz. The worst
current is 485.1 uA of ring and ctrl at ff 1.32 V 27 °C, so 0.917 mA with the reference and the
d2s. The bias block of Release 3 is not in it, and the budget
of the same section allows it 0.12 mA, which would still leave 0.46 mA.

At tt 1.2 V 27 °C the last full-swing step is 0.345 V at 711.9 MHz and the next one, 0.38 V, is
in the small-swing mode, so on this grid the change of mode sits above the 440 MHz that the search
asks for. The fine sweep that would place it closer was not run.

### The 27 points

Nine steps of vctrl from 0.10 to 0.38 V at res_typ. f is in MHz at the ring taps, * marks the
small-swing mode, and the last column is the bench's ring and ctrl current at fmax, without the
reference and the d2s. The table is `studies/control_path/report.py --job sized`'s, with the
step voltages written out.

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.08V_-40C | 105.5 | 196.4 | 268.4 | 328.0 | 378.8 | 422.5 | 475.4 | 682.2 | 920.5* | 105.5 | 920.5 | 0 | 11.6 % | 437 |
| tt_1.08V_27C | 111.0 | 203.5 | 276.7 | 338.1 | 390.7 | 437.5 | 490.7 | 635.0 | 840.7* | 111.0 | 840.7 | 0 | 12.0 % | 441 |
| tt_1.08V_125C | 123.0 | 217.7 | 293.3 | 357.3 | 413.1 | 464.2 | 519.2 | 607.3 | 726.8 | 123.0 | 726.8 | 0 | 11.9 % | 444 |
| tt_1.20V_-40C | 103.2 | 197.3 | 267.6 | 324.2 | 370.8 | 411.3 | 488.8 | 782.0* | 995.6* | 103.2 | 995.6 | 0 | 10.9 % | 455 |
| tt_1.20V_27C | 108.5 | 203.5 | 275.5 | 334.2 | 383.4 | 427.4 | 492.1 | 711.9 | 911.0* | 108.5 | 911.0 | 0 | 11.5 % | 458 |
| tt_1.20V_125C | 120.8 | 216.8 | 291.4 | 353.5 | 406.8 | 455.6 | 516.1 | 654.2 | 813.2* | 120.8 | 813.2 | 0 | 12.0 % | 460 |
| tt_1.32V_-40C | 100.4 | 197.0 | 265.6 | 319.9 | 365.2 | 409.3 | 541.5 | 865.4* | 1057.9* | 100.4 | 1057.9 | 0 | 12.1 % | 470 |
| tt_1.32V_27C | 105.8 | 202.9 | 273.4 | 330.0 | 378.2 | 424.2 | 520.9 | 784.7* | 967.1* | 105.8 | 967.1 | 0 | 12.2 % | 472 |
| tt_1.32V_125C | 119.1 | 216.0 | 289.4 | 349.7 | 401.9 | 451.4 | 527.4 | 703.6 | 860.2* | 119.1 | 860.2 | 0 | 12.3 % | 473 |
| ss_1.08V_-40C | 98.0 | 180.1 | 247.8 | 305.0 | 355.1 | 399.6 | 447.6 | 589.7 | 857.5* | 98.0 | 857.5 | 0 | 12.0 % | 423 |
| ss_1.08V_27C | 102.4 | 186.1 | 254.2 | 312.6 | 364.0 | 410.5 | 459.7 | 561.4 | 756.2 | 102.4 | 756.2 | 0 | 12.0 % | 426 |
| ss_1.08V_125C | 110.4 | 196.8 | 266.6 | 326.8 | 380.1 | 429.2 | 477.9 | 534.0 | 602.3 | 110.4 | 602.3 | 0 | 11.4 % | 422 |
| ss_1.20V_-40C | 97.1 | 182.5 | 249.5 | 303.7 | 349.8 | 388.6 | 439.5 | 700.3 | 948.4* | 97.1 | 948.4 | 0 | 11.1 % | 441 |
| ss_1.20V_27C | 101.0 | 187.3 | 254.6 | 310.7 | 358.4 | 400.0 | 449.7 | 631.0 | 858.2* | 101.0 | 858.2 | 0 | 11.6 % | 444 |
| ss_1.20V_125C | 108.4 | 196.5 | 265.9 | 324.5 | 375.3 | 421.6 | 473.5 | 586.1 | 753.5* | 108.4 | 753.5 | 0 | 12.3 % | 448 |
| ss_1.32V_-40C | 95.4 | 183.8 | 248.7 | 300.5 | 343.2 | 380.6 | 467.0 | 799.7* | 1020.5* | 95.4 | 1020.5 | 0 | 10.9 % | 457 |
| ss_1.32V_27C | 99.1 | 187.7 | 253.7 | 307.4 | 352.4 | 392.6 | 458.9 | 715.5* | 923.0* | 99.1 | 923.0 | 0 | 11.4 % | 459 |
| ss_1.32V_125C | 106.4 | 196.2 | 264.7 | 321.4 | 370.2 | 414.7 | 473.2 | 637.7 | 812.6* | 106.4 | 812.6 | 0 | 12.0 % | 461 |
| ff_1.08V_-40C | 112.7 | 214.3 | 291.4 | 353.7 | 405.1 | 450.0 | 522.9 | 779.5 | 987.6* | 112.7 | 987.6 | 0 | 11.1 % | 453 |
| ff_1.08V_27C | 119.6 | 222.9 | 302.0 | 366.6 | 421.0 | 469.6 | 534.9 | 721.5 | 910.8* | 119.6 | 910.8 | 0 | 11.6 % | 456 |
| ff_1.08V_125C | 144.4 | 243.3 | 324.2 | 392.0 | 450.4 | 503.9 | 566.4 | 681.9 | 819.0* | 144.4 | 819.0 | 0 | 11.9 % | 459 |
| ff_1.20V_-40C | 109.1 | 213.5 | 288.8 | 348.2 | 397.4 | 444.9 | 566.6 | 863.9* | 1052.6* | 109.1 | 1052.6 | 0 | 12.0 % | 470 |
| ff_1.20V_27C | 116.3 | 221.8 | 299.1 | 361.2 | 413.8 | 463.8 | 557.1 | 791.8* | 969.1* | 116.3 | 969.1 | 0 | 12.1 % | 472 |
| ff_1.20V_125C | 143.2 | 241.9 | 321.1 | 386.8 | 443.6 | 497.4 | 573.4 | 725.2 | 870.4* | 143.2 | 870.4 | 0 | 12.1 % | 473 |
| ff_1.32V_-40C | 105.4 | 211.9 | 285.1 | 343.4 | 394.7 | 452.9 | 629.9 | 933.9* | 1106.8* | 105.4 | 1106.8 | 0 | 14.7 % | 485 |
| ff_1.32V_27C | 113.1 | 220.2 | 295.7 | 356.8 | 411.0 | 468.1 | 595.7 | 853.1* | 1017.7* | 113.1 | 1017.7 | 0 | 13.9 % | 485 |
| ff_1.32V_125C | 142.8 | 240.7 | 318.2 | 382.7 | 440.2 | 498.1 | 592.9 | 768.2* | 910.1* | 142.8 | 910.1 | 0 | 13.2 % | 485 |

### Resistor pairings

rppd at res_wcs with the slow corners and at res_bcs with the fast ones, then the crossed pairs,
as in Control path. The fast end is decided here. ss 1.08 V 125 °C at res_wcs gives 535.0 MHz
against 602.3 MHz at res_typ, because the higher resistance lowers vctrl/R1 and with it the
loads' current at vctrl_hi.

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| res_wcs ss_1.08V_125C | 82.2 | 169.0 | 237.2 | 295.8 | 347.6 | 394.5 | 438.6 | 483.3 | 535.0 | 82.2 | 535.0 | 0 | 10.2 % | 410 |
| res_wcs ss_1.08V_-40C | 72.6 | 153.5 | 219.4 | 275.7 | 324.6 | 368.4 | 408.0 | 454.6 | 594.3 | 72.6 | 594.3 | 0 | 10.8 % | 416 |
| res_bcs ff_1.32V_125C | 176.4 | 276.1 | 354.2 | 420.6 | 483.2 | 575.9 | 765.1* | 920.4* | 1019.2* | 176.4 | 1019.2 | 0 | 10.7 % | 488 |
| res_bcs ff_1.32V_-40C | 144.6 | 246.0 | 317.7 | 377.1 | 435.8 | 588.6 | 929.7* | 1118.8* | 1233.7* | 144.6 | 1233.7 | 0 | 10.3 % | 488 |
| res_bcs ss_1.08V_125C | 140.7 | 228.2 | 300.1 | 362.1 | 417.7 | 471.4 | 532.9 | 608.8 | 678.9 | 140.7 | 678.9 | 0 | 11.5 % | 429 |
| res_bcs ss_1.08V_-40C | 126.3 | 210.5 | 279.7 | 338.1 | 389.3 | 439.9 | 584.2 | 877.0* | 1041.8* | 126.3 | 1041.8 | 0 | 13.0 % | 427 |
| res_wcs ff_1.32V_125C | 114.6 | 208.8 | 286.0 | 349.5 | 404.9 | 456.1 | 511.6 | 608.3 | 770.8* | 114.6 | 770.8 | 0 | 12.2 % | 480 |
| res_wcs ff_1.32V_-40C | 66.3 | 179.8 | 255.5 | 313.6 | 363.2 | 409.2 | 470.3 | 666.7 | 937.3* | 66.3 | 937.3 | 0 | 12.7 % | 482 |

The slow end at res_wcs with ff 1.32 V −40 °C is 66.3 MHz. There the servo current is least
above the offset: the replica carries 0.53 uA at vctrl_lo (the ota run's DC sweep below), so a
load carries 4.2 uA, 5.2 % of the tail current, the floor that the sizer's trim of MO keeps.
Every step of every pairing is live, and in every run the taps' common mode swings at most 0.23
of the differential's peak-to-peak (res_wcs ss 1.08 V −40 °C at vctrl_lo). The extracted ring at
the same pairings is in section "Both ends after extraction". Mismatch, which moves the slow end
most (Control path, section "Mismatch"), was not run on the sized point.

### The control loop

ctrl's OTA was compensated for the control-path design's ten load gates (3.2/0.5 um a load),
and the sized loads are smaller (2.4/0.5 um). The ota mode breaks the loop at the servo's gate
and measures it with Middlebrook's voltage and current injections at both ends of the range.

| point | vctrl (V) | DC gain (dB) | unity gain (MHz) | phase margin (°) |
|---|---|---|---|---|
| tt_1.20V_27C | 0.10 | 47.2 | 33.9 | 64.7 |
| tt_1.20V_27C | 0.38 | 52.9 | 41.0 | 61.9 |
| ss_1.08V_125C | 0.10 | 43.3 | 23.8 | 67.5 |
| ss_1.08V_125C | 0.38 | 49.5 | 29.8 | 63.2 |
| ff_1.32V_-40C | 0.10 | 49.3 | 44.6 | 62.3 |
| ff_1.32V_-40C | 0.38 | 55.1 | 53.0 | 60.6 |

The phase margin is 60.6 to 67.5°, against 45°. The second break, at the OTA's vr input, gave
64.7° at tt 0.10 V, as at the servo. A step of vctrl by one tune step (35 mV) at both
ends overshoots by at most 4.02 % (ff 1.32 V −40 °C, 0.345 to 0.38 V), with no second extremum past
1 %, and settles to 1 % in 10.0 to 16.1 ns. In the DC sweep vr stays within 0.35 % of vctrl at
the 27 points and the eight pairings (worst at ff 1.32 V 125 °C with res_wcs, at 0.10 V), against
2 %.

### Enable and the control path's own current

`studies/control_path/run.py enable --jobs 2 --job sized` (the run in the table above) holds en low,
then releases the ring as ctrl's enable does, at both ends of the range at the five deciding points.

| point | ctrl alone at vctrl_lo, en low (uA) | at vctrl_hi (uA) | start at vctrl_lo (ns) | start at vctrl_hi (ns) |
|---|---|---|---|---|
| tt_1.20V_27C | 37.8 | 54.2 | 25.8 | 25.9 |
| ss_1.08V_125C | 36.3 | 50.8 | 24.1 | 28.1 |
| ss_1.08V_-40C | 35.6 | 50.7 | 27.1 | 104.0 |
| ff_1.32V_-40C | 39.9 | 57.7 | 27.3 | 27.3 |
| ff_1.32V_125C | 40.9 | 57.9 | 27.0 | 27.8 |

The control path alone draws at most 57.9 uA, inside the 0.06 mA that Regora: architecture,
section 12 allots it (the control-path design drew up to 67.4 uA). The model's own figure for
it at vctrl_hi is 50.6 to 57.5 uA at the same points. Every start was live, and nine of the ten
took at most 28.1 ns, but at ss 1.08 V −40 °C and vctrl_hi the ring took 104.0 ns, past the
100 ns of the startup row (`vco:spec:startup` in signoff/pending). At ss 1.08 V −40 °C the
start-up row fails over the top of the range (0.345 V and vctrl_hi, slowest at 0.345 V), and
also with rppd at res_wcs. vbt settles slowly through MG1/MG2 there, and f drifts long after the
ring swings.

### Margin at the fast end

The thinnest margin is fmax at res_wcs with ss 1.08 V 125 °C, 535.0 MHz against 500 MHz. The
model read 654.4 MHz there, 22 % high, so the search's 10 % margin on f_hi did not cover the
model's error where it has switched to the RC form while the ring still swings fully (Against
the model, below). The extracted ring's largest node carries 14.1 fF against the bench's 11 fF,
and the d2s's input will load a tap. With the extracted ring through ctrl the crossing keeps
1.2 % (After extraction, below), so the d2s's load may take the row below 500 MHz there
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
| tt_1.20V_27C | typ | 911.0* | 911.0* | 863.1* | +72.6 % | 921.6* | 875.2* |
| ss_1.08V_125C | typ | 602.3 | 602.3 | 568.2 | +13.6 % | 616.2 | 582.7 |
| ss_1.08V_-40C | typ | 857.5* | 857.5* | 812.2* | +62.4 % | 879.0* | 831.8* |
| ff_1.32V_-40C | typ | 1106.8* | 1106.8* | 1058.4* | +111.7 % | 1114.6* | 1067.4* |
| ff_1.32V_125C | typ | 910.0* | 910.0* | 865.9* | +73.2 % | 915.2* | 871.7* |
| ss_1.08V_125C | wcs | 535.0 | 535.0 | 506.1 | +1.2 % | 544.4 | 516.9 |
| ss_1.08V_-40C | wcs | 594.3 | 594.3 | 575.5 | +15.1 % | 628.6 | 600.7 |

Through ctrl the extracted ring runs 3.2 to 5.7 % below the study, and fmax at res_wcs with ss
1.08 V 125 °C is 506.1 MHz, 1.2 % over 500 MHz. The bench on vg puts the same crossing at
516.9 MHz, but with the schematic ring it runs 0.6 to 2.5 % faster than the study at 12 of the 13
points it ran and 5.8 % faster at res_wcs with ss 1.08 V −40 °C, so we judge fmax by the deck
through ctrl.

The extracted ring is slower although its ring nodes carry 10.04 fF of wiring on average, less than
the bench's 11 fF. Only 2.7 fF of a node's wiring goes to VDD and VSS, and about 3.0 fF couples it
to the other output of its own cell, which swings the opposite way and so loads it about twice as
hard as a capacitor to ground. The taps outp and outn carry 12.4 and 14.1 fF, each tail node
carries 3.5 fF that the schematic bench leaves out, and the wiring's resistance is small (at most
123 Ω between two device pins of a ring net).

| command | ngspice runs | wall time | CPU time (user + sys) |
|---|---|---|---|
| `studies/model_truth/control.py fast_ctrl --job sized --jobs 3 --existing` | 14 | 5 min 51 s | 14.7 min |
| `studies/model_truth/control.py fast --job sized --jobs 3 --existing` | 39 | 4 min 39 s | 12.7 min |

Both ran with `PDK_ROOT=/opt/pdk` on the design point of 08d38a4 and the control-path study's runs
of it above, one ngspice thread a run, beside each other, on the extracted ring of the GDS that
`make gds` draws (the ring's layout is the same before and after 08d38a4). A run through ctrl took
96 to 109 s with the extracted ring and 24 to 27 s with the schematic one. The reports are
build/runs/model_truth/fast_ctrl/report.md and build/runs/model_truth/fast/report.md.

### Both ends after extraction

`studies/model_truth/control.py ends_ctrl` runs the same deck with the extracted ring at vctrl_lo
and vctrl_hi at the eight resistor pairings. A run lasts 600 ns from t = 0 (en rises at 20 ns),
and is lengthened once to about 30 periods after its start when it shows fewer than 20 cycles.
f, live and the start come from `regora.measure.oscillation` over the last ten periods. A run is
live only when its taps' common mode swings less than half the differential's peak-to-peak there,
so a ring whose taps move together does not count even where its differential reaches ±0.1 V in
every cycle. The cm / diff column is that ratio.

| point | res | f at vctrl_lo (MHz) | cm / diff | f at vctrl_hi (MHz) | cm / diff |
|---|---|---|---|---|---|
| ss_1.08V_125C | wcs | 68.8 | 0.19 | 506.1 | 0.06 |
| ss_1.08V_-40C | wcs | 62.0 | 0.21 | 573.3 | 0.09 |
| ff_1.32V_125C | bcs | 145.0 | 0.16 | 969.9* | 0.02 |
| ff_1.32V_-40C | bcs | 121.5 | 0.18 | 1180.7* | 0.03 |
| ss_1.08V_125C | bcs | 121.3 | 0.17 | 638.0 | 0.06 |
| ss_1.08V_-40C | bcs | 121.9 | 0.30 | 985.3* | 0.04 |
| ff_1.32V_125C | wcs | 88.9 | 0.18 | 735.7* | 0.05 |
| ff_1.32V_-40C | wcs | 52.2 | 0.21 | 895.4* | 0.05 |

Every run is a live differential oscillation. The slow end spans 52.2 to 145.0 MHz, 3.5 to 22.4 %
below the schematic study with 11 fF a node at the same pairings, and the fast end at res_wcs with
ss 1.08 V 125 °C is 506.1 MHz. The command ran with `--existing --jobs 3` on the design point of
08d38a4 and the extracted ring of the GDS that `make gds` draws, with `PDK_ROOT=/opt/pdk`, one
ngspice thread a run: 16 runs, 2340 CPU s, 932 s wall. Its rows are committed as
tests/cases/model_control/ends_ctrl.csv, which tests/test_study_model_control.py holds live at every
pairing and end.

The slow end's floor (Sizer, section "The slow end's floor") comes from the same deck swept in
vctrl at ff 1.32 V −40 °C with rppd at res_wcs, with MO at one bias unit. The taps moved together
at 0.100 V, with the loads at 1.60 % of the tail current, and ran differentially from 0.103 V
(2.88 %) on. About 3 fF of each ring node's wiring couples to the other output of its own cell
(section "After extraction"). That coupling loads the differential mode and leaves the common
mode light, while the schematic bench puts all of its 11 fF to VSS; so the extracted ring, not
the schematic study, is the bench for the slow end's mode.

## Against the model

The model's f at the five deciding points, res_typ, with the error against the schematic
(model/schematic − 1):

| point | 0.100 | 0.135 | 0.170 | 0.205 | 0.240 | 0.275 | 0.310 | 0.345 | 0.380 |
|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 122.9 (+13 %) | 229.8 (+13 %) | 307.8 (+12 %) | 369.3 (+11 %) | 419.3 (+9 %) | 556.1 (+30 %) | 715.1 (+45 %) | 836.4 (+17 %) | 936.2 (+3 %) |
| ss_1.08V_125C | 124.3 (+13 %) | 215.3 (+9 %) | 281.2 (+5 %) | 331.1 (+1 %) | 366.7 (−4 %) | 461.1 (+7 %) | 574.3 (+20 %) | 653.4 (+22 %) | 705.8 (+17 %) |
| ss_1.08V_-40C | 105.2 (+7 %) | 190.1 (+6 %) | 256.9 (+4 %) | 311.4 (+2 %) | 355.6 (+0 %) | 485.2 (+21 %) | 662.7 (+48 %) | 796.9 (+35 %) | 909.4 (+6 %) |
| ff_1.32V_-40C | 118.4 (+12 %) | 246.7 (+16 %) | 337.8 (+18 %) | 408.6 (+19 %) | 465.5 (+18 %) | 688.8 (+52 %) | 863.7 (+37 %) | 998.9 (+7 %) | 1110.3 (+0 %) |
| ff_1.32V_125C | 167.7 (+17 %) | 282.8 (+17 %) | 366.0 (+15 %) | 428.9 (+12 %) | 477.7 (+9 %) | 606.8 (+22 %) | 744.7 (+26 %) | 851.0 (+11 %) | 939.0 (+3 %) |

f is within 15 % at 25 of the 45 steps, and the model reads high at all but one. The large
errors, +45 % to +52 %, sit at 0.275 and 0.31 V. The model takes its RC form from 0.275 V at all
five points, while the schematic ring keeps its full swing up to 0.31 V at every point and up to
0.345 V at three of them. At the ends the model is 7 % to 17 % high at the slow end and 0 % to
17 % high at the fast end, worst at ss 1.08 V 125 °C (705.8 against 602.3 MHz). The same model at
the pairing that decides fmax, res_wcs with ss 1.08 V 125 °C, gives 654.4 MHz against 535.0 MHz
in schematic, 22 % high. That error is larger than the 10 % margin the search kept on f_hi, which
leaves 7.0 % in schematic. The current at fmax agrees within 0.5 % at the five points (0.851 to
0.915 mA in the model, 0.854 to 0.917 mA in schematic). The model's figures are
`Model(design, wiring_f=11e-15)` on designs/vco.yaml, and the schematic's the tune run above.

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
| search's point | tt_1.20V_27C | 108.5 / 122.9 | 911.0 / 936.2 | 11.5 % / 11.9 % | 0.890 / 0.887 |
| search's point | ss_1.08V_125C | 110.4 / 124.3 | 602.3 / 705.8 | 11.4 % / 8.0 % | 0.854 / 0.856 |
| search's point | ss_1.08V_-40C | 98.0 / 105.2 | 857.5 / 909.4 | 12.0 % / 14.1 % | 0.855 / 0.851 |
| search's point | ff_1.32V_-40C | 105.4 / 118.4 | 1106.8 / 1110.3 | 14.7 % / 11.2 % | 0.917 / 0.914 |
| search's point | ff_1.32V_125C | 142.8 / 167.7 | 910.1 / 939.0 | 13.2 % / 10.3 % | 0.917 / 0.915 |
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

The model has G's f within 15 % at 37 of 45 steps, against 25 of 45 for the search's point.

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
