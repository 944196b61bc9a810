# Control path

The VCO is tuned through the cell `ctrl`. The sizes of designs/vco.yaml, its tail current (82 uA)
and its control range (0.10 to 0.38 V) are in Design point. The figures below are of the earlier
control-path design (70 uA a tail, mirrors 1:1 then 1:3, vctrl up to 0.50 V).

An OTA holds node vr at vctrl across an rppd resistor R1, so the servo NMOS MS carries vctrl/R. A
fixed offset current from MO is taken off that current at the PMOS mirror diode MP1, MP2 copies the
rest 1:1 into the NMOS diode MN1, and MN2 copies it 1:3 into the diode-connected PMOS replica MR.
The replica's gate is vg, and every load gate of the ring sits on vg, so each load (four fingers of
the replica's one) carries four times the replica's current while it stays in saturation. The load
current is then

    I_load = 12 * (vctrl / R1 - I_off)

with R1 about 67 kohm and I_off one finger of the 16-finger bias diode MB2, which carries a
quarter of one tail's current: 1.09 uA nominal. At tt 1.2 V 27 °C the replica carries 1.70 uA at
vctrl_lo = 0.10 V and 19.0 uA at vctrl_hi = 0.50 V (the DC table below), so a load runs from about
7 uA to about 76 uA, and I_off R1 comes out at about 62 mV. f rises with
vctrl. The PMOS threshold and the supply drop out of the load current, because the loads see the
replica's VSG, and the NMOS threshold drops out of vctrl/R, because the OTA servoes vr.

`regora annotate` writes the sizes of designs/vco.yaml into xschem/ctrl.sch and `make netlist`
writes netlist/ctrl.spice, which the study simulates. The layout of ctrl is Release 2.

## Ports

| port | dir | what |
|---|---|---|
| vctrl | in | control voltage, 0.10 to 0.38 V (Design point), f rising |
| vg | out | load gate voltage for the ten loads of the ring |
| vbn | in | gate of the reference diode (the top cell's bias mirror) |
| en | in | enable; low turns every tail off |
| vbt | out | tail bias of ring cells 1 to 4 (ring port vbn) |
| vbt5 | out | tail bias of ring cell 5 (ring port vbn5) |
| kick | out | open drain to ring outp, low from en rising until cell 5 is released |
| VDD, VSS | | supply |

The ring has a port more than before: cell 5's tail is on vbn5, apart from cells 1 to 4 on vbn
(see Enable).

## Circuit

| group | devices | what it does |
|---|---|---|
| bias_n, bias_p | MB1, MB2 | one tail finger on vbn into a 16-finger PMOS diode at vbp; a vbp finger is the unit current, itail/64 |
| ota_tail, ota_pair, ota_load | MT, MA, MB, MC, MD | first stage: PMOS pair (bulks on their common source) on 4 unit currents, NMOS mirror load; MB's gate is vctrl, MA's is vr |
| ota_gain, ota_gain_load | ME, MF | second stage: NMOS common source on 6 unit currents, output og on the servo's gate |
| comp | CC | cap_cmim from og to ob, 8 x 8 um, about 97 fF (Miller) |
| servo, res | MS, R1 | vr = vctrl across the rppd (0.5 x 130 um) to VSS |
| offset | MO | one unit current into xd |
| mirror_p, mirror_n, mirror_n_out | MP1, MP2, MN1, MN2 | 1:1, then 1:3 |
| replica | MR | diode at vg, one finger of a load |
| logic_n, logic_p | MI1 to MI10 | enb = not en; e5b = not nd; e5 = not e5b; kg = not (enb or e5) |
| switch_n, switch_p, hold | MG1 to MG6 | transmission gates vbn to vbt (en) and to vbt5 (e5); vbt, vbt5 held at VSS otherwise |
| delay_source, delay_switch, delay_cap, hold | MD2, MD3, MDC, MD1 | one unit current charges MDC's gate once en is high; MD1 resets nd while en is low |
| kick | MK | holds ring outp low while kg is high |

A PMOS input pair is needed because vctrl reaches down to 0.1 V. With one stage, the OTA's output
sits below the pair's source, which is where the servo's gate ran out of headroom in the review of
the change (vr 0.370 V for vctrl 0.45 V at ss 1.08 V −40 °C). The second stage lets og reach VDD
less one saturation voltage, so vr follows vctrl up to 0.5 V at ss 1.08 V −40 °C (table below).

## Sizes and why

- Range. vctrl_lo is 0.10 V, so a charge pump can reach it at 1.08 V. The top is set by the PMOS
  pair: at ss 1.08 V −40 °C the pair's source sits at vctrl plus its VSG and the tail needs its
  own saturation voltage below VDD. vctrl_hi is 0.50 V; the DC sweep holds vr to vctrl there at
  every point and we did not push it further.
- Offset. Across the range the loads must go from a few uA (the slow end at ff 1.32 V 125 °C,
  which decides fmin) to more than the tail current (the small-swing mode, which gives the fast
  end at ss 1.08 V 125 °C). That is a ratio of more than ten, and a plain vctrl/R from 0.1 V would
  need vctrl_hi above 1 V. Taking a fixed current off at the mirror gives the ratio inside 0.1 to
  0.5 V: the replica's current at tt rises 11-fold over the range. The offset is taken at xd, not at vr, so the
  servo always carries the whole vctrl/R and the OTA's loop gain stays up at the slow end. The
  price is that the slow end is a difference of two currents: it moves more with the resistor
  corner and with mismatch than vctrl/R alone would (tables below).
- Tail current, 70 uA. The change from the current-starved to the small-swing mode must sit at
  least 10 % above 400 MHz at tt, because pushing is large where the two modes meet (review of
  the change, finding 3). The starved mode ends when the loads carry most of the tail current, so
  the tail current sets the last starved frequency.
- Loads of 3.2/0.5 um in four fingers, no diode loads. A diode load would set a floor under f at
  the slow end that spreads with the corners.
- Compensation. CC is a MIM capacitor because a MOS capacitor between og and ob would not stay in
  inversion over the range. The phase margin is 61 to 68° (table below).
- Currents. With en low every tail is off and only the control path draws: 57 to 67 uA at
  vctrl_hi and 32 to 37 uA at vctrl_lo (enable table below). At ff 1.32 V that is above the
  0.06 mA the plan allots it (``regora:budget:ctrl_current``); 17.5 uA of it is the bias branch,
  one full tail finger into MB2, which a narrower reference finger can cut.

## Enable

With en low, MG3 and MG6 hold vbt and vbt5 at VSS, so every tail is off, MK is off and the loads
hold all ten ring nodes at VDD. The bias, the OTA, the mirrors and the replica stay on, so vg is
already at its value when en rises (review of the change, finding 1); they are what draws current
with en low, 32 to 67 uA (table below). When en rises, cells 1 to 4 get their tail bias at once and
kg turns MK on, which pulls outp low. e5 rises after a delay set by MD2's unit current charging MDC:
cell 5 gets its tail bias and MK lets go. No bench sets an initial condition on a ring node.

The release is in two phases because releasing every tail at once can start the ring in a common
mode. In that state all ten ring nodes swing together and the taps carry no differential signal.
The current-starved cell is an inverter for the common mode (its tail is much stronger than its
loads), so five cells also make a common-mode ring, and at ff 1.32 V near vctrl 0.15 V that ring
is a stable oscillation beside the differential one. In the release run below, releasing every
tail and the kick at once started it at ff 1.32 V −40 °C and 125 °C at 0.15 V.

While cell 5 is held, its pair joins outp and outn as long as both of its gates are high, so outn
follows outp down at first. Cells 1 to 4 then pass through a common-mode pattern until cell 4's
outputs fall and cut that path. outn rises again on its load, cell 1 sees a differential input,
and cells 1 to 4 settle into the pattern that outp low and outn high give them. At the slow end
they have settled well before cell 5's release (held in the enable table). At the fast end the
ring is in the small-swing mode, where the common mode has no gain to oscillate with, cells 1 to 4
stay near balance, and the start comes from MK letting go of outp.

## Study

`studies/control_path` runs the drawn cells in schematic: netlist/ring.spice (its five dcell
instances at the top level, so every ring node can carry its wiring) and netlist/ctrl.spice, with
an ideal reference of 70 uA into a diode NMOS of the tail's size, an ideal supply and vctrl, and
11 fF on each ring node (the mean wiring of the extracted ring, Ring model, wiring term). There is
no d2s and no layout, so these are the ring taps, not out. Models: cornerMOSlv.lib at the corner,
cornerRES.lib res_typ unless a table says otherwise, cornerCAP.lib cap_typ.

    PDK_ROOT=/opt/pdk .venv/bin/python studies/control_path/run.py MODE [--jobs N] [--job NAME]
    .venv/bin/python studies/control_path/report.py [--job NAME]

MODE is release, tune, pairs, cross, ota, fine, mc or enable. Each writes
build/runs/control_path/MODE/JOB/ (one folder a run, results.json). Every run is one ngspice
thread; a transient starts with en low, en rises at 20 ns, the run is 400 ns and is lengthened
once where it holds fewer than 20 counted cycles.

A point is measured on the ring outputs outp and outn. A cycle runs between rising zero crossings of
outp − outn and counts when the difference reaches +0.1 V and −0.1 V in it. The point is live when
its last 10 cycles count, the last one's swing is at least 0.8 of the one 10 cycles before, and the
taps' common mode swings less than half the differential's peak-to-peak over those cycles. The runs
on this page were measured before that last test joined `regora.measure`; the runs of Design point
have it. f is taken over those 10 cycles, and the supply current (ring and ctrl, VDD source, without
the 70 uA reference) over the same whole periods. A point is in the small-swing mode (marked * in
the tables) when outp swings over less than half the supply. The start time runs from en to the
first crossing after which 10 cycles in a row swing at least 0.9 of the settled swing.
tests/test_study_control_path.py holds these measures to synthetic waveforms, and f and the current
of one run to ngspice's own `meas` of the same run.

## Results

Runs: `studies/control_path/run.py MODE --job nor` on 2026-12-25 with the netlists and the study
of commit 8ebb5d7 (the enable run with the idd column added after it), eight ngspice runs at once;
the tables are `report.py --job nor`'s. In every table f is in MHz at the ring taps, * marks the
small-swing mode, and the current is the VDD source's (ring and ctrl) without the 70 uA reference.

### The 27 points

Nine equal steps of vctrl from 0.10 to 0.50 V, res_typ, 243 runs. Every point is live, f rises at every step, the
slow end stays below 200 MHz and the fast end above 500 MHz everywhere.

| point | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.08V_-40C | 93.4 | 191.8 | 265.5 | 325.2 | 375.7 | 495.2 | 797.4* | 975.5* | 1085.7* | 93.4 | 1085.7 | 0 | 11.3 % | 391 |
| tt_1.08V_27C | 97.9 | 198.6 | 274.4 | 336.2 | 389.7 | 487.5 | 742.7* | 909.3* | 1011.7* | 97.9 | 1011.7 | 0 | 11.3 % | 396 |
| tt_1.08V_125C | 107.5 | 212.0 | 291.2 | 356.6 | 415.0 | 499.1 | 681.7* | 824.0* | 911.6* | 107.5 | 911.6 | 0 | 10.6 % | 402 |
| tt_1.20V_-40C | 91.5 | 192.2 | 263.7 | 320.7 | 371.5 | 549.7 | 854.7* | 1022.9* | 1129.7* | 91.5 | 1129.7 | 0 | 10.4 % | 408 |
| tt_1.20V_27C | 95.7 | 198.1 | 271.9 | 331.4 | 384.7 | 522.2 | 792.4* | 951.1* | 1050.8* | 95.7 | 1050.8 | 0 | 10.5 % | 412 |
| tt_1.20V_125C | 105.4 | 210.5 | 288.0 | 351.5 | 409.4 | 513.6 | 719.6* | 860.6* | 951.0* | 105.4 | 951.0 | 0 | 10.5 % | 416 |
| tt_1.32V_-40C | 89.4 | 191.3 | 260.7 | 316.5 | 375.2 | 607.9 | 904.5* | 1064.2* | 1168.2* | 89.4 | 1168.2 | 0 | 9.8 % | 423 |
| tt_1.32V_27C | 93.4 | 196.8 | 268.6 | 327.3 | 385.3 | 562.1 | 835.4* | 987.1* | 1084.3* | 93.4 | 1084.3 | 0 | 9.8 % | 426 |
| tt_1.32V_125C | 103.7 | 209.1 | 284.9 | 347.7 | 407.9 | 533.9 | 752.5* | 889.8* | 979.0* | 103.7 | 979.0 | 0 | 10.0 % | 428 |
| ss_1.08V_-40C | 86.5 | 176.5 | 246.7 | 304.7 | 354.3 | 448.0 | 756.6* | 950.4* | 1066.3* | 86.5 | 1066.3 | 0 | 12.2 % | 376 |
| ss_1.08V_27C | 90.4 | 182.3 | 253.7 | 313.2 | 365.1 | 446.2 | 700.5* | 878.5* | 983.6* | 90.4 | 983.6 | 0 | 12.0 % | 382 |
| ss_1.08V_125C | 97.0 | 192.7 | 266.8 | 329.0 | 384.8 | 459.3 | 636.1 | 781.0* | 862.1* | 97.0 | 862.1 | 0 | 10.4 % | 388 |
| ss_1.20V_-40C | 85.7 | 178.5 | 246.4 | 301.3 | 347.9 | 489.0 | 818.7* | 1001.8* | 1113.3* | 85.7 | 1113.3 | 0 | 11.1 % | 395 |
| ss_1.20V_27C | 89.0 | 182.9 | 252.5 | 309.2 | 358.3 | 469.2 | 753.7* | 924.1* | 1027.7* | 89.0 | 1027.7 | 0 | 11.2 % | 399 |
| ss_1.20V_125C | 95.1 | 191.9 | 264.6 | 324.6 | 378.3 | 467.4 | 679.9* | 828.9* | 920.9* | 95.1 | 920.9 | 0 | 11.1 % | 404 |
| ss_1.32V_-40C | 84.3 | 179.0 | 244.8 | 297.8 | 346.8 | 549.7 | 873.9* | 1046.5* | 1154.3* | 84.3 | 1154.3 | 0 | 10.3 % | 410 |
| ss_1.32V_27C | 87.3 | 182.5 | 250.3 | 305.4 | 355.6 | 510.7 | 801.3* | 963.0* | 1063.3* | 87.3 | 1063.3 | 0 | 10.4 % | 413 |
| ss_1.32V_125C | 93.2 | 190.9 | 262.0 | 320.6 | 374.3 | 487.0 | 716.6* | 860.8* | 951.5* | 93.2 | 951.5 | 0 | 10.5 % | 416 |
| ff_1.08V_-40C | 100.4 | 208.8 | 286.9 | 348.8 | 402.8 | 558.3 | 849.3* | 1016.9* | 1124.1* | 100.4 | 1124.1 | 0 | 10.5 % | 407 |
| ff_1.08V_27C | 105.8 | 216.8 | 297.5 | 362.3 | 419.7 | 542.0 | 793.2* | 951.3* | 1051.7* | 105.8 | 1051.7 | 0 | 10.6 % | 411 |
| ff_1.08V_125C | 124.3 | 234.5 | 318.6 | 387.7 | 450.1 | 547.0 | 729.7* | 867.2* | 957.2* | 124.3 | 957.2 | 0 | 10.4 % | 416 |
| ff_1.20V_-40C | 97.6 | 207.6 | 283.3 | 343.5 | 403.7 | 613.3 | 902.0* | 1061.2* | 1165.8* | 97.6 | 1165.8 | 0 | 9.9 % | 423 |
| ff_1.20V_27C | 103.0 | 215.1 | 293.5 | 357.0 | 418.2 | 577.7 | 838.4* | 989.9* | 1088.1* | 103.0 | 1088.1 | 0 | 9.9 % | 426 |
| ff_1.20V_125C | 123.0 | 232.5 | 314.5 | 382.6 | 447.0 | 563.9 | 763.1* | 898.9* | 988.8* | 123.0 | 988.8 | 0 | 10.0 % | 429 |
| ff_1.32V_-40C | 94.9 | 205.6 | 279.4 | 341.1 | 412.5 | 664.8* | 946.6* | 1099.3* | 1202.1* | 94.9 | 1202.1 | 0 | 9.4 % | 438 |
| ff_1.32V_27C | 100.4 | 213.2 | 290.0 | 354.9 | 423.6 | 613.8 | 876.6* | 1023.0* | 1119.5* | 100.4 | 1119.5 | 0 | 9.4 % | 439 |
| ff_1.32V_125C | 122.5 | 230.8 | 311.4 | 380.2 | 448.9 | 583.1 | 792.3* | 925.6* | 1014.8* | 122.5 | 1014.8 | 0 | 9.6 % | 441 |

The greatest slow-end f over the 27 points is 124.3 MHz (ff_1.08V_125C), against fmin ≤ 200 MHz.
The least fast-end f is 862.1 MHz (ss_1.08V_125C), against fmax ≥ 500 MHz. The least
step is 9.4 % (ff_1.32V_-40C). The current at fmax is at most 441 uA (ff_1.32V_125C),
511 uA with the reference, which leaves 0.99 mA of the 1.5 mA of idd_fmax for the d2s and
the top cell.

### Resistor pairings

rppd at res_wcs (286 ohm/sq) with the slow corners and at res_bcs (234 ohm/sq) with the fast ones,
then the crossed pairs, 72 runs. Because the slow end is the difference of two currents, the
resistor corner moves it by -32 % to +32 % (64.7 to 150.3 MHz), against -10 % to +9 % at the fast
end. Every pairing stays inside the rows: the least fast end is 790.8 MHz (wcs, ss_1.08V_125C) and the least
step 6.2 % (bcs, ss_1.08V_125C).

| point | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| res_wcs ss_1.08V_125C | 74.4 | 169.5 | 241.5 | 301.9 | 354.7 | 406.5 | 496.9 | 669.4* | 790.8* | 74.4 | 790.8 | 0 | 14.6 % | 385 |
| res_wcs ss_1.08V_-40C | 66.4 | 154.4 | 223.1 | 279.5 | 328.0 | 374.3 | 525.3 | 801.7* | 963.7* | 66.4 | 963.7 | 0 | 14.1 % | 373 |
| res_bcs ff_1.32V_125C | 150.3 | 259.7 | 343.0 | 416.3 | 522.4 | 751.6* | 913.5* | 1014.6* | 1092.1* | 150.3 | 1092.1 | 0 | 7.6 % | 445 |
| res_bcs ff_1.32V_-40C | 125.4 | 232.4 | 307.6 | 374.9 | 541.2 | 898.5* | 1085.4* | 1201.9* | 1294.6* | 125.4 | 1294.6 | 0 | 7.7 % | 442 |
| res_bcs ss_1.08V_125C | 121.6 | 219.0 | 295.6 | 360.1 | 427.6 | 592.2 | 768.5* | 861.8* | 915.2* | 121.6 | 915.2 | 0 | 6.2 % | 391 |
| res_bcs ss_1.08V_-40C | 109.0 | 201.7 | 273.5 | 332.8 | 397.9 | 694.2* | 933.4* | 1065.8* | 1157.4* | 109.0 | 1157.4 | 0 | 8.6 % | 380 |
| res_wcs ff_1.32V_125C | 98.5 | 204.9 | 283.9 | 349.9 | 409.7 | 483.4 | 643.8* | 822.1* | 935.2* | 98.5 | 935.2 | 0 | 13.8 % | 437 |
| res_wcs ff_1.32V_-40C | 64.7 | 181.0 | 254.6 | 313.9 | 368.4 | 463.8 | 761.2* | 981.2* | 1110.3* | 64.7 | 1110.3 | 0 | 13.2 % | 434 |

### Skewed corners

sf and fs at the four ends of the supply and temperature ranges, res_typ, 72 runs: every point live, rising at every step, slow end at most
111.1 MHz and fast end at least 888.1 MHz.

| point | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | fmin | fmax | dead | least step | uA at fmax |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_1.08V_-40C | 91.2 | 188.9 | 262.5 | 322.4 | 374.5 | 537.2 | 836.7* | 1001.5* | 1106.0* | 91.2 | 1106.0 | 0 | 10.4 % | 385 |
| sf_1.08V_125C | 105.0 | 206.7 | 285.1 | 350.2 | 409.6 | 509.5 | 710.1* | 846.6* | 933.3* | 105.0 | 933.3 | 0 | 10.2 % | 397 |
| sf_1.32V_-40C | 87.5 | 188.5 | 257.5 | 312.4 | 373.6 | 649.8* | 932.8* | 1083.9* | 1184.4* | 87.5 | 1184.4 | 0 | 9.3 % | 418 |
| sf_1.32V_125C | 101.4 | 203.5 | 278.0 | 339.5 | 399.6 | 549.9 | 774.4* | 905.9* | 992.5* | 101.4 | 992.5 | 0 | 9.6 % | 423 |
| fs_1.08V_-40C | 95.8 | 195.4 | 269.4 | 329.2 | 379.2 | 471.9 | 761.8* | 956.3* | 1073.9* | 95.8 | 1073.9 | 0 | 12.3 % | 397 |
| fs_1.08V_125C | 111.1 | 217.6 | 297.6 | 363.6 | 421.7 | 495.7 | 656.3 | 801.4* | 888.1* | 111.1 | 888.1 | 0 | 10.8 % | 407 |
| fs_1.32V_-40C | 91.6 | 194.6 | 264.5 | 321.7 | 379.9 | 571.4 | 881.9* | 1052.7* | 1161.2* | 91.6 | 1161.2 | 0 | 10.3 % | 429 |
| fs_1.32V_125C | 107.4 | 215.1 | 292.0 | 356.4 | 417.2 | 525.3 | 732.7* | 876.5* | 968.6* | 107.4 | 968.6 | 0 | 10.5 % | 433 |

### The OTA

Loop gain by Middlebrook's voltage and current injections at the servo's gate (the loop opened
between og and MS's gate without moving its DC point), at both ends of the range. The phase margin
is 61.1 to 67.9°, against 45°.

| point | vctrl | DC gain dB | unity MHz | phase margin |
|---|---|---|---|---|
| tt_1.20V_27C | 0.10 | 47.5 | 31.0 | 65.1 |
| tt_1.20V_27C | 0.50 | 53.4 | 37.6 | 62.4 |
| ss_1.08V_125C | 0.10 | 43.5 | 21.7 | 67.9 |
| ss_1.08V_125C | 0.50 | 45.3 | 23.2 | 66.6 |
| ff_1.32V_-40C | 0.10 | 49.6 | 41.1 | 62.7 |
| ff_1.32V_-40C | 0.50 | 56.2 | 49.2 | 61.1 |

As a second method, the same two injections at the OTA's vr input (between vr and MA's gate) at
tt 0.10 V gave the same loop: 47.5 dB, 31.0 MHz, 65.1°
(tests/test_study_control_path.py holds the two breaks within 0.5° at that point in every CI run,
and holds the formula to a loaded source whose loop gain has a closed form).

A step of vctrl by one tune step (50 mV) at both ends, ctrl alone with the ten load gates on vg,
vr against its final value. The response has one overshoot of at most 3.4 % and no second
extremum past 1 %, so it settles without ringing:

| point | step | overshoot | extrema past 1 % | settled to 1 % (ns) |
|---|---|---|---|---|
| tt_1.20V_27C | 0.10 to 0.15 V | 1.09 % | 1 | 13.5 |
| tt_1.20V_27C | 0.45 to 0.50 V | 2.06 % | 1 | 13.3 |
| ss_1.08V_125C | 0.10 to 0.15 V | 0.00 % | 0 | 16.0 |
| ss_1.08V_125C | 0.45 to 0.50 V | 0.25 % | 0 | 14.1 |
| ff_1.32V_-40C | 0.10 to 0.15 V | 2.78 % | 1 | 11.9 |
| ff_1.32V_-40C | 0.45 to 0.50 V | 3.37 % | 1 | 10.7 |

vr against vctrl by a DC sweep from 0.10 to 0.50 V in 5 mV steps, at the 27 points and the eight
resistor pairings. vr stays within 0.29 % of vctrl everywhere (worst at ff_1.32V_125C res_wcs, 0.100 V;
the limit is 2 %). The replica current (a quarter of a load's) is given at both ends:

| point | res | worst vr/vctrl - 1 | at vctrl | vg at lo, hi | replica uA at lo, hi | og at hi |
|---|---|---|---|---|---|---|
| tt_1.08V_-40C | typ | -0.14 % | 0.285 | 0.557, 0.235 | 1.70, 18.07 | 0.914 |
| tt_1.08V_27C | typ | -0.17 % | 0.335 | 0.576, 0.213 | 1.70, 17.96 | 0.873 |
| tt_1.08V_125C | typ | -0.23 % | 0.395 | 0.621, 0.202 | 1.73, 17.73 | 0.801 |
| tt_1.20V_-40C | typ | -0.14 % | 0.295 | 0.677, 0.340 | 1.70, 19.23 | 0.907 |
| tt_1.20V_27C | typ | -0.17 % | 0.360 | 0.696, 0.317 | 1.70, 19.02 | 0.864 |
| tt_1.20V_125C | typ | -0.23 % | 0.440 | 0.741, 0.304 | 1.73, 18.81 | 0.791 |
| tt_1.32V_-40C | typ | -0.14 % | 0.305 | 0.798, 0.447 | 1.67, 20.29 | 0.900 |
| tt_1.32V_27C | typ | -0.17 % | 0.370 | 0.817, 0.424 | 1.67, 19.98 | 0.857 |
| tt_1.32V_125C | typ | -0.23 % | 0.460 | 0.862, 0.410 | 1.72, 19.64 | 0.782 |
| ss_1.08V_-40C | typ | -0.13 % | 0.275 | 0.510, 0.198 | 1.68, 17.17 | 0.978 |
| ss_1.08V_27C | typ | -0.16 % | 0.320 | 0.527, 0.174 | 1.68, 17.05 | 0.935 |
| ss_1.08V_125C | typ | -0.22 % | 0.370 | 0.571, 0.165 | 1.70, 16.56 | 0.861 |
| ss_1.20V_-40C | typ | -0.13 % | 0.290 | 0.629, 0.303 | 1.69, 18.35 | 0.961 |
| ss_1.20V_27C | typ | -0.16 % | 0.350 | 0.647, 0.277 | 1.69, 18.19 | 0.920 |
| ss_1.20V_125C | typ | -0.22 % | 0.420 | 0.691, 0.260 | 1.70, 18.01 | 0.848 |
| ss_1.32V_-40C | typ | -0.13 % | 0.295 | 0.750, 0.409 | 1.69, 19.43 | 0.954 |
| ss_1.32V_27C | typ | -0.16 % | 0.360 | 0.767, 0.383 | 1.69, 19.17 | 0.912 |
| ss_1.32V_125C | typ | -0.22 % | 0.445 | 0.811, 0.365 | 1.69, 18.89 | 0.839 |
| ff_1.08V_-40C | typ | -0.15 % | 0.290 | 0.609, 0.278 | 1.70, 19.06 | 0.861 |
| ff_1.08V_27C | typ | -0.18 % | 0.350 | 0.629, 0.258 | 1.71, 18.90 | 0.819 |
| ff_1.08V_125C | typ | -0.26 % | 0.435 | 0.669, 0.249 | 1.86, 18.73 | 0.746 |
| ff_1.20V_-40C | typ | -0.15 % | 0.300 | 0.730, 0.384 | 1.68, 20.19 | 0.854 |
| ff_1.20V_27C | typ | -0.18 % | 0.360 | 0.750, 0.364 | 1.68, 19.92 | 0.811 |
| ff_1.20V_125C | typ | -0.26 % | 0.475 | 0.789, 0.354 | 1.86, 19.65 | 0.737 |
| ff_1.32V_-40C | typ | -0.15 % | 0.305 | 0.852, 0.492 | 1.63, 21.23 | 0.848 |
| ff_1.32V_27C | typ | -0.18 % | 0.370 | 0.872, 0.472 | 1.64, 20.85 | 0.804 |
| ff_1.32V_125C | typ | +0.26 % | 0.100 | 0.909, 0.462 | 1.87, 20.45 | 0.729 |
| ss_1.08V_125C | wcs | -0.22 % | 0.375 | 0.604, 0.187 | 1.22, 15.35 | 0.853 |
| ss_1.08V_-40C | wcs | -0.13 % | 0.280 | 0.532, 0.219 | 1.23, 15.58 | 0.970 |
| ff_1.32V_125C | bcs | -0.26 % | 0.475 | 0.875, 0.428 | 2.51, 22.68 | 0.736 |
| ff_1.32V_-40C | bcs | -0.15 % | 0.300 | 0.822, 0.465 | 2.37, 23.57 | 0.852 |
| ss_1.08V_125C | bcs | -0.22 % | 0.365 | 0.540, 0.145 | 2.25, 17.70 | 0.870 |
| ss_1.08V_-40C | bcs | -0.13 % | 0.270 | 0.488, 0.174 | 2.21, 19.06 | 0.992 |
| ff_1.32V_125C | wcs | +0.29 % | 0.100 | 0.940, 0.492 | 1.37, 18.58 | 0.723 |
| ff_1.32V_-40C | wcs | -0.15 % | 0.315 | 0.885, 0.515 | 1.00, 19.29 | 0.844 |

### tt: 400 MHz, pushing and the change of mode

10 mV steps at tt 1.2 V 27 °C:

| vctrl | f MHz | mode | tap low..high | ring+ctrl uA |
|---|---|---|---|---|
| 0.10 | 95.7 | starved | 0.00..1.20 | 95 |
| 0.11 | 120.2 | starved | 0.01..1.20 | 114 |
| 0.12 | 142.2 | starved | 0.01..1.20 | 131 |
| 0.13 | 162.2 | starved | 0.01..1.20 | 148 |
| 0.14 | 180.8 | starved | 0.02..1.21 | 164 |
| 0.15 | 198.1 | starved | 0.02..1.21 | 180 |
| 0.16 | 214.4 | starved | 0.03..1.21 | 195 |
| 0.17 | 229.8 | starved | 0.03..1.21 | 209 |
| 0.18 | 244.5 | starved | 0.03..1.21 | 223 |
| 0.19 | 258.5 | starved | 0.04..1.21 | 237 |
| 0.20 | 271.9 | starved | 0.05..1.21 | 250 |
| 0.21 | 284.7 | starved | 0.05..1.20 | 263 |
| 0.22 | 297.1 | starved | 0.06..1.20 | 276 |
| 0.23 | 309.0 | starved | 0.06..1.20 | 288 |
| 0.24 | 320.4 | starved | 0.07..1.20 | 300 |
| 0.25 | 331.4 | starved | 0.08..1.20 | 312 |
| 0.26 | 342.0 | starved | 0.08..1.20 | 323 |
| 0.27 | 352.4 | starved | 0.10..1.19 | 334 |
| 0.28 | 362.7 | starved | 0.11..1.19 | 344 |
| 0.29 | 373.3 | starved | 0.13..1.19 | 354 |
| 0.30 | 384.7 | starved | 0.15..1.19 | 363 |
| 0.31 | 398.1 | starved | 0.19..1.20 | 371 |
| 0.32 | 415.4 | starved | 0.23..1.20 | 378 |
| 0.33 | 439.7 | starved | 0.29..1.20 | 384 |
| 0.34 | 474.5 | starved | 0.36..1.20 | 389 |
| 0.35 | 522.2 | starved | 0.44..1.20 | 393 |
| 0.36 | 579.9 | starved | 0.52..1.20 | 396 |
| 0.37 | 640.2 | starved | 0.59..1.20 | 398 |
| 0.38 | 696.9 | small | 0.65..1.20 | 400 |
| 0.39 | 747.6 | small | 0.70..1.20 | 402 |
| 0.40 | 792.4 | small | 0.74..1.20 | 403 |
| 0.41 | 831.9 | small | 0.78..1.20 | 404 |
| 0.42 | 866.8 | small | 0.80..1.20 | 405 |
| 0.43 | 897.9 | small | 0.83..1.20 | 406 |
| 0.44 | 925.8 | small | 0.85..1.19 | 407 |
| 0.45 | 951.1 | small | 0.86..1.19 | 408 |
| 0.46 | 974.1 | small | 0.88..1.19 | 409 |
| 0.47 | 995.4 | small | 0.89..1.19 | 410 |
| 0.48 | 1015.1 | small | 0.90..1.19 | 410 |
| 0.49 | 1033.5 | small | 0.91..1.19 | 411 |
| 0.50 | 1050.8 | small | 0.92..1.19 | 412 |

400 MHz falls at vctrl 0.3111 V (ln f interpolated between the two steps around it). With vctrl held
there, VDD 1.176, 1.200 and 1.224 V gave 399.71, 399.78 and 400.19 MHz: 0.030 %/%, against the
0.3 %/% of the pushing row. The taps swing over less than half the supply from 0.38 V
(696.9 MHz); the last full-swing step is 0.37 V at 640.2 MHz, 60 % above 400 MHz, so the change
of mode sits at least 10 % above 400 MHz as the plan asks.

### Mismatch

40 samples at tt 1.2 V 27 °C with the kit's mismatch models (mos_tt_mismatch, res_typ_mismatch),
seeds 1001 to 1040 (`.options seed` in each deck; `tests/test_study_control_path.py` holds one seed
to one sample), one transient per sample and end.

| end | samples | dead | mean MHz | sigma MHz | least MHz | greatest MHz | limit |
|---|---|---|---|---|---|---|---|
| slow, 0.10 V | 40 | 0 | 96.4 | 18.8 | 62.0 | 143.7 | fmin_mc ≤ 200 |
| fast, 0.50 V | 40 | 0 | 1052.7 | 35.8 | 953.8 | 1112.7 | fmax_mc ≥ 500 |

The slow end spreads 20 % (one sigma) against 3.4 % at the fast end: there the OTA's offset and the
offset current's mismatch act on a difference of about 38 mV, as the plan expected ("its random
offset moves the slow end most").

### Enable and release

Release of every tail and the kick at once (the deck moves MI3, MI4 and MK onto en and enb)
against the two-phase release of the design, at the five deciding points and the nine steps, 90
runs of 300 ns. The at-once release started the common-mode oscillation at ff_1.32V_-40C 0.15 V, ff_1.32V_125C 0.15 V
(no differential swing, dead); the two-phase release started every point.

| point | vctrl | at once: diff p-p / live | two-phase: diff p-p / live |
|---|---|---|---|
| ff_1.32V_-40C | 0.10 | 2.62 V live | 2.62 V live |
| ff_1.32V_-40C | 0.15 | no swing, DEAD | 2.62 V live |
| ff_1.32V_-40C | 0.20 | 2.57 V live | 2.57 V live |
| ff_1.32V_-40C | 0.25 | 2.46 V live | 2.46 V live |
| ff_1.32V_-40C | 0.30 | 2.04 V live | 2.04 V live |
| ff_1.32V_-40C | 0.35 | 1.22 V live | 1.22 V live |
| ff_1.32V_-40C | 0.40 | 0.74 V live | 0.74 V live |
| ff_1.32V_-40C | 0.45 | 0.55 V live | 0.55 V live |
| ff_1.32V_-40C | 0.50 | 0.44 V live | 0.44 V live |
| ff_1.32V_125C | 0.10 | 2.41 V live | 2.41 V live |
| ff_1.32V_125C | 0.15 | no swing, DEAD | 2.54 V live |
| ff_1.32V_125C | 0.20 | 2.48 V live | 2.48 V live |
| ff_1.32V_125C | 0.25 | 2.35 V live | 2.35 V live |
| ff_1.32V_125C | 0.30 | 2.01 V live | 2.01 V live |
| ff_1.32V_125C | 0.35 | 1.42 V live | 1.42 V live |
| ff_1.32V_125C | 0.40 | 0.93 V live | 0.93 V live |
| ff_1.32V_125C | 0.45 | 0.71 V live | 0.70 V live |
| ff_1.32V_125C | 0.50 | 0.57 V live | 0.57 V live |
| ss_1.08V_-40C | 0.10 | 2.16 V live | 2.16 V live |
| ss_1.08V_-40C | 0.15 | 2.13 V live | 2.13 V live |
| ss_1.08V_-40C | 0.20 | 2.09 V live | 2.09 V live |
| ss_1.08V_-40C | 0.25 | 2.03 V live | 2.03 V live |
| ss_1.08V_-40C | 0.30 | 1.95 V live | 1.95 V live |
| ss_1.08V_-40C | 0.35 | 1.66 V live | 1.66 V live |
| ss_1.08V_-40C | 0.40 | 0.91 V live | 0.91 V live |
| ss_1.08V_-40C | 0.45 | 0.63 V live | 0.63 V live |
| ss_1.08V_-40C | 0.50 | 0.50 V live | 0.50 V live |
| ss_1.08V_125C | 0.10 | 2.15 V live | 2.15 V live |
| ss_1.08V_125C | 0.15 | 2.11 V live | 2.11 V live |
| ss_1.08V_125C | 0.20 | 2.05 V live | 2.05 V live |
| ss_1.08V_125C | 0.25 | 1.97 V live | 1.97 V live |
| ss_1.08V_125C | 0.30 | 1.87 V live | 1.87 V live |
| ss_1.08V_125C | 0.35 | 1.66 V live | 1.66 V live |
| ss_1.08V_125C | 0.40 | 1.16 V live | 1.16 V live |
| ss_1.08V_125C | 0.45 | 0.84 V live | 0.84 V live |
| ss_1.08V_125C | 0.50 | 0.70 V live | 0.70 V live |
| tt_1.20V_27C | 0.10 | 2.40 V live | 2.40 V live |
| tt_1.20V_27C | 0.15 | 2.37 V live | 2.37 V live |
| tt_1.20V_27C | 0.20 | 2.32 V live | 2.32 V live |
| tt_1.20V_27C | 0.25 | 2.24 V live | 2.24 V live |
| tt_1.20V_27C | 0.30 | 2.09 V live | 2.09 V live |
| tt_1.20V_27C | 0.35 | 1.53 V live | 1.53 V live |
| tt_1.20V_27C | 0.40 | 0.91 V live | 0.91 V live |
| tt_1.20V_27C | 0.45 | 0.67 V live | 0.67 V live |
| tt_1.20V_27C | 0.50 | 0.54 V live | 0.54 V live |

The enable run: with en low for 20 ns every ring node sits at VDD, the supply current is
31.5 to 67.4 uA (the control path), and vg with en low is within 2 mV of vg with en
high. Cell 5 is released 26 to 30 ns after en. The taps reach full swing 27 to 57 ns after en; the
startup row (100 ns) is judged later at out.

| point | vctrl | ring nodes with en low (V) | uA with en low | vg low/high | cell 5 released (ns) | cells 1-4 split (V) | held | t_start (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.10 | 1.200..1.200 | 33.8 | 0.696/0.696 | 28.2 | 1.19, 1.19, 1.19, 1.19 | True | 29.3 |
| tt_1.20V_27C | 0.50 | 1.200..1.200 | 62.8 | 0.317/0.317 | 28.1 | 0.00, 0.00, 0.00, 0.00 | False | 29.4 |
| ss_1.08V_125C | 0.10 | 1.080..1.080 | 32.3 | 0.571/0.571 | 26.0 | 1.06, 1.06, 1.06, 1.06 | True | 27.3 |
| ss_1.08V_125C | 0.50 | 1.080..1.080 | 58.2 | 0.165/0.165 | 25.9 | 0.01, 0.02, 0.03, 0.06 | False | 28.6 |
| ss_1.08V_-40C | 0.10 | 1.080..1.080 | 31.5 | 0.510/0.512 | 28.7 | 1.06, 1.06, 1.06, 1.06 | True | 31.0 |
| ss_1.08V_-40C | 0.50 | 1.080..1.080 | 57.3 | 0.198/0.198 | 28.7 | 0.00, 0.00, 0.00, 0.00 | False | 57.3 |
| ff_1.32V_-40C | 0.10 | 1.320..1.320 | 35.8 | 0.852/0.852 | 30.0 | 1.31, 1.31, 1.31, 1.31 | True | 30.9 |
| ff_1.32V_-40C | 0.50 | 1.320..1.320 | 67.4 | 0.492/0.492 | 29.9 | 0.00, 0.00, 0.00, 0.00 | False | 31.8 |
| ff_1.32V_125C | 0.10 | 1.319..1.319 | 36.8 | 0.909/0.908 | 29.3 | 1.30, 1.30, 1.30, 1.30 | True | 30.3 |
| ff_1.32V_125C | 0.50 | 1.320..1.320 | 67.1 | 0.462/0.462 | 29.2 | 0.00, 0.00, 0.01, 0.01 | False | 32.1 |

## Not run, and not met

Every figure above is of the schematic with an ideal reference and 11 fF of wiring a ring node, at
the ring taps. None of it is a sign-off figure: the specification's rows are judged by signoff's
benches at out on the extracted top cell (Release 2), and they stand in signoff/pending until then.
No row that the schematic can show missed in this study.

Not run here:

- Layout and extraction of ctrl (``regora:ctrl:layout`` and the rows after it). The new ring's
  extraction gives 5.4 to 8.8 fF a ring node (Layout of the delay cell and the ring); the 11 fF used here is the older
  ring's mean, kept as the larger.
- The d2s, out and the startup, duty and ends benches (Release 2), and the reference of Release 3:
  the tail current here is an ideal 70 uA.
- The resistor corners at the other 23 points, and mismatch anywhere but tt 1.2 V 27 °C.
- Any disturbance of a running ring that could reach the common-mode oscillation
  (``regora:ctrl:cm_orbit``), and a VDD ramp with en high.
- The ring model with the control path's front end (Release 1, step 2c): `regora model` refuses
  this design point until then.
