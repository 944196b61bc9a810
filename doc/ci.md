# CI time

`.ci/run` installs what the tests use and runs `make test`: the device tables (`regora tables`,
three ngspice runs for each of ten devices and corners), pytest (1422 tests: the tables against
ngspice at finger widths, lengths and finger counts, sliced lookups against full ones, the ring
model against hand calculations, ngspice DC, operating-point and AC runs and the generated check
set's fixture, two of whose points are simulated again, the control path's front end and its supply
current against DC runs of ctrl, the wiring fit and the reference spread against their tables, the
sizer's conditions on made-up predictions, the slow end's floor and the trim of MO (with the floor's
figure against ngspice's DC run of ctrl), its bad input, its determinism, numpy's loops fixed by
importing regora first, and one search of 400 trials that must write designs/vco.yaml and
signoff/vco.toml byte for byte, the sign-off files per spec against the locked limits, the netlist
writer against xschem's netlists device by device, the scan for m= on the project's own subcircuits,
the tune bench's wrapper against the control-path study's deck in ngspice, the measurement against
synthetic waveforms (a common-mode orbit among them) and ngspice's own meas, the extracted ring's
runs at both ends as a committed fixture, design point loader with the control path's section,
annotation and netlists of dcell, ring and ctrl, layout inputs, the layout rule constants against
the built GDS, the ring's loop parity, the KLayout LVS check's own cases, the studies' measures with
their ngspice comparisons, the control-path study's loop gain at two breaks and its seeds), then
`signoff run signoff/vco.toml` (lock, drc, lvs, pex of dcell and ring, the spec rows, the faults
poly_spacing, ring_open, outputs_shorted and drop_2n), then the kit's KLayout LVS deck on dcell and
ring.

| run | cores (nproc) | wall time of .ci/run | of it, pytest | verdict |
|---|---|---|---|---|
| fresh clone of main at 86e57ad, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26, on an AMD EPYC | 2 | 808 s (make test 808 s) | 358.3 s | 1422 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; dcell 129.1 um², ring 777.48 um²; MO trimmed to 0.9 um |
| fresh clone of main at 3be2bd7, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26, on an AMD EPYC | 2 | 779 s (make test 779 s) | 326.6 s | 1422 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; dcell 129.1 um², ring 777.48 um²; MO trimmed to 0.9 um |
| fresh clone of main at 13e9e4b, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26, on the Xeon | 2 | 1235 s (make test 1234 s) | 549.7 s | 1394 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; the sized design point |
| fresh clone of main at 17959dc, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26, on an Intel Xeon at 2.00 GHz with AVX-512 | 2 | 1231 s (make test 1230 s) | 516.3 s | 1393 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; the sized design point |
| fresh clone of main at f080f2f, the same command and machine, 2026-12-26 | 2 | 1130 s, exit 2 | 500.5 s | 1 failed (test_default_design_is_the_sizers: numpy's AVX-512 loops sent seed 1 to another design, 1.181 mA; Sizer, section "The same file on another machine"), 1390 passed, 4 listed misses; make stopped before sign-off |
| fresh clone of main at ec83a52, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26 | 2 | 713 s (make test 713 s) | 282.5 s | 1344 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; the sized design point |
| fresh clone of main at 65881ce, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26 | 2 | make test 922 s (the whole .ci/run was not timed) | 361.0 s | 1280 passed, 4 listed misses (V1_S, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring; the sized design point |
| fresh clone of main at b536ecd, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26 | 2 | 770 s (make test 769 s) | 285.0 s | 1096 passed, 7 listed misses (V1_S, dummies_l_max, candidate G's flat steps at ss 1.08 V −40 °C); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring |
| fresh clone of main at 463343d, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 789 s (make test 789 s) | 261.1 s | 903 passed, 10 listed misses (V1_S, dummies_l_max, flat_steps); SIGNOFF OPEN, only pending rows failing, faults 4 of 4; KLayout LVS match on dcell and ring |
| fresh clone of main at 0dc7777, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 522 s (make test 521 s) | 174.2 s | 800 passed, 7 listed misses (V1_S, flat_steps); SIGNOFF OPEN, only pending rows failing, faults 4 of 4 with drop_2n; KLayout LVS match on dcell and ring |
| fresh clone of main at 3bc064e, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 329 s | 110.4 s | 751 passed, 3 listed misses (V1_S); SIGNOFF OPEN, only pending rows failing; KLayout LVS match on dcell and ring |
| fresh clone of main at 9bf8615, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 194 s | 70.4 s | 509 passed, 11 listed misses (V1_S, finger_width); SIGNOFF OPEN, only pending rows failing; KLayout LVS match on dcell and ring |
| fresh clone of main at c7b7c38, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 135 s | 71.0 s | 446 passed, 3 listed misses (V1_S); SIGNOFF OPEN, only pending rows failing; KLayout LVS match on dcell and ring |
| fresh clone of main at df57085, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 73 s | 20.3 s | 288 passed, 1 listed miss (V1_S); SIGNOFF OPEN, only pending rows failing |
| fresh clone of main at 28533d7, `env HOME=EMPTY_DIR CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 | 2 | 74 s | 14.2 s | 159 passed; SIGNOFF OPEN, only pending rows failing |
| fresh clone at 23fd9b8, the same command without taskset, 2026-12-25 | 8 | 46 s | 3.2 s (48 tests then) | SIGNOFF OPEN |

EMPTY_DIR is a new empty folder, so pip downloads every package (no cache) into .venv. The
machine already had the EDA tools, the kit and python3.11; apt-get ran nothing. The limit is
120 min; the plan's budget is 60 min on 2 cores (architecture, section 12). The sign-off run
will grow by the benches of Release 2. At the extracted rate measured on the ring they do not fit
(Simulation budget; signoff/pending: regora:budget:ci_time).

The runs of 2026-12-26 at f080f2f, 17959dc and 13e9e4b ran on another machine than the earlier rows,
an Intel Xeon at 2.00 GHz, where the same work took about 1.7 times as long (1231 s against 713 s
at ec83a52), inside both the limit and the budget.

## Sizer

The plan gives the sizer 60 s for 400 trials on one core. The benchmark is the command itself,
pinned to a core: `taskset -c N .venv/bin/regora size specs/vco.yaml --out build/runs/search/bench_qN.yaml`.
At 44261a6, with nothing else running, it took 58.5 s of wall time on core 2 and 73.5 s on core 3
(57.3 and 72.2 s user), and both wrote designs/vco.yaml byte for byte. Beside other jobs it took
61 to 72 s on cores 0, 1, 5 and 7 (Sizer, section "Speed"). On the Xeon at e85a991 it took
87.2 s on core 6 beside a CI run. The budget is missed on the slower cores and on the Xeon
(`regora:budget:search`). In CI the search runs once inside pytest, in the test that holds
designs/vco.yaml to its output.
