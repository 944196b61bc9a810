# Ring model

`src/regora/model.py` predicts what the five-stage ring of a design point does at a corner, a
supply, a temperature and an input: f, the stage delay, the swing, the loop gain and the supply
current. It is the sizer's inner loop, so every transistor term comes from the device tables
(Device tables) and one design point at all of the search's pairings costs a few tens of
milliseconds. A design without a control path is driven by its load-gate voltage vg. A design with
one, such as designs/vco.yaml, is driven by vctrl, and the control path's front end
(`src/regora/frontend.py`) gives vg.

`regora model` puts the wiring of the fit on extracted rings on every ring node (section
"Wiring"), and `--wiring-ff` overrides it. A design with diode loads must give `--wiring-ff`,
because the fit has none.

    .venv/bin/regora model designs/vco.yaml                    # the five deciding points, three steps of vctrl
    .venv/bin/regora model designs/vco.yaml --corner ss --vdd 1.08 --temp 125 --steps 9 --res wcs
    .venv/bin/regora model tests/cases/model/candidate_g.yaml --wiring-ff 0   # a bare ring on vg

```python
from regora import design, model, reference, wiring

d = design.load("designs/vco.yaml")
m = model.Model(d, wiring_f=wiring.per_node(d), reference=reference.Spread.load())
m.steps("tt", 1.2, 27.0)                    # nine steps of vctrl through the front end
m.control("ss", 1.08, 125.0, [0.1, 0.38], "wcs")
m.design_point()                            # the search's 11 pairings, 9 steps each
m.design_point(9, pairings=["wcs_ss_1.08V_125C", "tt_1.20V_27C"])
model.Model(design.load("tests/cases/calibration/c01.yaml")).predict("tt", 1.2, 27.0, 0.75)
```

Without `wiring_f` the model puts WIRING_F (11 fF) on every node, and without `reference` the
tail mirror is fed exactly itail, as from the benches' ideal reference.

## Operating point and loop gain

Every prediction starts from the balanced stage, in which both pair devices carry half the tail
current and inputs and outputs sit at one common mode vcm, as in a ring at rest. The tail current
comes from a 1:1 mirror of itail at the tail's own VDS. The balance is solved on a grid of the
tail node that is geometric near 0 V, because a weak ring's tail sits at a few millivolts.
tests/test_model.py holds it to ngspice's operating point of candidate G's ring within 2 mV at
four points.

The ring is live when the small-signal stage gain at the balance reaches 1/cos 36° = 1.236 times
(1 + margin), the gain a single-pole ring of five needs:

    gain = gm(pair) / (gds(pair) + gds(triode load) + gm(diode) + gds(diode))

Below that `f` and `td` are None, never a clamped figure, and the other figures stay, so a dead
point still says why.

## Two forms

The frequency keeps the paper's f = 1/(2·N·td) ("A Programmable CMOS Voltage Controlled Ring
Oscillator for Radio-Frequency Diathermy On-chip Circuit", section II, equation 1). The model
computes two delays and takes the shorter, that is the higher f. Both are continuous in the
input, so f is continuous where the form changes.

**Current-starved form.** This is the paper's td = Vosc·CL/I (equations 2 and 4) taken over the
oscillation. In a simulated ring whose loads act as current sources, each node climbs slowly on
its loads for about half a period and falls fast once the next-but-one cell switches. A cell
switches when its rising input has climbed by the switching step, so that its pair pulls the
other output down. Each cell's event is then set by a ramp that started two events earlier, so
two stage delays equal one ramp (in the tt run of calibration point c01 at vg 0.75 V the ramp
took 3.6 ns and td was 2.0 ns). That is the review's "half the next pair's VGS" in
td = Vosc·CL/I. Where the loads are strong, the slow edge is the fall instead: the node falls from
its top on the tail current less the loads' current, and the next cell's pair steers once the
falling input is a steering step below the other. The model adds both edges:

    2·td = t_rise + t_fall
    t_rise = ∫ C(V)/I_load(V) dV   from v_low to v_on,   plus  Cgd·(VDD − v_low)/I_load(v_on)
    t_fall = ∫ C(V)/(I_tail − I_load(V)) dV   over the steering step below the node's top

| term | what | from |
|---|---|---|
| I_load(V) | one side's loads (triode PMOS and diode) at VSD = VDD − V | tables, every 1/110 of VDD |
| C(V) | pair drain, load drain, diode, next pair gate and wiring at V | tables, same grid |
| v_low | node pulled down: the tail carries the loads' current in triode, or the loads carry the whole tail current higher up | tail and load tables |
| v_on | switching level: the next pair carries TRIGGER times I_load(v_low) with its source on the pulled-down tail node | pair table |
| Cgd | next pair's gate-drain charge, paid as its drain falls the whole swing | (cgate + cdrain − cdiode)/2 of the pair |
| steering step | VGS at 0.95 of the switched tail current less VGS at 0.05 (STEER_SHARE), both on the switched tail node | pair table |
| top | where the rise has got to in half a period; a diode-only load stops short of VDD | the same integral, two passes |

The ring current of this form is what the ten loads carry: 5·I_load(v_low) for the pulled-down
nodes plus the charge of every rising node once a period, 10·C·swing·f.

**RC form.** Where the loads carry the tail current within a small swing, the stage is nearly
linear and the five-stage phase condition gives f = tan(π/N)/(2π·R·C), 1.16 times 1/(2N·R·C),
with R the small-signal resistance of a ring node at the balance and C the node at the balance,
times RC_FACTOR. The ring current of this form is five tail currents at the balance. Two other
resistances were tried on the calibration set and read worse. A large-signal R over the switched
swing (the VSD at which the loads carry the tail current, over that current), in a prototype of
the forms, put 14 % of the live points within 15 % by the RC form alone against 31 % with the
small-signal R. A describing function (the loads' conductance at the amplitude where the
stage's large-signal gain falls to 1.236) put 273 of 381 within 15 % with both forms, at its best
factor of 1.0, against 303.

`Prediction.form` names the form that gives f and `Prediction.regime` the plan's boundary of
Regora: architecture, section 4: "triode load" where the loads carry the whole tail current
within the steering step (the fall form has no fall there), "current-source load" elsewhere.

## Constants

| constant | value | source |
|---|---|---|
| N_STAGES | 5 | the ring |
| GAIN_MIN | 1/cos(π/5) = 1.2361 | single-pole ring of five |
| PHASE_FACTOR | tan(π/5)·2N/(2π) = 1.156 | five-stage phase condition |
| TRIGGER | 5 | fitted on tests/cases/calibration |
| STEER_SHARE | 0.05 | fitted on tests/cases/calibration |
| RC_FACTOR | 0.9 | fitted on tests/cases/calibration |
| WIRING_F | 11.0 fF | mean wiring a node of the extracted ring of f1e5470 (Layout, section "Results") |
| ALLOWANCES_A | control path 60 uA (a design without one), d2s 350 uA | Regora: architecture, section 12 |

The three fitted constants come from a grid of 75 combinations (`studies/model_truth/fit.py`,
grid TRIGGER 3 to 8, STEER_SHARE 0.02 to 0.1, RC_FACTOR 0.8 to 1.0), scored by the live points of
the calibration set with f within 15 %, then with the ring current within 15 %
(`.venv/bin/python studies/model_truth/fit.py` at 201da93). TRIGGER 5, STEER_SHARE 0.05 and
RC_FACTOR 0.9 give 303 and 333 of 381; the next best, STEER_SHARE 0.02, gives 302. The check set
took no part in the fit.

WIRING_F is the model's default wiring. The comparisons with the control-path design below are
made at this figure, because the control-path study's benches put 11 fF on every ring node and
the extracted ring was first compared at it. The ground truth has its own 8 fF. The sizer and
`regora model` take each design's wiring from the fit instead (section "Wiring"). A design with
a control path has the front end's own supply current in place of the 60 uA allowance (section
"Control path in the model").

## Control path in the model

`FrontEnd.solve(corner, vdd, t, vctrl, res)` takes vctrl to vg the way ctrl does. R1 is rppd's
sheet resistance times the drawn length over the drawn width plus the model's width offset, with
the kit's temperature terms and the end resistance of its two heads, at res_typ, res_bcs or
res_wcs. vr comes from the OTA's own operating point, not from vctrl: the two stages, the servo's
VGS at the control current and the top of the range where og cannot rise far enough and vr falls
short. The offset current comes from the bias unit, the mirrors carry it with each device at its
own VDS, and the replica's VSG at its current gives vg = VDD − VSG. Every term is a table slice.

The front end also gives ctrl's own supply current (`Point.i_supply`). It is the sum of MP1 with
MO (the control current), MP2 (the control current less the offset), the replica MR, the bias
diode MB2, the OTA's tail MT and its second stage's MF. The enable draws nothing once its delay
node has charged. Whenever the design has a control path, this sum replaces the 60 uA allowance
in the model's supply current.

Against DC runs of ctrl alone at the control-path design
(`studies/front_end/run.py --design tests/cases/designs/control_path.yaml`, 7 sweeps of vctrl,
fixture tests/cases/front_end/dc.csv), over the nine tune steps at the five deciding points and
both resistor pairings:

| figure | largest error |
|---|---|
| vr | 0.11 mV |
| control current | 0.04 % |
| offset current | 0.08 % |
| replica current | 0.41 % |
| ctrl's supply current | 0.41 % low |
| vg | 0.58 mV |
| top of regulation (vr 2 % short) | 0.3 mV of vctrl |

tests/test_frontend.py holds ctrl's supply current within 1 % of the run's (column i_vdd_ua) at
every row of the fixture. The sum reads low mostly because MP2 sits at a higher VSD than the
diode MP1 and carries 2 % more in the run.

## Wiring

Every ring node carries the wiring of its output and link tracks beside the devices' own
capacitance. A fit on extracted rings gives the mean wiring of a node from the drawn sizes
(`src/regora/wiring.py`, coefficients in tables/wiring_fit.csv):

    C = 2.4340 + 0.3467·X + 0.2044·(w_pair + w_load)/2 + 0.8366·nf_pair/2 + 0.3202·nf_load/2   fF

X is the cell's widest row in um as the layout generator draws it, the pair row counting both
pair devices and the gap between them. w is a device's total width in um and nf its finger
count. The tracks span the cell, and each node holds the nf/2 drain straps of one pair device and
of one load, which is where the other terms come from. For example, the re-sized
designs/vco.yaml has X = 9.10 um (the load row), pair 4.8 um in 6 fingers and loads 2.4 um in 8,
so a node gets 2.434 + 0.3467·9.10 + 0.2044·3.6 + 0.8366·3 + 0.3202·4 = 10.12 fF.

The fit comes from 24 generated design points without diode loads, each drawn, passed through
sign-off's drc, lvs and pex and read node by node (Wiring of a ring node). The run was
`taskset -c 6,7 .venv/bin/python studies/wiring/run.py` on the tree of 9ca2d87 (521 CPU s,
358 s wall), then `studies/wiring/run.py --only vco control_path` at fc7af27 and
`studies/wiring/fit.py`. Three points stop in the layout, because their loads are 0.145 um long
(`regora:layout:odd_length`), and the sizer leaves that length out. Over the other 21 the fit is
within 0.538 fF (4.3 %) with an rms error of 0.219 fF. With each point left out of the fit in
turn, the rms is 0.276 fF and the largest error 0.660 fF.

Points that took no part in the fit (error is the fit over the extraction less one):

| design | extracted mean (fF) | fit (fF) | error |
|---|---|---|---|
| designs/vco.yaml, re-sized | 10.04 (8.66 to 14.11 over its ten nodes) | 10.12 | +0.7 % |
| control-path design | 6.58 | 6.58 | +0.0 % |
| layout sweep, the other four cases | | | within 4.4 % |
| layout sweep, odd_fingers | 7.36 | 6.43 | −12.6 % |
| layout sweep, kit_minimum | 5.58 | 4.51 | −19.2 % |

The fit counts nf/2 drain straps a device, so it holds for even finger counts only, which are
the only ones the sizer draws. A row with an odd count ends in a drain whose dummy joins the
straps and adds wiring the fit does not have.

Note that the model puts the mean on every node. The greatest node is outn on the 5 to 1 link,
up to 1.55 times the mean among the fitted points, so the two nodes of that link are slower than
the model assumes. `wiring.per_node` refuses a design with diode loads, since the layout draws
none and the fit has no such rows.

## Reference spread

In the ring the tail mirror and the front end's bias are fed from a reference current, which in
Release 3 comes from a beta multiplier and moves with corner, VDD and T. The model takes this as
a ratio to the reference at tt 1.20 V 27 °C. At every point the tail current is itail times the
ratio there, and the front end's bias is scaled by the same ratio. `Model(design, reference=...)`
applies it, with the ratios of `reference.Spread.load()` from tables/reference_spread.csv. The
sizer uses that table. `regora model` keeps the ideal reference (ratio 1), as do the benches
until Release 3.

The table holds the 27 points of tt, ss and ff at 1.08, 1.20 and 1.32 V and −40, 27 and 125 °C.
Each ratio is the current of the bias_tempco study's plain beta multiplier (sizing S,
beta_plain, ss with res_wcs and ff with res_bcs) over its 20.21 uA at tt 1.20 V 27 °C. It was
written by `python3 studies/bias_tempco/spread.py main` from that study's run `main` (`python3
studies/bias_tempco/run.py main`, 30 s wall on 2 workers) at 9ca2d87. At the points that decide
the range:

| point | ratio |
|---|---|
| tt 1.20 V 27 °C | 1.000 |
| ss 1.08 V −40 °C | 0.678 (the least of the 27) |
| ss 1.08 V 125 °C | 1.143 |
| ff 1.32 V −40 °C | 0.924 |
| ff 1.32 V 125 °C | 1.689 (the greatest) |

The lookup does not know the resistor corner, so the ss and ff rows are applied at the typ
resistor pairings too.

The ratio also scales ctrl's offset current (MO's share of a bias unit), and that moves the slow end
a lot. At vctrl_lo the control current is only a little above the offset, so a larger offset leaves
the replica, and with it the loads, very little. At the control-path design (11 fF a node) a ratio
of 1.5 at ss 1.08 V 125 °C takes the replica current at vctrl 0.10 V from 1.69 to 0.19 uA and the
slow end from 110 to 17 MHz in the model.

tests/test_search.py (test_spread_scales_the_tail_share_at_fmax) sets a ratio of 1.5 at ss
1.08 V 125 °C and drives the control-path design, with its loads doubled, at vctrl 0.4 V, where
the RC form holds and the ring's current is five tail currents. The reference's share of the supply current grows by
exactly 1.5 times and the ring's by 1.5 times within 6 %, since the tails sit at a lower VDS
than the reference diode once it carries more. At tt 1.20 V 27 °C, where the ratio is 1, the
supply current does not move.

## Against the ring in simulation

Two sets of 24 design points each were drawn by `studies/model_truth/generate.py` (seed 2512) over
the search's variables: pair, triode load, diode load or none, tail and tail current, each length
over the tables' reach. tests/cases/calibration holds the first 24, tests/cases/model_check the
next 24. `studies/model_truth/run.py` simulated every point's schematic ring (the dcell at those
sizes with its end dummies, the ring bench's ideal reference into a diode of the tail's size, a
20 uA start kick, 8 fF on every ring node) at the five deciding points and vg 0.12, 0.33, 0.54,
0.75 and 0.96 V, one thread a run and a run folder a worker, each run lengthened to about 36
periods of what the one before saw (at most 400 us). The calibration set took 1.36 CPU h and the
check set 1.69 CPU h (both at cb55cef with the study uncommitted; the files name the command),
3.05 CPU h against the budget of 3 (`regora:budget:model_truth`). In
CI two points of the check set are simulated again and must equal the fixture within 1 %.

`studies/model_truth/compare.py --set NAME` puts the model (8 fF of wiring) beside a fixture.
Error is model over simulation less one.

| set | points | live and dead agree | live in both | f within 15 % | ring current within 15 % |
|---|---|---|---|---|---|
| calibration | 600 | 563 | 381 | 303 (80 %) | 333 (87 %) |
| check | 600 | 567 | 416 | 304 (73 %) | 306 (74 %) |
| check, no diode (11 designs) | 275 | 244 | 164 | 140 (85 %) | 164 (100 %) |
| check, diode (13 designs) | 325 | 323 | 252 | 164 (65 %) | 142 (56 %) |

The aim is nine in ten. It is met for the current of the rings without a diode and missed for
the rest. The check set holds 13 designs with a diode load against 5 in the calibration set, and
the diode rings carry most of the misses. The first comparison of the check set, made with the
constants above and before any change was made after reading it, gave 306 and 306 of 416; the
figures above are of the model as committed, which differs from that one by the passes that settle
the node's top for the fall and a coarser grid for the balance. Every disagreement is listed in tests/cases/model_check/misses.csv
(generated by `studies/model_truth/compare.py --set model_check --write`), and
tests/test_model_truth.py fails when a point misses that is not listed or a listed point is now
within.

What the misses are:

- Live and dead: 33 check points and 37 calibration points. Most are rings simulated dead at vg
  0.75 or 0.96 V, whose loads are near or below threshold, so that ngspice never sees the
  differential reach 0.1 V while the model's small-signal gain is high. A few sit near the gain
  limit at low vg (ff 1.32 V −40 °C).
- Diode loads at middle vg: the ring swings from near ground to below VDD − |Vthp| with the tails
  in triode, neither a linear stage nor current-source loads. The RC form reads the current of
  these rings 57 % low to 9 % high (check set).
- Near the gain limit (gain below 2.8) the RC form reads f from 30 % low to 45 % high (check set)
  where the swing is already large.

## Through the control path

`studies/model_truth/control.py` puts the model with its front end beside three sets of runs.
Errors are model over simulation less one; a miss beyond 15 % is in bold. Where the bench's supply
current includes ctrl's own, only f, vg and vr are compared.

The control-path study's own runs (job nor, the ring with ctrl in schematic, 11 fF a ring node,
27 PVT points at res_typ and the eight resistor pairings, 9 steps), against the model at 201da93
with the same wiring (`control.py study`; it reads the study's results under build/, which a
clean clone does not hold; at 017c9c3
`control.py study --design tests/cases/designs/control_path.yaml` gives the same table). Of 315
live steps f is within 15 % at 213 (the 27 points 166 of 243, the pairings 47 of 72), and live
and dead agree at all 315. vg and vr agree within 0.6 %. The misses cluster at vctrl 0.30 and
0.35 V, where the simulated taps still swing over half the supply while the RC form already
gives the higher f (tt 1.20 V 27 °C at 0.30 V: RC form 523 MHz, current-starved form 410 MHz,
simulation 385 MHz), and at the slow end at 1.32 V or 125 °C, 15 % to 19 % high.

| point | res | live agree | 0.10 V | 0.15 V | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V | 0.50 V | f within 15 % | worst f | worst vg | worst vr |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_1.08V_-40C | typ | 9/9 | +10.8 % | +9.9 % | +8.5 % | +6.8 % | **+37.6 %** | **+36.2 %** | +7.5 % | +2.2 % | +1.7 % | 7/9 | **+37.6 %** | +0.3 % | -0.2 % |
| ff_1.08V_125C | typ | 9/9 | **+16.2 %** | +11.6 % | +6.2 % | +1.1 % | +13.4 % | **+23.4 %** | +9.5 % | +3.4 % | +2.3 % | 7/9 | **+23.4 %** | +0.2 % | -0.1 % |
| ff_1.08V_27C | typ | 9/9 | +13.4 % | +11.5 % | +8.7 % | +5.7 % | **+27.1 %** | **+32.5 %** | +8.2 % | +1.9 % | +1.3 % | 7/9 | **+32.5 %** | -0.3 % | -0.2 % |
| ff_1.20V_-40C | typ | 9/9 | +12.2 % | +14.1 % | +14.1 % | +12.7 % | **+46.5 %** | **+30.0 %** | +6.0 % | +1.7 % | +1.6 % | 7/9 | **+46.5 %** | +0.3 % | -0.1 % |
| ff_1.20V_125C | typ | 9/9 | **+17.3 %** | +14.9 % | +10.3 % | +5.3 % | **+19.6 %** | **+24.7 %** | +8.3 % | +3.2 % | +2.4 % | 6/9 | **+24.7 %** | +0.1 % | -0.1 % |
| ff_1.20V_27C | typ | 9/9 | +14.8 % | **+15.5 %** | +13.8 % | +11.0 % | **+34.4 %** | **+30.2 %** | +6.4 % | +1.6 % | +1.3 % | 6/9 | **+34.4 %** | -0.1 % | +0.1 % |
| ff_1.32V_-40C | typ | 9/9 | +12.6 % | **+18.3 %** | **+19.3 %** | **+17.2 %** | **+51.0 %** | **+25.4 %** | +4.5 % | +1.5 % | +1.8 % | 4/9 | **+51.0 %** | -0.2 % | -0.1 % |
| ff_1.32V_125C | typ | 9/9 | **+17.5 %** | **+17.8 %** | +13.7 % | +8.3 % | **+23.8 %** | **+24.5 %** | +7.6 % | +3.1 % | +2.5 % | 5/9 | **+24.5 %** | +0.2 % | +0.1 % |
| ff_1.32V_27C | typ | 9/9 | **+15.4 %** | **+19.0 %** | **+18.2 %** | +14.7 % | **+38.6 %** | **+27.0 %** | +5.4 % | +1.5 % | +1.3 % | 4/9 | **+38.6 %** | +0.2 % | -0.1 % |
| ss_1.08V_-40C | typ | 9/9 | +7.2 % | +5.5 % | +3.8 % | +2.0 % | **+31.0 %** | **+50.0 %** | +9.4 % | +0.2 % | -1.0 % | 7/9 | **+50.0 %** | -0.5 % | -0.0 % |
| ss_1.08V_125C | typ | 9/9 | +12.9 % | +8.9 % | +4.1 % | -0.8 % | +13.5 % | **+28.9 %** | +11.5 % | +1.9 % | -0.1 % | 8/9 | **+28.9 %** | -0.1 % | -0.0 % |
| ss_1.08V_27C | typ | 9/9 | +9.5 % | +7.3 % | +4.7 % | +1.8 % | **+23.2 %** | **+41.8 %** | +9.7 % | -0.0 % | -1.5 % | 7/9 | **+41.8 %** | +0.3 % | +0.0 % |
| ss_1.20V_-40C | typ | 9/9 | +9.5 % | +9.4 % | +9.5 % | +9.0 % | **+44.6 %** | **+45.7 %** | +6.3 % | -0.6 % | -0.9 % | 7/9 | **+45.7 %** | -0.6 % | -0.0 % |
| ss_1.20V_125C | typ | 9/9 | **+15.5 %** | +12.9 % | +9.0 % | +5.1 % | **+20.4 %** | **+32.4 %** | +8.7 % | +0.9 % | -0.3 % | 6/9 | **+32.4 %** | -0.2 % | -0.1 % |
| ss_1.20V_27C | typ | 9/9 | +11.9 % | +11.3 % | +10.0 % | +8.3 % | **+33.9 %** | **+42.3 %** | +6.8 % | -0.6 % | -1.5 % | 7/9 | **+42.3 %** | +0.3 % | -0.0 % |
| ss_1.32V_-40C | typ | 9/9 | +11.4 % | +13.3 % | +14.9 % | **+15.1 %** | **+55.5 %** | **+36.9 %** | +3.9 % | -1.0 % | -0.7 % | 6/9 | **+55.5 %** | -0.4 % | -0.1 % |
| ss_1.32V_125C | typ | 9/9 | **+17.4 %** | **+16.5 %** | +13.3 % | +9.8 % | **+27.9 %** | **+32.4 %** | +7.0 % | +0.6 % | -0.3 % | 5/9 | **+32.4 %** | -0.1 % | +0.1 % |
| ss_1.32V_27C | typ | 9/9 | +13.8 % | **+15.1 %** | **+15.1 %** | +13.9 % | **+42.3 %** | **+36.6 %** | +4.8 % | -1.2 % | -1.4 % | 5/9 | **+42.3 %** | +0.4 % | +0.1 % |
| tt_1.08V_-40C | typ | 9/9 | +8.7 % | +7.3 % | +5.8 % | +4.1 % | **+36.7 %** | **+44.6 %** | +9.0 % | +1.7 % | +1.0 % | 7/9 | **+44.6 %** | +0.6 % | -0.0 % |
| tt_1.08V_125C | typ | 9/9 | **+15.1 %** | +10.5 % | +5.2 % | +0.3 % | +14.5 % | **+27.3 %** | +10.6 % | +3.1 % | +1.5 % | 7/9 | **+27.3 %** | -0.3 % | -0.1 % |
| tt_1.08V_27C | typ | 9/9 | +11.8 % | +9.3 % | +6.5 % | +3.6 % | **+26.1 %** | **+38.8 %** | +9.5 % | +1.7 % | +0.4 % | 7/9 | **+38.8 %** | -0.3 % | -0.1 % |
| tt_1.20V_-40C | typ | 9/9 | +10.7 % | +11.5 % | +11.4 % | +10.6 % | **+47.6 %** | **+37.9 %** | +6.4 % | +1.2 % | +1.1 % | 7/9 | **+47.6 %** | +0.3 % | -0.1 % |
| tt_1.20V_125C | typ | 9/9 | **+17.0 %** | +14.2 % | +9.7 % | +5.3 % | **+21.1 %** | **+28.8 %** | +9.0 % | +2.5 % | +1.4 % | 6/9 | **+28.8 %** | +0.3 % | +0.1 % |
| tt_1.20V_27C | typ | 9/9 | +13.7 % | +13.4 % | +11.7 % | +9.5 % | **+35.6 %** | **+35.8 %** | +7.3 % | +1.0 % | +0.4 % | 7/9 | **+35.8 %** | -0.3 % | -0.1 % |
| tt_1.32V_-40C | typ | 9/9 | +12.2 % | **+15.7 %** | **+16.9 %** | **+16.3 %** | **+54.5 %** | **+30.1 %** | +4.9 % | +1.0 % | +1.1 % | 4/9 | **+54.5 %** | +0.2 % | -0.1 % |
| tt_1.32V_125C | typ | 9/9 | **+17.8 %** | **+17.4 %** | +13.7 % | +9.2 % | **+26.9 %** | **+28.4 %** | +7.7 % | +2.2 % | +1.6 % | 5/9 | **+28.4 %** | -0.2 % | -0.1 % |
| tt_1.32V_27C | typ | 9/9 | +14.9 % | **+17.4 %** | **+16.6 %** | +14.5 % | **+43.2 %** | **+31.8 %** | +5.4 % | +0.7 % | +0.6 % | 5/9 | **+43.2 %** | +0.2 % | +0.1 % |
| ff_1.32V_-40C | bcs | 9/9 | +14.7 % | **+19.2 %** | **+18.8 %** | **+32.3 %** | **+42.0 %** | +6.6 % | +1.6 % | +1.8 % | +2.5 % | 5/9 | **+42.0 %** | +0.2 % | -0.2 % |
| ff_1.32V_-40C | wcs | 9/9 | +10.2 % | **+17.3 %** | **+19.4 %** | **+18.5 %** | **+25.9 %** | **+52.2 %** | **+15.9 %** | +3.4 % | +1.4 % | 3/9 | **+52.2 %** | +0.3 % | -0.1 % |
| ff_1.32V_125C | bcs | 9/9 | **+18.7 %** | **+16.6 %** | +11.4 % | +9.1 % | **+29.4 %** | +10.0 % | +3.3 % | +2.5 % | +2.7 % | 6/9 | **+29.4 %** | +0.1 % | -0.1 % |
| ff_1.32V_125C | wcs | 9/9 | **+15.7 %** | **+18.5 %** | **+15.4 %** | +10.8 % | +5.4 % | **+29.1 %** | **+18.6 %** | +6.2 % | +2.9 % | 4/9 | **+29.1 %** | -0.1 % | -0.1 % |
| ss_1.08V_-40C | bcs | 9/9 | +6.9 % | +4.9 % | +3.1 % | +4.2 % | **+53.8 %** | +14.6 % | +0.6 % | -1.0 % | -0.2 % | 8/9 | **+53.8 %** | -0.5 % | -0.0 % |
| ss_1.08V_-40C | wcs | 9/9 | +7.3 % | +6.0 % | +4.3 % | +3.0 % | +1.0 % | **+47.3 %** | **+36.6 %** | +6.5 % | -0.1 % | 7/9 | **+47.3 %** | -0.5 % | -0.0 % |
| ss_1.08V_125C | bcs | 9/9 | +12.3 % | +7.3 % | +1.9 % | -2.6 % | **+27.5 %** | **+15.8 %** | +2.4 % | -0.1 % | -0.4 % | 7/9 | **+27.5 %** | -0.3 % | -0.1 % |
| ss_1.08V_125C | wcs | 9/9 | +13.1 % | +10.2 % | +5.8 % | +1.5 % | -3.5 % | **+23.2 %** | **+26.2 %** | +8.5 % | +1.6 % | 7/9 | **+26.2 %** | +0.3 % | -0.1 % |

Three rings of the check set (m01, m02 and m03, the first three) driven through ctrl at the
sizes of the control-path design (tests/cases/designs/control_path.yaml), at vctrl 0.10, 0.30
and 0.50 V and the five deciding points (res_typ, 11 fF a ring node, the reference diode and
itail of the check ring; 45 runs, 2639 CPU s, fixture tests/cases/model_control/through_ctrl.csv
by `control.py ctrl` at d535f61, compared at 201da93 by `control.py ctrl --no-run`, and at
017c9c3 to the same table by
`control.py ctrl --no-run --design tests/cases/designs/control_path.yaml`). Of 37 live runs f is
within 15 % at 21, and live and dead agree at 45. m01 and m02 have diode loads.

| design | point | vctrl (V) | f model (MHz) | f sim (MHz) | f error | vg model (V) | vg sim (V) | vg error | vr model (V) | vr sim (V) | vr error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| m01 | tt_1.20V_27C | 0.10 | 210.4 | 230.7 | -8.8 % | 0.623 | 0.623 | +0.1 % | 0.100 | 0.100 | +0.0 % |
| m01 | tt_1.20V_27C | 0.30 | 202.5 | 230.8 | -12.3 % | 0.420 | 0.420 | +0.0 % | 0.299 | 0.299 | -0.0 % |
| m01 | tt_1.20V_27C | 0.50 | 193.8 | 227.1 | -14.7 % | 0.300 | 0.299 | +0.3 % | 0.499 | 0.499 | +0.0 % |
| m01 | ss_1.08V_125C | 0.10 | 143.4 | 156.8 | -8.6 % | 0.500 | 0.500 | +0.1 % | 0.100 | 0.100 | -0.1 % |
| m01 | ss_1.08V_125C | 0.30 | 139.4 | 168.5 | **-17.3 %** | 0.271 | 0.271 | -0.0 % | 0.299 | 0.299 | -0.0 % |
| m01 | ss_1.08V_125C | 0.50 | 136.8 | 183.2 | **-25.3 %** | 0.154 | 0.153 | +0.7 % | 0.499 | 0.499 | -0.0 % |
| m01 | ss_1.08V_-40C | 0.10 | 120.4 | 120.2 | +0.2 % | 0.447 | 0.447 | +0.1 % | 0.100 | 0.100 | -0.0 % |
| m01 | ss_1.08V_-40C | 0.30 | 111.8 | 142.1 | **-21.3 %** | 0.281 | 0.281 | +0.1 % | 0.300 | 0.300 | -0.0 % |
| m01 | ss_1.08V_-40C | 0.50 | 127.6 | 166.7 | **-23.4 %** | 0.181 | 0.180 | +0.5 % | 0.499 | 0.499 | -0.0 % |
| m01 | ff_1.32V_-40C | 0.10 | 292.6 | 340.1 | -14.0 % | 0.775 | 0.774 | +0.1 % | 0.100 | 0.100 | -0.0 % |
| m01 | ff_1.32V_-40C | 0.30 | 273.6 | 288.2 | -5.1 % | 0.585 | 0.585 | +0.1 % | 0.299 | 0.300 | -0.0 % |
| m01 | ff_1.32V_-40C | 0.50 | 244.1 | 254.2 | -4.0 % | 0.474 | 0.473 | +0.2 % | 0.499 | 0.499 | -0.0 % |
| m01 | ff_1.32V_125C | 0.10 | 259.5 | 313.9 | **-17.3 %** | 0.839 | 0.839 | +0.1 % | 0.100 | 0.100 | -0.2 % |
| m01 | ff_1.32V_125C | 0.30 | 251.1 | 303.3 | **-17.2 %** | 0.588 | 0.588 | +0.1 % | 0.299 | 0.299 | -0.1 % |
| m01 | ff_1.32V_125C | 0.50 | 237.6 | 288.8 | **-17.7 %** | 0.445 | 0.445 | -0.1 % | 0.498 | 0.498 | -0.0 % |
| m02 | tt_1.20V_27C | 0.10 | 122.8 | 140.0 | -12.3 % | 0.961 | 0.954 | +0.7 % | 0.100 | 0.100 | +0.1 % |
| m02 | tt_1.20V_27C | 0.30 | 261.7 | 202.9 | **+29.0 %** | 0.487 | 0.487 | -0.0 % | 0.300 | 0.300 | -0.0 % |
| m02 | tt_1.20V_27C | 0.50 | dead | dead | dead | 0.346 | 0.346 | -0.0 % | 0.499 | 0.499 | +0.0 % |
| m02 | ss_1.08V_125C | 0.10 | 82.3 | 91.6 | -10.2 % | 0.785 | 0.784 | +0.2 % | 0.100 | 0.100 | -0.1 % |
| m02 | ss_1.08V_125C | 0.30 | 210.4 | 173.1 | **+21.6 %** | 0.345 | 0.345 | +0.0 % | 0.300 | 0.300 | +0.0 % |
| m02 | ss_1.08V_125C | 0.50 | dead | dead | dead | 0.192 | 0.191 | +0.1 % | 0.500 | 0.500 | -0.0 % |
| m02 | ss_1.08V_-40C | 0.10 | 87.8 | 94.7 | -7.3 % | 0.847 | 0.747 | +13.4 % | 0.100 | 0.100 | +0.1 % |
| m02 | ss_1.08V_-40C | 0.30 | 245.0 | 184.2 | **+33.0 %** | 0.334 | 0.334 | -0.1 % | 0.300 | 0.300 | +0.0 % |
| m02 | ss_1.08V_-40C | 0.50 | dead | dead | dead | 0.217 | 0.217 | -0.0 % | 0.500 | 0.500 | -0.0 % |
| m02 | ff_1.32V_-40C | 0.10 | 169.7 | 202.8 | **-16.3 %** | 1.125 | 1.082 | +4.0 % | 0.100 | 0.100 | -0.0 % |
| m02 | ff_1.32V_-40C | 0.30 | 319.1 | 251.6 | **+26.8 %** | 0.648 | 0.648 | +0.0 % | 0.300 | 0.300 | -0.0 % |
| m02 | ff_1.32V_-40C | 0.50 | dead | dead | dead | 0.518 | 0.518 | +0.0 % | 0.499 | 0.499 | -0.0 % |
| m02 | ff_1.32V_125C | 0.10 | 129.1 | 153.9 | **-16.1 %** | 1.019 | 1.019 | +0.1 % | 0.101 | 0.101 | -0.1 % |
| m02 | ff_1.32V_125C | 0.30 | 253.8 | 210.7 | **+20.5 %** | 0.672 | 0.671 | +0.0 % | 0.299 | 0.299 | +0.0 % |
| m02 | ff_1.32V_125C | 0.50 | dead | dead | dead | 0.503 | 0.503 | +0.0 % | 0.499 | 0.499 | -0.0 % |
| m03 | tt_1.20V_27C | 0.10 | dead | dead | dead | 0.976 | 0.961 | +1.5 % | 0.100 | 0.100 | +0.0 % |
| m03 | tt_1.20V_27C | 0.30 | 85.0 | 76.3 | +11.4 % | 0.509 | 0.507 | +0.3 % | 0.300 | 0.300 | +0.0 % |
| m03 | tt_1.20V_27C | 0.50 | 148.9 | 134.5 | +10.7 % | 0.360 | 0.361 | -0.1 % | 0.499 | 0.499 | +0.0 % |
| m03 | ss_1.08V_125C | 0.10 | 1.4 | 1.4 | +3.0 % | 0.794 | 0.790 | +0.4 % | 0.100 | 0.100 | +0.0 % |
| m03 | ss_1.08V_125C | 0.30 | 79.7 | 71.9 | +10.8 % | 0.352 | 0.354 | -0.4 % | 0.300 | 0.300 | -0.0 % |
| m03 | ss_1.08V_125C | 0.50 | 132.2 | 121.7 | +8.6 % | 0.196 | 0.196 | -0.3 % | 0.500 | 0.500 | -0.0 % |
| m03 | ss_1.08V_-40C | 0.10 | dead | dead | dead | 0.894 | 0.837 | +6.9 % | 0.100 | 0.100 | +0.0 % |
| m03 | ss_1.08V_-40C | 0.30 | 65.4 | 61.6 | +6.1 % | 0.365 | 0.370 | -1.2 % | 0.300 | 0.300 | -0.0 % |
| m03 | ss_1.08V_-40C | 0.50 | 120.8 | 114.9 | +5.2 % | 0.237 | 0.237 | +0.2 % | 0.500 | 0.500 | -0.0 % |
| m03 | ff_1.32V_-40C | 0.10 | dead | dead | dead | 1.138 | 1.123 | +1.4 % | 0.100 | 0.100 | -0.0 % |
| m03 | ff_1.32V_-40C | 0.30 | 92.8 | 83.4 | +11.3 % | 0.684 | 0.683 | +0.2 % | 0.300 | 0.300 | +0.0 % |
| m03 | ff_1.32V_-40C | 0.50 | 168.1 | 149.7 | +12.3 % | 0.540 | 0.540 | +0.1 % | 0.499 | 0.499 | -0.0 % |
| m03 | ff_1.32V_125C | 0.10 | 13.0 | 12.3 | +5.6 % | 1.022 | 1.021 | +0.0 % | 0.101 | 0.101 | +0.0 % |
| m03 | ff_1.32V_125C | 0.30 | 115.3 | 99.5 | **+15.9 %** | 0.676 | 0.675 | +0.2 % | 0.299 | 0.300 | -0.0 % |
| m03 | ff_1.32V_125C | 0.50 | 186.7 | 161.3 | **+15.7 %** | 0.506 | 0.506 | +0.0 % | 0.499 | 0.499 | +0.0 % |

The control-path design's schematic and extracted rings driven on vg directly, at the vg the
control-path study measured at vctrl 0.10, 0.30 and 0.50 V (the extracted-ring study's bench;
30 runs, 515 CPU s, fixture tests/cases/model_control/vco_rings.csv by `control.py vco` at
da408b4, compared at 201da93 by `control.py vco --no-run`, and at 017c9c3 to the same table by
`control.py vco --no-run --design tests/cases/designs/control_path.yaml`). The schematic ring
has no wiring capacitance and the model none; the extracted ring
(`signoff extract signoff/vco.toml ring`) is against the model with its 11 fF wiring term. The
schematic ring is within 15 % at 14 of 15 in f and 15 of 15 in current. The extracted ring is
within at 10 of 15 in f: at vctrl 0.50 V it is 16 % to 20 % faster than the model, because this
ring's own extracted wiring is 5.4 to 8.8 fF a node (Layout of the delay cell and the ring), not
the older ring's 11 fF. The wiring fit gives this design 6.58 fF a node, its extracted mean
(section "Wiring"), and the comparison keeps the 11 fF it was made with.

| ring | point | vctrl (V) | vg (V) | f model (MHz) | f sim (MHz) | f error | ring uA model | ring uA sim | current error |
|---|---|---|---|---|---|---|---|---|---|
| schematic | tt_1.20V_27C | 0.10 | 0.696 | 192.6 | 186.3 | +3.3 % | 59.6 | 62.3 | -4.3 % |
| schematic | tt_1.20V_27C | 0.30 | 0.443 | 954.0 | 847.0 | +12.6 % | 339.5 | 322.8 | +5.2 % |
| schematic | tt_1.20V_27C | 0.50 | 0.318 | 1802.2 | 1717.1 | +5.0 % | 347.5 | 349.2 | -0.5 % |
| schematic | ss_1.08V_125C | 0.10 | 0.572 | 198.8 | 189.4 | +5.0 % | 56.8 | 58.6 | -3.1 % |
| schematic | ss_1.08V_125C | 0.30 | 0.296 | 805.2 | 801.0 | +0.5 % | 315.5 | 285.5 | +10.5 % |
| schematic | ss_1.08V_125C | 0.50 | 0.165 | 1497.5 | 1449.5 | +3.3 % | 327.6 | 329.9 | -0.7 % |
| schematic | ss_1.08V_-40C | 0.10 | 0.509 | 173.2 | 171.4 | +1.0 % | 54.5 | 55.3 | -1.4 % |
| schematic | ss_1.08V_-40C | 0.30 | 0.305 | 846.0 | 763.5 | +10.8 % | 307.3 | 279.2 | +10.0 % |
| schematic | ss_1.08V_-40C | 0.50 | 0.198 | 1803.7 | 1753.2 | +2.9 % | 317.0 | 319.1 | -0.6 % |
| schematic | ff_1.32V_-40C | 0.10 | 0.852 | 184.4 | 186.2 | -1.0 % | 61.3 | 65.3 | -6.2 % |
| schematic | ff_1.32V_-40C | 0.30 | 0.611 | 1087.8 | 908.1 | **+19.8 %** | 362.7 | 351.1 | +3.3 % |
| schematic | ff_1.32V_-40C | 0.50 | 0.492 | 2053.8 | 1912.9 | +7.4 % | 369.4 | 370.6 | -0.3 % |
| schematic | ff_1.32V_125C | 0.10 | 0.909 | 237.5 | 242.2 | -1.9 % | 72.3 | 76.5 | -5.4 % |
| schematic | ff_1.32V_125C | 0.30 | 0.610 | 1007.2 | 937.5 | +7.4 % | 366.6 | 354.2 | +3.5 % |
| schematic | ff_1.32V_125C | 0.50 | 0.462 | 1772.5 | 1643.1 | +7.9 % | 373.5 | 374.5 | -0.3 % |
| extracted | tt_1.20V_27C | 0.10 | 0.696 | 108.8 | 111.5 | -2.4 % | 63.3 | 58.6 | +8.0 % |
| extracted | tt_1.20V_27C | 0.30 | 0.443 | 527.6 | 513.8 | +2.7 % | 339.5 | 316.5 | +7.3 % |
| extracted | tt_1.20V_27C | 0.50 | 0.318 | 1054.8 | 1290.8 | **-18.3 %** | 347.5 | 347.3 | +0.0 % |
| extracted | ss_1.08V_125C | 0.10 | 0.572 | 109.6 | 114.1 | -4.0 % | 59.7 | 55.8 | +7.1 % |
| extracted | ss_1.08V_125C | 0.30 | 0.296 | 435.5 | 499.5 | -12.8 % | 315.5 | 279.0 | +13.1 % |
| extracted | ss_1.08V_125C | 0.50 | 0.165 | 861.9 | 1062.3 | **-18.9 %** | 327.6 | 328.6 | -0.3 % |
| extracted | ss_1.08V_-40C | 0.10 | 0.509 | 94.2 | 106.0 | -11.2 % | 56.9 | 53.2 | +6.9 % |
| extracted | ss_1.08V_-40C | 0.30 | 0.305 | 464.0 | 470.7 | -1.4 % | 307.3 | 272.9 | +12.6 % |
| extracted | ss_1.08V_-40C | 0.50 | 0.198 | 1055.0 | 1312.2 | **-19.6 %** | 317.0 | 317.2 | -0.1 % |
| extracted | ff_1.32V_-40C | 0.10 | 0.852 | 107.7 | 109.2 | -1.4 % | 65.9 | 60.6 | +8.7 % |
| extracted | ff_1.32V_-40C | 0.30 | 0.611 | 616.6 | 555.5 | +11.0 % | 362.7 | 346.1 | +4.8 % |
| extracted | ff_1.32V_-40C | 0.50 | 0.492 | 1223.6 | 1473.9 | **-17.0 %** | 369.4 | 368.3 | +0.3 % |
| extracted | ff_1.32V_125C | 0.10 | 0.909 | 143.2 | 137.2 | +4.4 % | 76.7 | 72.9 | +5.2 % |
| extracted | ff_1.32V_125C | 0.30 | 0.610 | 559.5 | 590.5 | -5.3 % | 366.6 | 349.8 | +4.8 % |
| extracted | ff_1.32V_125C | 0.50 | 0.462 | 1039.6 | 1243.5 | **-16.4 %** | 373.5 | 372.9 | +0.1 % |

## Monotonic steps

f moves strictly one way over the nine steps at the five deciding points for the control-path
design (tests/cases/designs/control_path.yaml, rising with vctrl, tests/test_model.py). At
candidate G's ss 1.08 V −40 °C the diode alone sets f over the last four steps and f is flat
within 0.4 MHz (a listed miss). Over the check set's 120 design and deciding points, f is not
monotonic at 53 (listed with their figures in tests/cases/model_check/not_one_way.csv). 51 of
them are diode rings, whose simulated f is flat or turns at the slow end too (m01 at tt: 263.4,
252.5, 258.3, 252.4 and 251.1 MHz over the five steps of vg). The other two turn where the form
changes (m15 at ss 1.08 V 125 °C: 155.7 then 156.4 MHz; m16 at ff 1.32 V 125 °C: 147.6 then
156.2 MHz).

## Speed

The tables are sliced at each device's L, finger width and T once a corner and temperature
(`Table.slice`, equal to `Table.sized` to 1e-9, tests/test_tables_slice.py), and all points of
one corner and temperature are solved together on voltage grids, with no per-point root finder.
`studies/model_truth/speed.py` times a fresh model of a design point (designs/vco.yaml unless one
is given) at the search's 11 pairings and 9 steps (99 predictions, 7 distinct pairings through
the front end) on one core. At 201da93 designs/vco.yaml was the control-path design, now
tests/cases/designs/control_path.yaml. On an otherwise idle machine,
`.venv/bin/python studies/model_truth/speed.py --repeat 30 --cpu N` on cores 1, 3, 4, 6 and 7
gave medians of 0.057 to 0.089 s (least 0.051 s, most 0.120 s), against the budget of 0.1 s. The
cores of this machine differ by up to 1.6 times from run to run, and while the constant fit ran
beside it one core's median reached 0.105 s. A fresh design point builds 80 slices and makes 105
slice calls; the front end's share is about 13 ms (`studies/front_end/bench_speed.py`).

## Checks

tests/test_model.py, tests/test_model_truth.py, tests/test_frontend.py,
tests/test_tables_slice.py, tests/test_wiring.py and tests/test_reference.py run in `make test`,
and so does the spread test in tests/test_search.py. The hand-calculated cases are the ones the
drop_2n fault must fail (tests/faults/drop_2n.patch divides by N in place of 2N in all three forms).

| test | what it holds | against |
|---|---|---|
| hand calculations | R_load 10 kohm and CL 20 fF give 500 MHz; 60 uA, 0.3 V and 20 fF give 1 GHz; td 1 ns gives 100 MHz | hand calculation |
| forms | f and td follow the named form; RC and current-starved currents add up | the model's own parts |
| load current | I_load at v_low, c01 at tt and vg 0.75 V, within 2 % | DC run of the load |
| switching level | the pair carries TRIGGER times I_load at v_on, within 3 % | DC run of the pair |
| swing levels | v_low within 50 mV and the top within 80 mV | the ground truth's run of that point |
| averaged CL | within 15 % | AC run of two dcells at the middle of the swing, plus the wiring |
| boundary | a step either side of the change of form picks each form; f within 1 % across it | the model |
| balance, gain, CL at the balance | within 2 mV, 3 % and 3 % at candidate G's points | ngspice operating point and AC runs |
| calls | a fresh design point at the 11 pairings costs at most 150 slice calls (105 at 201da93) | the slice counter |
| check set | the misses are exactly the listed ones; live and dead, f and current | tests/cases/model_check/truth.csv |
| one way | the points where f is not monotonic are exactly the listed ones | tests/cases/model_check/not_one_way.csv |
| re-simulation | m01 at tt and vg 0.54 V and m02 at ss 1.08 V 125 °C and 0.33 V equal the fixture within 1 % | the ground truth's bench |
| front end | vr, currents, vg and ctrl's supply current at the deciding points and both resistor pairings | DC runs of ctrl |
| wiring | the hand calculation at the control-path design; a larger device gives no less wiring; the re-sized designs/vco.yaml within 2 % of its own extraction; diode loads and garbled fit files fail | tests/test_wiring.py, tables/wiring.csv |
| reference spread | the committed table reads back as the study's currents; off-grid points and garbled tables fail; a ratio of 1.5 scales the reference and the tails at fmax | tests/test_reference.py, tests/test_search.py |
| bad input | `--steps 0`, `--corner nokit`, `--vdd 2.0`, `--temp 126`: one line, exit 2 | tests/test_cli_model.py |
