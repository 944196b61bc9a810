# bias_tempco: temperature spread and start-up of a plain beta multiplier

This study tests two cases that the second review of the Release 3 plan raised (Regora:
architecture, section 11 "Release 3: the tail bias" and section 12 "Budgets"). It is a
schematic ngspice study of one block with an ideal supply. Nothing here is signed off.

- Case A (temperature): a beta multiplier's current spreads more than 1.2/0.8 = 1.5 over
  corners, so the row "tail current within ±20% over corners" fails, and the VCO current
  budget fails with it.
- Case B (start-up): a beta multiplier has a stable zero-current state. Without a start-up it
  stays at zero when VDD ramps from 0 V, and a bench that starts from a DC operating point
  hides this.

## Command

From the repository root, with PDK_ROOT set:

    python3 studies/bias_tempco/run.py main

This writes build/runs/bias_tempco/main/ (one folder per ngspice run, each holding its deck, a
copy of the kit's .spiceinit and the log), plus results.json and summary.md. Run `main` has
171 ngspice runs: 126 DC op (27 of them without .nodeset), 36 transients and 9 dc sweeps. It
takes 30 s wall on 2 workers. ngspice 45 runs with one thread (`set num_threads=1`,
OMP_NUM_THREADS=1), at most two at once. Every figure below is from run `main`.

run.py stops on any output it cannot read: a non-zero ngspice exit, an ngspice error line, a
missing or garbled RESULT field, an unparsed line in tran.txt or loop.txt, or a start-up
crossing that the samples do not resolve. tests/test_study_bias.py tests its readers and picks.
It also checks three figures at one point (sizing S, beta_plain, tt, 27 °C) against a second
computation: I at 1.20 V against v(sr)/R1 (R1 from a one-rppd run and from the kit's rppd
parameters, within 2 %), I at 300 us of the 100 ns ramp to 1.20 V against the DC op (within
1 %), and the loop's G = 1 point at 1.08 V against v(dn) of the DC op (within 5 mV).

## Circuit

beta.cir has two subcircuits, `beta_plain` and `beta_su`. Their ports are vdd, vss, dn and p.
Kit devices: sg13_lv_nmos and sg13_lv_pmos (cornerMOSlv.lib), rppd (cornerRES.lib).

| device | type | d / g / s / b (or ends) | role |
|---|---|---|---|
| MN1 | sg13_lv_nmos | dm / dn / vss / vss | diode; VSENSE1 (0 V, dn to dm) reads its current I1 |
| MN2 | sg13_lv_nmos, k × MN1 width | p / dn / sr / vss | degenerated device |
| R1 | rppd, b=0 | sx, vss (bn = vss) | source resistor; VSENSE (0 V, sr to sx) reads the reference current I |
| MP1 | sg13_lv_pmos | dn / p / vdd / vdd | mirror output into MN1 |
| MP2 | sg13_lv_pmos | p / p / vdd / vdd | mirror diode |
| MS1 | sg13_lv_pmos (beta_su only) | s / vss / vdd / vdd | weak pull-up of s |
| MS2 | sg13_lv_nmos (beta_su only) | s / dn / vss / vss | pulls s low once the reference runs |
| MS3 | sg13_lv_nmos (beta_su only) | p / s / dn / vss | while s is high, ties p to dn and draws current through MP2 into MN1; off when s is low (VGS = −v(dn)) |

Sizes (w / l in um; ng=1, m=1):

| sizing | MN1 | MN2 | MP1 = MP2 | R1 (w / l) | R1 at tt 1.20 V 27 °C | MS1 / MS2 / MS3 |
|---|---|---|---|---|---|---|
| S (the study's block) | 2 / 2 | 8 / 2 (k = 4) | 16 / 2 | 0.5 / 17.5 | 9.03 kΩ | 0.15/10, 1/1, 1/1 |
| W (second sizing, Case A only) | 80 / 1 | 320 / 1 (k = 4) | 16 / 2 | 1 / 13.5 | 3.54 kΩ | none |

Sizing S puts MN1 in strong inversion at 20 uA. The sizer's square-law form from section 11
applies to it. Sizing W is 40× wider at 1 um and runs in moderate-to-weak inversion. It checks
the claim that resizing can't fix the spread. It is not a design candidate: v(dn) is 0.10 V at
tt 1.20 V 125 °C. The R1 values are v(sr)/I in runs op_S_plain_tt_27C_1.20V and
op_W_plain_tt_27C_1.20V.

Corners pair MOS and resistor sections as follows: tt = mos_tt + res_typ, ss = mos_ss +
res_wcs, ff = mos_ff + res_bcs. The cross pairings mos_ss + res_bcs and mos_ff + res_wcs run
as a check. All decks set `.options gmin=1e-15`, below the ngspice default of 1e-12 S, so that
the shunt conductance does not hide pA currents near zero. The decks: op.sp (one DC op),
tran.sp (start-up transient) and loop.sp (the loop opened at dn). run.py fills in their `@...@`
fields.

## Case A: current over corners, temperature and VDD

Each point is one DC op. The conducting solution is forced with `.nodeset v(dn)=0.55 v(p)=0.55`.
The same 27 points without the .nodeset land on the same solution within 0.1 % (27 of 27; see
Case B).

I (uA) of sizing S, beta_plain (runs op_S_plain_*):

| corner | T (°C) | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|---|
| tt | −40 | 15.37 | 15.95 | 16.46 |
| tt | 27 | 19.49 | 20.21 | 20.83 |
| tt | 125 | 26.60 | 28.43 | 29.42 |
| ss | −40 | 13.69 | 14.24 | 14.72 |
| ss | 27 | 17.22 | 17.89 | 18.47 |
| ss | 125 | 23.10 | 24.89 | 25.77 |
| ff | −40 | 17.49 | 18.12 | 18.67 |
| ff | 27 | 22.40 | 23.18 | 23.86 |
| ff | 125 | 30.97 | 33.05 | 34.14 |

Supply current of the block (both branches), sizing S: 40.44 uA at tt 1.20 V 27 °C and
68.30 uA at ff 1.32 V 125 °C. With the start-up (beta_su) it is 41.02 uA and 68.94 uA. The
start-up adds 0.28 to 1.06 uA over the 27 points, and I is the same as in beta_plain within
0.03 uA.

Ratios (greatest / least). The row "±20 %" allows 1.2/0.8 = 1.5.

| quantity | sizing S | sizing W |
|---|---|---|
| I at tt 1.20 V 27 °C (nominal) | 20.21 uA | 19.94 uA |
| over temperature at tt 1.20 V: I(125 °C)/I(−40 °C) | 1.782 | 1.566 |
| I(125 °C)/I(27 °C) at tt 1.20 V | 1.407 | 1.299 |
| over all 27 points | 2.493 (34.14 / 13.69 uA) | 2.243 (31.52 / 14.05 uA) |
| greatest / nominal, least / nominal | 1.689 (+69 %), 0.678 (−32 %) | 1.580, 0.704 |
| over 45 points, with the cross pairings (S only) | 2.663 (34.97 uA at mos_ss + res_bcs 1.32 V 125 °C; 13.13 uA at mos_ff + res_wcs 1.08 V −40 °C) | not run |

The hand calculation gives the ratio I(125 °C)/I(−40 °C) as (398.15/233.15)^1.5 = 2.232 in strong
inversion and 1.708 in weak inversion. rppd's temperature coefficients from the kit model are
tc1 = 170 ppm/K and tc2 = 0.4 ppm/K², which make R(125 °C)/R(−40 °C) = 1.030. With them the
figures are 2.232/1.030² = 2.10 and 1.708/1.030 = 1.66.

| | hand, μ ∝ T^−1.5 only | hand, with rppd TC | simulated, tt 1.20 V |
|---|---|---|---|
| strong inversion (S) | 2.23 | 2.10 | 1.78 |
| weak inversion (W) | 1.71 | 1.66 | 1.57 |

Sizing S grows less than the square-law hand figure. Put into the square-law formula, the
simulated 1.78 is μ ∝ T^−1.19. VDD also moves I. At tt 27 °C, I rises by 6.9 % from 1.08 V to
1.32 V. At ss 125 °C it rises by 11.6 %, because MN2 has only 0.20 V of VDS at 1.08 V. A cascode
would reduce the VDD part. It would not change the temperature part.

Budget (section 12, current at fmax and 125 °C with biased tails). The ring is taken to draw
0.7 mA at tt 1.20 V 27 °C and to scale with I. The d2s is 0.35 mA. The review's figure is
0.7 × 1.5 × 1.2 + 0.06 + 0.35 = 1.67 mA.

| sizing | ring: 0.7 mA × greatest I at 125 °C / nominal | bias block, greatest IDD | d2s | total | limit |
|---|---|---|---|---|---|
| S, with start-up | 0.7 × 1.689 = 1.183 mA | 0.069 mA (ff 1.32 V 125 °C) | 0.35 mA | 1.601 mA | 1.5 mA |
| W, no start-up | 0.7 × 1.580 = 1.106 mA | 0.064 mA (ff 1.32 V 125 °C) | 0.35 mA | 1.520 mA | 1.5 mA |

The bias block alone draws 0.069 mA, which is over its 0.06 mA row. With sizing S, the ring
fits only at ≤ 0.64 mA at 27 °C: (1.5 − 0.35 − 0.069) / 1.689. Section 11's ×1.3 to ×1.5 from
27 to 125 °C matches tt alone (1.407). Over the corners the factor is 1.689.

**Case A held.** The ±20 % row cannot be met with this block. The greatest-to-least ratio is
1.78 over temperature alone at tt 1.20 V and 2.49 over the 27 points, against 1.5 allowed. The
weak-inversion sizing still gives 1.57 and 2.24. The hand calculation overstates the
temperature spread (2.23 against 1.78). Even with the measured +69 %, the VCO budget comes to
1.60 mA against 1.5 mA.

## Case B: start-up

Transients ramp VDD with a PWL from 0 V to 1.08 V in 100 ns or 100 us. The PWL has a point
every 1/100 of the ramp time, along the ramp and on through the hold up to 3 ramp times. Each
point is a breakpoint, so the simulator's time step stays at or below 1 ns (100 ns ramp) or
1 us (100 us ramp) while the reference starts. They use `uic` with no .ic, so every node starts
at 0 V. Each stops at 300 us; after 3 ramp times the step limit is 1/5 of the ramp time. The
reference counts as running once I ≥ 1 uA. t_on is the first rising crossing of 1 uA in
tran.txt, linear between samples. run.py refuses a t_on whose two samples lie more than 1/50 of
the ramp time apart, and it checks t_on against ngspice's own `meas` within 1e-4. A run that
never crosses reads "did not start". The Case B point is ss 1.08 V −40 °C (runs
tran_*_ss_-40C_1.08V_*):

| block | ramp | t_on (us) | VDD at t_on (V) | I peak (uA) | I at 300 us (uA) | I of the DC op (uA) |
|---|---|---|---|---|---|---|
| beta_plain | 100 ns | 0.249 | 1.080 | 13.70 | 13.69 | 13.69 |
| beta_plain | 100 us | 60.07 | 0.649 | 13.69 | 13.69 | 13.69 |
| beta_su | 100 ns | 0.086 | 0.932 | 13.69 | 13.69 | 13.69 |
| beta_su | 100 us | 55.54 | 0.600 | 13.69 | 13.69 | 13.69 |

The same ramps also ran at all 9 (corner, temperature) points at 1.08 V (summary.md):

| block | ramp | points that started | t_on | VDD at t_on | I at 300 us vs DC op |
|---|---|---|---|---|---|
| beta_plain | 100 ns | 9 of 9 | 0.047 to 0.249 us | 0.507 to 1.080 V | within 0.017 uA |
| beta_plain | 100 us | 9 of 9 | 24.7 to 60.1 us | 0.266 to 0.649 V | within 0.017 uA |
| beta_su | 100 ns | 9 of 9 | 0.047 to 0.089 us | 0.511 to 0.956 V | within 0.017 uA |
| beta_su | 100 us | 9 of 9 | 24.6 to 55.5 us | 0.266 to 0.600 V | within 0.017 uA |

An earlier form of run `main` ramped VDD with two PWL points and a step limit of 1/5 of the
ramp time. On the 100 us ramp the simulator then stepped up to 20 us across the start-up, while
I rose from below 1 nA to several uA, and the linear crossing came out up to 22 us early (ss
1.08 V −40 °C, beta_plain: 38.45 us and 0.415 V against 60.07 us and 0.649 V now). The figures
above replace those.

The loop was opened at dn (loop.sp) for beta_plain at VDD 1.08 V. VX forces v(dn) from 0 to
0.8 V in 5 mV steps. MN1 carries I1, and MP1 returns I_MP1. The closed loop has a DC state
wherever G = I_MP1/I1 = 1:

| corner | T (°C) | I_MP1 at v(dn) = 0 V (pA) | G at v(dn) = 0.005 / 0.05 / 0.10 / 0.20 / 0.30 / 0.40 V | G = 1 at v(dn) |
|---|---|---|---|---|
| tt | −40 | 109 | 94.5 / 19.9 / 17.4 / 13.5 / 4.43 / 1.82 | 0.520 V, stable |
| tt | 27 | 3921 | 87.7 / 17.1 / 13.8 / 7.93 / 3.29 / 1.82 | 0.568 V, stable |
| tt | 125 | 125268 | 89.9 / 14.0 / 8.92 / 4.54 / 2.72 / 1.88 | 0.675 V, stable |
| ss | −40 | 21.6 | 119 / 22.9 / 20.0 / 17.2 / 7.50 / 2.39 | 0.551 V, stable |
| ss | 27 | 1086 | 97.5 / 19.1 / 15.8 / 11.2 / 4.51 / 2.17 | 0.594 V, stable |
| ss | 125 | 50307 | 101 / 16.3 / 11.1 / 5.81 / 3.19 / 2.09 | 0.687 V, stable |
| ff | −40 | 487 | 81.5 / 17.3 / 15.1 / 9.28 / 3.01 / 1.50 | 0.493 V, stable |
| ff | 27 | 12721 | 78.6 / 15.1 / 11.6 / 5.58 / 2.61 / 1.60 | 0.548 V, stable |
| ff | 125 | 283769 | 79.6 / 11.7 / 7.10 / 3.75 / 2.41 / 1.75 | 0.668 V, stable |

G is above 1 from v(dn) = 5 mV up to the operating point, and it crosses 1 only there. In weak
inversion R1 drops almost nothing, so MN2 carries at least k = 4 times MN1's current. MN1's VDS
is also small (VDS = VGS), which raises G further. The zero-current state is therefore not a DC
state of this circuit in the PSP model. At v(dn) = 0 V, MP1 still pushes 21.6 pA to 284 nA into
dn. The DC op without .nodeset found the conducting state at 27 of 27 points
(op_S_plain_*_free).

**Case B did not hold for this circuit in simulation.** Without a start-up, the reference
started at all 9 points at 1.08 V for both ramps. At ss 1.08 V −40 °C it reached 1 uA at
0.249 us (100 ns ramp) and at 60.1 us (100 us ramp, VDD 0.649 V), and it ends on the DC op's
13.69 uA. With the start-up MS1 to MS3, it starts at the same points to the same current within
0.02 uA and costs ≤ 1.06 uA. On the 100 ns ramp the start-up reaches 1 uA sooner at 6 of the 9
points (ss −40 °C: 0.086 us against 0.249 us) and within 1 ns of beta_plain at the three
125 °C points. On the 100 us ramp the two blocks reach 1 uA within 1 mV of VDD at 6 of the 9
points. The start-up is earlier at ss −40 °C (0.600 V against 0.649 V) and later at tt −40 °C
(0.505 V against 0.501 V) and ff −40 °C (0.406 V against 0.371 V): while s is high, MS3 ties p
to dn, and MP2 and MN1 then form a diode stack that needs |Vtp| + Vtn.

Not covered: leakage outside the PSP and rppd models (layout, the tail mirror tree on dn and p),
extracted capacitance, and a supply that stops part way up. The loop sweep covers any ramp
slower than 100 us, because a slow ramp passes through DC states only.
