# Simulation budget

The sign-off of the VCO simulates the extracted top cell at 27 PVT points (three process
corners, three supplies, three temperatures) and at 40 mismatch samples. How long that takes
decides whether `.ci/run` fits on the 2-core CI machine, so the plan's budgets are recomputed
here from a measured rate instead of the schematic estimate they started from.

## The measured rate

One extracted tune point was timed on the laid-out ring of candidate G, the design point before
the control path (tests/cases/model/candidate_g.yaml): tt, 1.20 V, 27 °C, vctrl 0.54 V on the
load gates, a 140 ns transient, one ngspice thread, the ngspice process's own CPU time. The run
is `PDK_ROOT=/opt/pdk .venv/bin/python studies/ring_extracted/run.py` at f1e5470 with the study's
files not yet committed (they went in unchanged as 20a8119). Its table is in
studies/ring_extracted/README.md. The ring of the control-path design has not been timed yet.

| netlist | kit devices | R | C | max step | CPU s per simulated ns | f (MHz) |
|---|---|---|---|---|---|---|
| extracted ring | 150 | 1121 | 434 | 20 ps | 0.180 | 172.3 |
| extracted ring | 150 | 1121 | 434 | 5 ps | 0.759 | 172.3 |
| schematic ring | 45 | 0 | 0 | 20 ps | 0.035 | 299.4 |

So 20 ps is enough: f moves by 0.01 % against 5 ps, and 5 ps costs 4.2 times the CPU (the plan
assumed 2.75 times). The extracted ring costs 5.1 times the schematic ring. The plan's estimate of
0.18 s/ns for about 120 extracted devices was for 5 ps; at 5 ps we measure 0.76 s/ns, and at
20 ps the rate is what the plan had expected for 5 ps. Repeated runs of the same deck moved by
about 10 % with the load of the machine.

The top cell will hold more than the ring: the control path, the buffer with its dummy inputs, the
bias mirror and the enable switch. We have not extracted them yet, so two rates bound the
estimate below: the ring alone (0.18 s/ns, a floor, because every bench simulates at least the
ring) and twice that (0.36 s/ns) for a top cell of roughly 300 extracted devices.

## Transient time of one sign-off run

Each transient window is 100 ns plus 12 periods of half the expected f (architecture, section 5),
that is 100 ns + 24/f. A range that meets the specification spans roughly 120 to 900 MHz over its
nine steps; with the steps spaced evenly in log f, the mean of 24/f is 89.5 ns, so a tune step
takes 190 ns on average.

| bench | transients | window each | transient time |
|---|---|---|---|
| tune | 27 points × 9 steps = 243 | 190 ns (mean) | 46.0 us |
| ends (fmin_mc, fmax_mc) | 40 samples × 2 ends = 80 | 300 ns at 120 MHz, 127 ns at 900 MHz | 17.1 us |
| startup | 27 × 2 ends = 54 | 200 ns (the 100 ns row and as much again) | 10.8 us |
| duty | 27 × 2 targets × 4 search runs = 216 | 150 ns plus 40 periods: 350 ns at 200 MHz, 230 ns at 500 MHz | 62.6 us |
| push | 3 | 190 ns | 0.6 us |
| noise | one .noise run | AC, seconds | — |
| pn | one trnoise run | capped at 25 CPU min by the plan | — |
| total transient | 596 | | 137.1 us |

## Budgets recomputed

| what | plan | at 0.18 s/ns (ring alone) | at 0.36 s/ns (top cell estimate) |
|---|---|---|---|
| VCO sign-off run, transients | ≤ 90 CPU min | 411 CPU min | 823 CPU min |
| pn | ≤ 25 CPU min | 25 CPU min | 25 CPU min |
| fault tail_quarter (fmax_mc: 40 fast-end runs of 127 ns) | ≤ 15 CPU min | 15 CPU min | 30 CPU min |
| one sign-off run with its faults | — | 451 CPU min | 878 CPU min |
| `.ci/run` on 2 cores | ≤ 60 min (limit 120) | about 226 min | about 439 min |

At the measured rate the plan's benches do not fit. Even with the ring alone as the whole cost,
one sign-off run takes about 226 minutes on 2 cores, 3.8 times the 60-minute target and 1.9 times
the 120-minute limit of CI. The tables, the report and the other studies are not in these
figures, and Release 3's biased variant would add to them.

The biggest items are the duty search (46 % of the transient time) and the tune windows (34 %).
What would bring the run back, each still to be shown on the extracted netlist:

- Read the duty search's start from the same point's tune curve, so each target takes one or
  two runs instead of four: duty falls from 62.6 us to about 16 to 31 us.
- Run the nine tune steps as one transient with a vctrl staircase, each step given a short
  settle (about 30 ns) and its 12 periods, instead of nine runs each with its own 100 ns start:
  tune falls from 46.0 us to about 32 us.
- A coarser step where the period is long. At 100 MHz, 20 ps is 500 points a period.
- A reduced RC network from the extraction, if the frequencies stay within the 0.33 % the plan
  accepted for the 20 ps step.

Together the first two bring the transient time to 77 to 92 us, which is still 231 to 276 CPU
min at the ring-alone rate, 116 to 138 minutes on 2 cores. The benches issue must therefore also choose
the windows per point more tightly than 100 ns plus 12 periods, or the CI budget must be
revisited. This stands in `signoff/pending` as regora:budget:ci_time.

## CI today

`.ci/run` runs no bench of the specification yet. Its time on 2 cores is recorded with the
command that ran it in the document CI time.
