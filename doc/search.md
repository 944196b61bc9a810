# Sizer

`regora size specs/NAME.yaml` turns a frequency range and a current budget into a design point,
designs/NAME.yaml. It draws the sizes of the delay cell and of the control path with optuna's TPE
sampler, judges every trial with the ring model through the control path's front end (Ring
model), and keeps the trial that meets every condition with the least supply current at fmax,
once its offset is trimmed for the slow end (section "The slow end's floor").
`make` runs it on specs/vco.yaml before the drawings, netlists and layouts are made, and a test
holds the committed designs/vco.yaml equal, byte for byte, to what it writes.

## The spec

| key | meaning |
|---|---|
| name | the design's name; the design file is designs/NAME.yaml unless `--out` says otherwise |
| kit | ihp-sg13g2, the only kit on this machine |
| vdd | 1.2 V; the corners run at 1.08 and 1.32 V, the ends of the device tables |
| f_lo_mhz, f_hi_mhz | the range that every corner must cover: f at vctrl_lo at most f_lo, f at vctrl_hi at least f_hi |
| idd_max_ma | the supply current at fmax, VDD pin plus the reference current |
| area_max_um2 | optional, 12000 um² by default (the specification's area row) |

A missing file, garbled YAML, an unknown key, f_lo at or above f_hi, a budget at or below zero,
a VDD other than 1.2 V or another kit stops the command with one line naming the file and the
field, exit 2, and nothing written.

## What a trial draws

| variable | range |
|---|---|
| pair | finger width 0.5 to 3 um, 2 to 6 fingers (even), L 0.13, 0.16, 0.2 or 0.3 um |
| loads | finger width 0.3 to 2 um, 2 to 8 fingers (even), L 0.13 to 1.0 um on the tables' grid |
| tail | finger width 0.5 to 2 um, 2 to 8 fingers (even), L 0.3, 0.5, 0.7 or 1.0 um |
| itail | 20 to 150 uA |
| load share | the share of the tail current that the loads carry at vctrl_hi, 0.3 to 1.2 |
| M | mirror_n_out of 2 to 12 fingers of 1/1 um over mirror_n's 2 |
| replica | 1 or 2 fingers of the load's finger |
| vctrl_lo, vctrl_hi | 0.10 to 0.30 V and 0.35 to 0.70 V, in 10 mV steps |

Finger widths are on a 50 nm step. Lengths come from the device tables' grid, which leaves out
0.145 um (the layout cannot draw a length that is an odd multiple of 5 nm, see
`regora:layout:odd_length` in signoff/pending). Finger counts are even because a row with an odd
count fails the kit's KLayout LVS deck (`regora:layout:odd_nf_dummies`).

R1 is not drawn directly. The trial draws the load share, and R1's length follows from it at
tt 27 °C: the control current at vctrl_hi less one bias unit of offset, times the mirror ratio
and the load-to-replica ratio, gives the loads' current. For the control-path design's mirrors
(12 times) a load share of 0.9 at 70 uA asks for 6.34 uA at 0.5 V, 78.9 kΩ. The sampler then
works on the quantity that sets the fast end. In probes at seeds 1 to 3 a search over R1 itself
met the spec at none of six runs (two sampler settings), and over the load share at five of
six. R1 is 0.5 um wide and 20 to 300 um long. MB1 is one tail finger and the rest of ctrl keeps
the control-path design's sizes (Control path).

The diode load is not offered yet. dcell's drawing and layout have no diode loads (the layout
stops on one) and the wiring fit has no diode rows, so `regora:search:diode` stands in
signoff/pending until they do.

## How a trial is judged

The model gives every trial's f, live or dead, swing regime, vr and supply current at the eleven
pairings of Regora: architecture, section 6, over the tune bench's nine steps from vctrl_lo to
vctrl_hi. Each node carries the wiring that the fit on extracted rings gives for the trial's
sizes (Ring model, section "Wiring"), and every tail current is itail times the reference's
ratio at that corner, VDD and T (tables/reference_spread.csv, the plain beta multiplier's
measured spread of 0.678 to 1.689, see Ring model, section "Reference spread"). The benches feed
an ideal reference, so the search asks more of the design than the schematic runs below show.

| condition | limit, at every pairing |
|---|---|
| live | every step passes the loop-gain condition |
| fast end | f at vctrl_hi at least 1.1 times f_hi |
| slow end | f at vctrl_lo at most 0.9 times f_lo |
| steps | f rises by at least 3 % from every step to the next |
| vr | within 2 % of vctrl at every step |
| load cut-off | the replica carries at least 0.1 uA times its W/L at every step |
| change of mode | at tt, f where the loads first carry the whole tail current or the RC form first gives the higher f, on 41 points of the range, at least 440 MHz |
| current | the supply current at fmax at most idd_max_ma: ring, reference, the control path's own current and the d2s allowance of 0.35 mA |

A trial that meets every condition scores its worst supply current at fmax in mA. One that misses
scores twice the budget plus ten times the sum of its shortfalls, so every such trial ranks below
every trial that meets, and the nearer ones rank first. The hot pairings and ss at −40 °C are
judged first; a trial that misses there by more than 0.1 in all is not judged further and scores
one more shortfall. A trial that leaves the tables' grid, or whose control path has no operating
point, is pruned and counted in the design file.

The sampler is optuna 5.1's TPE, multivariate (its default for one objective), with 30 random
trials before the first model of the good trials and 64 candidates a trial. In probes at seeds
1 to 3, made before the change-of-mode condition took the RC form in, 10 random trials and 24
candidates (the defaults) met specs/vco.yaml at two seeds, and these settings at three.

## The slow end's floor

At vctrl_lo the loads carry the small difference between the servo current and MO's offset. Where
that difference is small against the tail current, each cell is a strong inverter for the common
mode, and the differential mode has little to hold against it. The extracted ring through ctrl
then runs with its taps moving together (Design point, section "Both ends after extraction"). The
load cut-off above does not see this, because it is a density and the pairings do not cross the
resistor's corners with ff.

After the search, the sizer takes the met trials in order of score and trims each in turn. MO is
narrowed from one bias unit (1 um) in 0.05 um steps, to 0.5 um at the least, until each load
carries at least 5 % of the tail current at vctrl_lo. That floor is checked by the front end at
the five deciding points and the eight resistor pairings of Control path, with the ideal reference
of the benches. The trimmed design is judged again at every condition above, and the first that
meets them all is written, under its trial's number. A met trial that no trim brings to the floor
is passed over, and when none is left the command stops with exit 2 and names the nearest.

The floor comes from a sweep of vctrl on the extracted ring through ctrl at ff 1.32 V −40 °C with
rppd at res_wcs, with MO at one unit (`studies/model_truth/control.py ends_ctrl --at
ff_1.32V_-40C:wcs --vctrl 0.100 0.103 0.106 0.109 0.112 0.115`, on designs/vco.yaml as it stood at
055f231, untrimmed). The taps moved together at 0.100 V, where the front end puts a load at 1.60 %
of the tail current (common mode 0.81 of the differential, 26.3 MHz). The ring ran differentially
from 0.103 V, at 2.88 % (0.22, 31.6 MHz), up to 0.115 V (0.20, 75.4 MHz). 5 % keeps 1.7 times the
least share seen to run differentially.

With the plain beta multiplier's spread in place of the ideal reference, the floor is not met.
The trimmed designs/vco.yaml has its loads at 1.89 % of the tail at ff 1.32 V 125 °C with res_wcs,
where the reference runs 1.69 times high. That reference is replaced in Release 3
(`regora:review:bias_tempco`).

## Output

The design file holds the sizes, the range and its sense, the spec's figures, the seed, the count
of trials, how many met and were pruned, the wiring a node, the reference applied, the worst
current at fmax, f at the change of mode, the slow end's floor with the least share reached and
where, and the model's f at every pairing and step. The
benches of Release 2 read their targets from it. A spec that no trial meets stops with exit 2 and
the figures that the nearest trial reached, and writes nothing.

## The same file on another machine

A search follows every rounding of the model and of optuna's sampler: a difference in the last
place of one figure can send it elsewhere. numpy picks its loops for exp, log and power by the
processor, and its AVX-512 loops round some results differently from its AVX2 loops. In the
fresh-clone CI run at f080f2f, on a machine with AVX-512, seed 1 of specs/vco.yaml kept another
trial (4.5/0.13 um pair, 91 uA, 1.181 mA at fmax) and the test of the committed design failed.
The model gave the committed design's predictions there to the last printed digit, so the device
tables were not the cause. The same search on that machine with `NPY_DISABLE_CPU_FEATURES=X86_V4`
wrote the committed designs/vco.yaml byte for byte.

regora's package file therefore sets `NPY_DISABLE_CPU_FEATURES=X86_V4` unless it is already set,
before numpy is first imported, and `regora size` stops with exit 2 when numpy runs its AVX-512
loops all the same (numpy imported first, or the variable set to something else). A machine with
AVX2 and without AVX-512 runs the same loops as one with them switched off. A machine without
AVX2, or one that is not x86-64, runs other loops; no such machine was tried, and it may write
another design. An AMD EPYC with AVX-512 wrote the committed file byte for byte in the fresh-clone
CI run at 3be2bd7 (CI time).

## specs/vco.yaml

`regora size specs/vco.yaml --trials 400 --seed 1` met the spec at 114 of 400 trials (one pruned
off the tables' grid) and kept trial 392, trimmed to MO 0.9 um:

| group | sizes |
|---|---|
| pair | 4.8/0.13 um, 6 fingers |
| loads | 2.4/0.5 um, 8 fingers |
| tail | 5.2/0.7 um, 4 fingers, 82 uA |
| R1 | 0.5/128 um |
| mirror_n_out, replica | 4/1 um in 4 fingers (M = 2), 0.3/0.5 um (loads 8 times) |
| MO | 0.9/1 um, 0.9 of a bias unit |
| range | vctrl 0.10 to 0.38 V, f rising |

With the reference's spread the model gives 1.140 mA at fmax at its worst pairing (res_bcs,
ff 1.32 V 125 °C), the change of mode at tt at 452.2 MHz, and 10.1 fF of wiring a node, which
the ring's own extraction puts at 10.04 fF. The trim leaves a load 5.19 % of the tail current
at vctrl_lo at its least (ff 1.32 V −40 °C, res_wcs), against 1.60 % with MO at one unit. Its
schematic runs are in Design point.

The same spec at other seeds is a score of the search, not a gate:

Each row is `regora size specs/vco.yaml --seed S --out build/runs/search/vco_seedS.yaml` with the
trim of MO in place (this table's commit), run beside other jobs; seed 1 is the committed file.

| seed | trials met | kept | MO (um) | worst current at fmax (mA, with the spread) | what stopped it |
|---|---|---|---|---|---|
| 1 | 114 | 392 | 0.9 | 1.140 | |
| 2 | 17 | 370 | 1 | 1.129 | |
| 3 | 4 | none | | | trimmed to 0.95 um, trial 393 misses the slow end: 186.8 MHz at ff 1.32 V −40 °C against 180 MHz |
| 4 | 0 | none | | | nearest trial 352: slow end 180.1 MHz at ff 1.32 V −40 °C, change of mode at 351.6 MHz, 1.533 mA |
| 5 | 117 | 385 | 1 | 1.004 | |
| 6 | 0 | none | | | nearest trial 334: fast end 380.6 MHz at res_wcs ss 1.08 V 125 °C, a 0.9 % step at ss 1.08 V 125 °C |

Three seeds of six wrote a design, at 1.00 to 1.14 mA, so 400 trials do not settle the search. At
seed 3 the best of the four met trials misses the slow end once trimmed (the message names only the
best), since the search judged every trial with MO at one unit. A designer whose spec is not met
should try another seed before widening the spec. specs/wide.yaml (100 to 800 MHz at 1.0 mA) was not
met at seed 1 (the nearest trial reached 492.8 MHz at the fast end against 880 MHz), nor by longer
searches (Netlists and sign-off per spec, section "specs/wide.yaml").

## Speed

The plan allows 400 trials 60 s on one core. `regora size specs/vco.yaml` on one core, pinned with
`taskset -c N` and run beside other jobs, took (the first six rows on the machine of the earlier
sessions, whose processor was not recorded):

| commit | core | wall time | user time |
|---|---|---|---|
| the tree committed as 81c96db | 5 | 61.4 s | 60.4 s |
| 39905ff | 7 | 71.9 s | 70.8 s |
| 082e0d1 | 0 | 65.6 s | 64.5 s |
| 082e0d1 | 1 | 71.3 s | 70.2 s |
| 44261a6, nothing else running | 2 | 58.5 s | 57.3 s |
| 44261a6, beside the run on core 2 | 3 | 73.5 s | 72.2 s |
| e85a991, another machine (Intel Xeon at 2.00 GHz, numpy's AVX-512 loops off), beside a CI run on cores 0 and 1 | 6 | 87.2 s | 86.3 s |
| f64b80d, with the trim of MO, a third machine (AMD EPYC, numpy's AVX-512 loops off), nothing else running | 5 | 56.4 s | 55.1 s |

Every run wrote the designs/vco.yaml of its commit byte for byte. The cores of the first machine
differ by about a quarter in speed, and the budget is met on its fastest core and on the AMD EPYC
only (`regora:budget:search` in signoff/pending). The model's own benchmark
(`studies/model_truth/speed.py --repeat 30 --cpu N`, a fresh designs/vco.yaml at the eleven
pairings and nine steps) gave 0.091 s median on core 0 and 0.092 s on core 1 at 082e0d1, inside
its 0.1 s. On the Xeon at e85a991 it gave 0.174 and 0.160 s median on core 7 in two runs with
the AVX-512 loops off and 0.184 s with them on, so that machine misses the budget whichever loops
run. A trial judged whole costs about 0.1 s, one stopped after the first pairings less, and
in a profiled run (cProfile, seed 1) the model took 36 s and optuna's sampling 17 s of 53 s.
