# Ring model

`src/regora/model.py` predicts what the five-stage ring of a design point does at a corner, a
supply, a temperature and a load gate voltage vg: the stage delay, f, the swing, the loop gain and
the supply current. It is the sizer's inner loop, so it runs in a fraction of a second and reads
every transistor term from the device tables (Device tables) instead of square-law equations.
The model is built and checked on candidate G (Design point: the first sizes of the delay cell),
kept as tests/cases/model/candidate_g.yaml, whose load gates sit on vctrl, so vg = vctrl. The
control-path design that replaced it in designs/vco.yaml drives the load gates from the replica
of its control path. The model has no front end for that yet (Release 1, step 2c), so `Model`
raises DesignError for a design point with a `ctrl` section, and `regora model designs/vco.yaml`
stops with exit 2 and one line naming the file and the field ctrl.

The frequency comes from "A Programmable CMOS Voltage Controlled Ring Oscillator for
Radio-Frequency Diathermy On-chip Circuit", section II: f = 1/(2·N·td) (its equation 1), the
current-starved delay td = Vosc·CL/I (equations 2 and 4) and the RC delay of the differential
cell, td = CL/(Kp(W/L)(VDD − Vctrl − |Vthp|)) (the second equation 5). The tables take the place
of Kp, W/L and |Vthp|.

    .venv/bin/regora model tests/cases/model/candidate_g.yaml               # the five deciding points, three steps of vctrl
    .venv/bin/regora model tests/cases/model/candidate_g.yaml --corner ss --vdd 1.08 --temp 125 --steps 9
    .venv/bin/regora model tests/cases/model/candidate_g.yaml --wiring-ff 0 # the schematic ring, no wiring

On the case file these commands, and the first with `--steps 9`, print byte for byte what they
printed for designs/vco.yaml at 5ca7e38.

```python
from regora import design, model

m = model.Model(design.load("tests/cases/model/candidate_g.yaml"))
p = m.predict("ss", 1.08, 125.0, 0.12)     # corner, VDD (V), T (C), vg (V)
p.f, p.form, p.regime, p.swing, p.gain, p.idd_parts
m.ends("tt", 1.2, 27.0)                     # at vctrl_lo and vctrl_hi
m.live("ff", 1.32, -40.0)                   # the loop-gain condition at both ends
```

## Operating point

Every figure starts from the balanced stage, the state in which both pair devices carry half the
tail current and inputs and outputs sit at one common mode vcm, as in the ring, whose every node
sits there before it starts.

1. vbn is the gate voltage at which a diode of MN0's size carries itail (the bench's reference
   mirror, 1:1).
2. For a trial tail node v_tail, the tail carries I_tail = id(MN0, VGS = vbn, VDS = v_tail). One
   pair device carries I_tail/2 with its gate and drain both at vcm and its source at v_tail, which
   fixes vcm = v_tail + VGS (the table read at VSB = v_tail).
3. The loads of one side (the triode PMOS at VSG = VDD − vg, and the diode at VSG = VSD, where the
   design has one) must carry I_tail/2 at VSD = VDD − vcm. Brent's method finds the v_tail at
   which they do, between 0 V and the VSB reach of the tables (1.0 V).

When the loads are weak, the balance falls until the tail leaves saturation and carries only
what the loads return. The model does not need a separate case for that, because step 2 reads the
tail in triode as well. ngspice's operating point of candidate G's schematic ring agrees with the
balance within 1.5 mV and 0.1 % of the ring current at the five deciding points (section
"Checks").

## Swing and the two forms

With one pair device fully on, its side's loads carry the whole tail current at the low output.
The swing Vosc is the VSD at which they do, I_load(Vosc) = I_tail. The low output cannot fall
below the tail node, which then sits the VGS of the whole tail current below the high input (taken
at VDD), so the headroom is VDD − v_tail,switched and the swing is clamped there. R_load is the
large-signal Vosc/I_load(Vosc) of the loads at the swing.

| form | f | holds when |
|---|---|---|
| RC | 1/(2·N·R_load·CL) | the loads set the swing (Vosc = I_tail·R_load, below the headroom) |
| current-starved | I_tail/(2·N·Vosc·CL) | the headroom clamps the swing |

While the loads set the swing the two forms give the same f, because R_load = Vosc/I_tail. Once
the headroom clamps it, the loads no longer decide how far a node moves, the tail current slews
the node across the clamped swing, and the current-starved form gives f. Both are reported
(`f_rc`, `f_starved`) and `form` names the one that gives f. f is continuous where the clamp sets
in.

`regime` says how the loads stand against the tail: a "starved tail" when the loads' current at
the headroom is below half the mirror's current, so the tail cannot carry what the mirror asks,
and a "triode load" otherwise. Regora: architecture, section 6 picks the form by this regime.
We do not, because with I_tail in the current-starved form that choice makes f jump up by a
factor of 2 as vctrl rises across the boundary, and f must fall with vctrl.

## Load capacitance

CL of a ring node is the driving cell's pair drain, triode load drain and diode node, the driven
cell's pair gate, and the wiring, every term read at the balance from `Table.sized` with the
device's own width, finger count and length:

| part | table term | bias |
|---|---|---|
| pair drain | cdrain (channel, overlap and drain junction) | VGS = VDS = vcm − v_tail, VSB = v_tail |
| triode load drain | cdrain | VSG = VDD − vg, VSD = VDD − vcm |
| diode node | cdiode (gate and drain joined) | VSG = VSD = VDD − vcm |
| next pair gate | cgate (cgg and both overlaps) | as the pair drain |
| wiring | `WIRING_F`, 11.0 fF | a constant a node |

The diode node is not cgate plus cdrain. cgd, cdg and the gate-drain overlap (counted in both)
lie inside the joined node, and in saturation cdg is large. With the sum, the model read the
diodes of candidate G 1.9 fF high, and the node at tt and vctrl 0.96 V came to 13.21 fF
against 11.39 fF in the AC run of tests/test_model.py, 16 % high. Device tables, section
"Against ngspice" has cdiode against AC runs.

The wiring term is the mean of the ten ring nodes of the extracted ring, 8.57 to 15.34 fF a node
(`python -m checks.netcap build/extracted/ring.spice` after `signoff extract signoff/vco.toml ring`
on the ring of 65eacb0, candidate G's layout; the same figures as the `make test` run at f1e5470 in
Layout, section "Results"). The mean is the right average, because the period is the sum of the ten
nodes' delays. `--wiring-ff` and `Model(wiring_f=...)` change it.

## Loop gain

The ring is live at a point when the small-signal stage gain at the balance reaches the gain a
single-pole ring of five needs, 1/cos 36° = 1.236, times (1 + margin):

    gain = gm(pair) / (gds(pair) + gds(triode load) + gm(diode) + gds(diode))

Below that the prediction is dead. `f` and `td` are then None, never a clamped figure, and the
other figures stay so that a dead point still says why. The margin is the caller's (default 0);
`ends` and `live` judge both ends of the range.

## Supply current

| part | value | source |
|---|---|---|
| ring | 5 × I_tail at the balance | the tables |
| mirror | itail | the reference branch, 1:1 |
| control path | 60 uA | allowance (Regora: architecture, section 12, Budgets) |
| d2s | 350 uA | allowance, the d2s budget at the fmax of ff 1.32 V −40 °C (same section) |

The allowances stand until the control path and the d2s are sized. The studies compare the ring
part, because their benches feed the mirror from an ideal source.

## Constants

| constant | value | source |
|---|---|---|
| N_STAGES | 5 | the ring |
| GAIN_MIN | 1/cos(π/5) = 1.2361 | single-pole ring of five |
| WIRING_F | 11.0 fF | mean wiring a ring node of the extracted ring (above) |
| ALLOWANCES_A | control path 60 uA, d2s 350 uA | Regora: architecture, section 12 |
| VOLTAGE_STEP | 2 mV | grid on which a device's current is inverted for its voltage |

No constant is fitted. tests/cases/calibration does not exist yet, because nothing has been
fitted.

## Checks

tests/test_model.py runs in `make test`. The hand-calculated cases are the ones the drop_2n fault
must fail (tests/faults/drop_2n.patch, which divides by N in place of 2N). signoff's faults check
plants it in a copy, runs those cases and needs the message "f is not 1/(2 N td)".

| test | what it holds | against |
|---|---|---|
| hand calculation, RC | R_load 10 kohm, CL 20 fF, N = 5 give 500 MHz within 1 % | hand calculation |
| hand calculation, current-starved | 60 uA, 0.3 V, 20 fF give 1 GHz within 1 % | hand calculation |
| forms | f and td follow the named form; the two forms agree while unclamped | the model's own parts |
| supply current | ring = 5 × I_tail, itail 60 uA, the allowances, the sum | hand calculation |
| balance | vcm, v_tail and vbn within 2 mV, ring current within 1 % at four points | ngspice operating point of candidate G's schematic ring |
| loop gain | within 3 % at vctrl 0.12, 0.54 and 0.96 V (tt) | AC gain of a dcell at the model's balance |
| node capacitance | within 3 % at the same three points | AC current into the two outputs of a dcell driven in opposite phase |
| schematic ring | f and ring current at vctrl_lo, mid and vctrl_hi (tt), errors written to build/model/schematic_tt.json; both must fall with vctrl, no bar on the errors | transient of candidate G's schematic ring |
| loop-gain boundary | a margin 0.01 % under the point's gain leaves it live, 0.01 % over makes it dead | the model |
| both ends | a margin between the two ends' gains kills one end and `live` | the model |
| corners | f(ss 1.08 V 125 °C) < f(tt 1.2 V 27 °C) < f(ff 1.32 V −40 °C) at vctrl 0.12, 0.54, 0.96 V | the model |
| off the reach | VDD 1.5 V (VSG 1.38 V), T 126 and −41 °C, loads of L 2.5 um and 2 mA a tail raise errors naming the field; missing and garbled tables raise | the tables' reach |
| control path | `Model` raises DesignError for designs/vco.yaml; `regora model` prints one line naming the file and ctrl, exit 2, nothing on stdout | the design point |

The tests take candidate G from tests/cases/model/candidate_g.yaml. Candidate G's schematic ring is
the ring and dcell as netlist/ring.spice drew them up to 5ca7e38, load gates on vctrl and the pair's
end dummies (MD1, MD2) on tail included. Since netlist/ring.spice now holds the control-path ring,
the model check study writes this one from the case file (`schematic`, with the design point study's
deck writer) into each run, device for device in the order of the old netlist.

The model check study (`studies/model_check/run.py --job main`, the run named in the next
section) puts the balance, the gain and CL beside ngspice with the benches that the tests use.
The balance against the ring's operating point at the five deciding points:

| point | vctrl (V) | vcm, ngspice | model | v_tail, ngspice | model | ring current, ngspice (uA) | model (uA) |
|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.12 | 1.0448 | 1.0446 | 0.4819 | 0.4821 | 297.5 | 297.5 |
| tt_1.20V_27C | 0.54 | 0.5367 | 0.5360 | 0.0605 | 0.0606 | 137.1 | 137.0 |
| tt_1.20V_27C | 0.96 | 0.3876 | 0.3877 | 0.0065 | 0.0068 | 17.6 | 17.6 |
| ss_1.08V_125C | 0.12 | 0.8280 | 0.8276 | 0.2894 | 0.2892 | 270.3 | 270.2 |
| ss_1.08V_125C | 0.54 | 0.4377 | 0.4369 | 0.0244 | 0.0245 | 50.0 | 50.0 |
| ss_1.08V_125C | 0.96 | 0.3356 | 0.3349 | 0.0038 | 0.0040 | 8.2 | 8.2 |
| ss_1.08V_-40C | 0.12 | 0.9198 | 0.9195 | 0.2928 | 0.2933 | 266.4 | 266.6 |
| ss_1.08V_-40C | 0.54 | 0.5045 | 0.5040 | 0.0078 | 0.0082 | 24.0 | 24.0 |
| ss_1.08V_-40C | 0.96 | 0.4475 | 0.4465 | 0.0013 | 0.0014 | 4.0 | 4.0 |
| ff_1.32V_-40C | 0.12 | 1.2086 | 1.2084 | 0.6435 | 0.6439 | 320.0 | 320.1 |
| ff_1.32V_-40C | 0.54 | 1.0339 | 1.0329 | 0.4858 | 0.4854 | 302.6 | 302.5 |
| ff_1.32V_-40C | 0.96 | 0.4219 | 0.4214 | 0.0141 | 0.0144 | 43.9 | 44.0 |
| ff_1.32V_125C | 0.12 | 1.1585 | 1.1583 | 0.6815 | 0.6816 | 322.8 | 322.8 |
| ff_1.32V_125C | 0.54 | 0.8830 | 0.8816 | 0.4329 | 0.4322 | 299.6 | 299.5 |
| ff_1.32V_125C | 0.96 | 0.3314 | 0.3309 | 0.0265 | 0.0268 | 56.3 | 56.3 |

Stage gain and node capacitance at tt 1.2 V 27 °C, against AC runs of two dcells at the model's
balance:

| vctrl (V) | gain, model | gain, AC | error | CL, model (fF) | CL, AC (fF) | error |
|---|---|---|---|---|---|---|
| 0.12 | 2.06 | 2.05 | +0.1 % | 13.05 | 13.17 | -0.9 % |
| 0.54 | 10.23 | 10.29 | -0.6 % | 11.75 | 11.86 | -0.9 % |
| 0.96 | 4.16 | 4.16 | -0.2 % | 11.30 | 11.39 | -0.8 % |

So the table terms are right at the balance. The errors below come from the forms.

## Against the ring in simulation

`studies/model_check/run.py` runs candidate G's schematic ring in the testbench of the extracted
ring study (ideal 60 uA into a diode of MN0's size, a 20 uA start kick, max step 20 ps, one thread a
run) at the five deciding points and vctrl 0.12, 0.54 and 0.96 V, and compares the model without
wiring. It then compares the model with the wiring term against the extracted ring's runs
(`studies/ring_extracted/run.py table`). Error is model over simulation less one. Run:
`PDK_ROOT=/opt/pdk .venv/bin/python studies/model_check/run.py --job main` in the working tree on
top of 65eacb0 (15 transients, four at once, then 15 operating points and 6 AC runs), after
`studies/ring_extracted/run.py table` in the same tree (its f and currents equal those of f1e5470 in
the study's own table). That run read designs/vco.yaml and netlist/ring.spice, which then held
candidate G, and its extracted ring was candidate G's layout. The study was run again on
tests/cases/model/candidate_g.yaml with the schematic ring written from it (job candidate_g, in the
working tree on top of 5ca7e38, with PARALLEL set to 2). Its schematic table, operating points and
AC runs equal those below to the printed digit. That tree had no extracted ring results, so the
extracted table stands from the first run only.

Schematic ring, no wiring:

| point | vctrl (V) | f sim (MHz) | f model (MHz) | error | form | regime | ring idd sim (uA) | model (uA) | error | loads over the simulated swing (uA) | swing sim (V) | model (V) | gain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.12 | 1551.5 | 1080.2 | -30 % | rc | triode load | 300.6 | 297.5 | -1 % | 315.1 | 0.348 | 0.422 | 2.06 |
| tt_1.20V_27C | 0.54 | 299.4 | 409.9 | +37 % | current-starved | starved tail | 133.2 | 137.0 | +3 % | 129.5 | 1.187 | 0.569 | 10.23 |
| tt_1.20V_27C | 0.96 | 89.9 | 66.0 | -27 % | current-starved | starved tail | 27.6 | 17.6 | -36 % | 24.8 | 0.625 | 0.473 | 4.16 |
| ss_1.08V_125C | 0.12 | 734.4 | 727.8 | -1 % | current-starved | triode load | 261.3 | 270.2 | +3 % | 295.4 | 0.840 | 0.611 | 3.55 |
| ss_1.08V_125C | 0.54 | 142.2 | 180.1 | +27 % | current-starved | starved tail | 52.8 | 50.0 | -5 % | 48.0 | 1.068 | 0.501 | 8.68 |
| ss_1.08V_125C | 0.96 | 48.6 | 35.4 | -27 % | current-starved | starved tail | 12.8 | 8.2 | -36 % | 11.8 | 0.542 | 0.424 | 3.27 |
| ss_1.08V_-40C | 0.12 | 1212.3 | 608.7 | -50 % | current-starved | triode load | 270.3 | 266.6 | -1 % | 310.3 | 0.523 | 0.683 | 2.81 |
| ss_1.08V_-40C | 0.54 | 83.2 | 76.7 | -8 % | current-starved | starved tail | 37.9 | 24.0 | -37 % | 29.4 | 1.078 | 0.564 | 10.91 |
| ss_1.08V_-40C | 0.96 | 34.1 | 14.3 | -58 % | current-starved | starved tail | 11.4 | 4.0 | -64 % | 15.1 | 0.532 | 0.514 | 3.05 |
| ff_1.32V_-40C | 0.12 | 2041.1 | 1901.8 | -7 % | rc | triode load | 321.4 | 320.1 | -0 % | 324.5 | 0.192 | 0.245 | 1.50 |
| ff_1.32V_-40C | 0.54 | 582.2 | 802.1 | +38 % | current-starved | triode load | 285.0 | 302.5 | +6 % | 321.4 | 1.136 | 0.617 | 6.80 |
| ff_1.32V_-40C | 0.96 | 173.6 | 146.5 | -16 % | current-starved | starved tail | 59.5 | 44.0 | -26 % | 51.7 | 0.744 | 0.506 | 5.53 |
| ff_1.32V_125C | 0.12 | 1568.8 | 1250.2 | -20 % | rc | triode load | 324.6 | 322.8 | -1 % | 328.0 | 0.308 | 0.379 | 1.72 |
| ff_1.32V_125C | 0.54 | 583.2 | 898.2 | +54 % | current-starved | triode load | 273.5 | 299.5 | +10 % | 290.5 | 1.152 | 0.538 | 7.05 |
| ff_1.32V_125C | 0.96 | 202.5 | 229.4 | +13 % | current-starved | starved tail | 60.2 | 56.3 | -6 % | 53.0 | 0.772 | 0.423 | 5.49 |

Extracted ring, 11.0 fF of wiring a node in the model:

| point | vctrl (V) | f sim (MHz) | f model (MHz) | error | form | regime | ring idd sim (uA) | model (uA) | error | loads over the simulated swing (uA) | swing sim (V) | model (V) | gain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.12 | 969.0 | 586.2 | -40 % | rc | triode load | 298.6 | 297.5 | -0 % | 316.6 | 0.338 | 0.422 | 2.06 |
| tt_1.20V_27C | 0.54 | 172.3 | 211.7 | +23 % | current-starved | starved tail | 129.7 | 137.0 | +6 % | 129.4 | 1.166 | 0.569 | 10.23 |
| tt_1.20V_27C | 0.96 | 52.8 | 33.4 | -37 % | current-starved | starved tail | 27.9 | 17.6 | -37 % | 24.7 | 0.631 | 0.473 | 4.16 |
| ss_1.08V_125C | 0.12 | 394.3 | 382.0 | -3 % | current-starved | triode load | 257.0 | 270.2 | +5 % | 300.8 | 0.857 | 0.611 | 3.55 |
| ss_1.08V_125C | 0.54 | 79.8 | 90.4 | +13 % | current-starved | starved tail | 51.7 | 50.0 | -3 % | 48.0 | 1.054 | 0.501 | 8.68 |
| ss_1.08V_125C | 0.96 | 28.0 | 17.6 | -37 % | current-starved | starved tail | 13.1 | 8.2 | -37 % | 11.8 | 0.541 | 0.424 | 3.27 |
| ff_1.32V_-40C | 0.12 | 1344.7 | 1055.9 | -21 % | rc | triode load | 318.8 | 320.1 | +0 % | 326.8 | 0.191 | 0.245 | 1.50 |
| ff_1.32V_-40C | 0.54 | 324.7 | 422.1 | +30 % | current-starved | triode load | 279.9 | 302.5 | +8 % | 324.3 | 1.142 | 0.617 | 6.80 |
| ff_1.32V_-40C | 0.96 | 101.5 | 76.0 | -25 % | current-starved | starved tail | 59.2 | 44.0 | -26 % | 51.5 | 0.742 | 0.506 | 5.53 |

What the runs show:

- The fast end (vctrl 0.12 V) at ss 1.08 V 125 °C, the point that decides fmax, is within 3 %.
  Where the RC form holds, the model is 7 % to 40 % slow. The RC form takes the whole R_load·CL as
  the delay, while a node crosses after about ln 2 of it, and at gains near 1.5 (ff 1.32 V
  −40 °C) the pair never switches fully, so the ring swings 0.19 V where the model expects 0.25 V.
- In the middle of the range the ring swings 1.05 to 1.19 V, almost rail to rail, while the model
  clamps the swing at the balance's headroom, 0.50 to 0.62 V. The current-starved form then reads
  f up to 54 % high.
- At the slow end (vctrl 0.96 V) the model reads the ring current 6 % to 64 % low (26 % to 64 %
  but at ff 1.32 V 125 °C) and f mostly follows it. The loads there are mostly the diodes, whose current grows fast with VSD, and the ring's
  nodes spend much of each period low, where the diodes carry more than at the balance. The
  mean of the loads' current over the simulated swing (the column "loads over the simulated
  swing") comes within 15 % of the simulated current at 13 of the 15 points (all but
  ss 1.08 V −40 °C at 0.54 and 0.96 V), so a swing predicted in full would fix most of this
  error.
- The tables are not the cause: the balance, the gain and CL agree with ngspice within 1 %.

## Known gaps

- f is flat where the headroom clamps the swing and the loads still carry more than half the tail
  current, because the current-starved form holds the tail current, not the loads', there. At
  tt 1.2 V 27 °C f rises by 1 % from vctrl 0.225 to 0.330 V (396.9 and 401.4 MHz with the wiring
  term, `regora model tests/cases/model/candidate_g.yaml --steps 9`), and three more deciding
  points show such a step (the listed misses of test_f_falls_at_every_step). The search's 3 % step
  rule will read such a stretch as flat.
- The swing comes from static levels at the balance's headroom, not from the oscillation, so it
  is short in the middle of the range and long at the fast end (table above).
- The supply current is the balance's, which is low at the slow end.
- No constant is fitted. A calibration set (tests/cases/calibration) would be the place for a
  delay factor of the RC form, which the schematic runs above put between 1.1 and 1.4.
- The control path's front end (vr, the replica's VSG) is not in the model yet, so the model
  cannot predict the control-path design in designs/vco.yaml. It comes with Release 1, step 2c.
