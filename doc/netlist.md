# Netlists and sign-off per spec

Every design point can be netlisted without xschem. `regora netlist designs/NAME.yaml` renders
dcell, ring and ctrl from jinja2 templates in `src/regora/templates/` into `netlist/NAME/` (or
`--out`). The templates hold the connectivity of the drawings with xschem's instance and net names,
and the sizes come from the design file in the form that `regora annotate` writes into the
drawings, so the two netlists of one design agree device by device. The default design keeps its
xschem netlists in `netlist/` as the LVS reference, and any other design uses the writer's.

| template | renders | notes |
|---|---|---|
| dcell.spice.j2 | `.subckt dcell` | pair, loads, tail and the pair's end dummies MD1 and MD2 |
| ring.spice.j2 | `.subckt ring` and dcell | five cells, cell 5 on vbn5, dcell after the ring as xschem writes it |
| ctrl.spice.j2 | `.subckt ctrl` | OTA, servo, rppd R1, mirrors, replica and the enable |
| tune.spice.j2 | the tune bench's wrapper | ring and ctrl at one step of the control range |
| limits.toml.j2, signoff.toml.j2 | sign-off files | see below |

A design with diode loads is refused, because dcell's drawing has none (`regora:search:diode`).

## Checks

`tests/test_netlist.py` compares the writer's netlists of designs/vco.yaml with `netlist/*.spice`
by instance, nets, model and w, l and ng, and fails on any difference. A design file with one size
changed (pair width, load fingers, R1 length, replica length) fails it at exactly the instances of
that group, and so do swapped gate nets and a missing device in either file. A garbled size or a
subcircuit without `.ends` stops the comparison with the file and line.

An `m=` on a subcircuit of the project's own is never written, because ngspice can drop it
silently, and instances are repeated instead. The same test file scans every netlist the project
draws or writes for one: the committed SPICE files outside `tests/` (whose cases are inputs to
other checks, many of them garbled on purpose), the writer's cells of every design file, the tune
wrapper, and the decks of the control-path study and of the model's ground truth. Kit devices keep
xschem's `m=1`. Its own cases (`tests/cases/netlist/`) hold an `m=2` on dcell, an `M=1` on a
continuation line, an `m = 2` with spaces (which ngspice reads as `m=2`, and which the scan missed
until the reading took the spaces out) and kit devices with `m=`, and only the last passes.

## The tune bench's wrapper

`netlist.bench()` writes a plain ngspice deck of the ring and ctrl at one of the nine steps from
vctrl_lo to vctrl_hi, at a corner, supply and temperature and an rppd corner. It feeds the tails
from an ideal reference into a diode of the tail's size, releases en at 20 ns, and loads every
ring node with the design file's wiring term (`sized.wiring_ff`). The targets come from the
design file too: the model's f at that pairing and step, and the duty frequencies f_lo and f_hi,
stand in the deck's header. This is the deck that the 20-case report will simulate.

At tt 1.2 V 27 °C and vctrl_hi (0.38 V) of designs/vco.yaml the wrapper gives 908.4 MHz in a
200 ns run, and the control-path study's own deck, built from xschem's netlists with the same
wiring, gives the same 908.4 MHz (`test_bench_against_the_control_path_study`, held to 0.5 %). The
model had predicted 949.5 MHz there.

## Sign-off files per spec

`regora size specs/NAME.yaml` also writes `signoff/NAME.limits.toml` and `signoff/NAME.toml`
(into `--signoff DIR` when given), after the design file and only when a trial met the spec. The
limits file carries the rows, corners, `at` points and sample counts of the locked specification
with the spec's own figures:

| row | bound |
|---|---|
| fmin, fmin_mc | max f_lo |
| fmax, fmax_mc | min f_hi |
| idd_fmax | max idd_max_ma |
| duty_F, duty_fF for F = f_lo and f_hi | 40 to 60 %, and F within 2 % |
| area | max area_max_um2 (12000 um² unless the spec gives it) |
| alive, monotonic, startup, pn, noise_match, pushing | as locked |

A fractional frequency names its rows with p for the point (duty_250p5). The pn and pushing rows
stay at 400 MHz, as the specification gives them. NAME.toml includes the limits, points at
`build/NAME/gds/{cell}.gds` and `netlist/NAME/{cell}.spice`, names the configuration vco-NAME (a
variant of the vco block, so that its open rows can stand in `signoff/pending` under the locked
vco rows), and plants the same four faults, built with `make SPEC=specs/NAME.yaml gds`.

For the default spec the files keep their places: `signoff/vco.toml` points at `build/gds/` and
`netlist/`, and is written by `regora size specs/vco.yaml` byte for byte as committed. The locked
`signoff/vco.limits.toml` is never overwritten. A file whose first line does not say that
`regora size` wrote it is kept when it holds the same rows (limits) or the same text, and
otherwise the sizer stops with exit 2 before its search, naming the first row that differs. Tests
hold the limits written for specs/vco.yaml equal to the locked file row by row, and check the
wide spec's limits (100, 800 and 1.0) from the writer directly, since the sizer does not meet
that spec (below).

`make SPEC=specs/NAME.yaml` sizes the spec into designs/NAME.yaml, writes its netlists with the
writer, draws its GDS and runs `signoff run signoff/NAME.toml`, whose last line ends the make.
`make annotate` refuses any spec but the default, because the drawings hold the default design.
The spec rows of every such configuration stand in `signoff/pending` as `vco-*:spec:*` until the
benches exist (Release 2).

On tests/cases/specs/easy.yaml (300 to 400 MHz at 3.0 mA), `make SPEC=tests/cases/specs/easy.yaml`
in a fresh clone at 6abc7b7 sized the spec (171 of 400 trials met, trial 380, 1.005 mA at fmax),
wrote signoff/easy.toml and easy.limits.toml, netlisted the three cells into netlist/easy/, drew
build/easy/gds/ and ran the sign-off: lock, drc, lvs, pex and the four faults passed, dcell was
155.1 um² and ring 914.42 um², and the spec rows failed for want of benches, so the run ended in
SIGNOFF FAIL. With the `vco-*:spec:*` row in the pending list the same sign-off ended in SIGNOFF
OPEN. None of this design's files is committed.

## specs/wide.yaml

The wide spec asks for 100 to 800 MHz at 1.0 mA. `make SPEC=specs/wide.yaml` on a fresh clone at
6abc7b7 stopped at the sizer with exit 2, and no sign-off file was written:

    regora size: specs/wide.yaml: no trial met the specification; nearest (trial 360): fast end
    492.8 MHz at wcs_ss_1.08V_125C, want at least 880.0; the change of mode at tt at 171.6 MHz
    (vctrl 0.210 V), want at least 440

Longer searches did not meet it either. Each row below is `regora size SPEC --trials N --seed S`
with the spec then in tests/cases/specs, and search.py and the model as they are in 6abc7b7.

| trials | seed | what the nearest trial missed |
|---|---|---|
| 2000 | 1 | fast end 661.5 MHz at res_wcs ss 1.08 V 125 °C; change of mode at tt 241.9 MHz; 1.003 mA |
| 2000 | 2 | fast end 418.0 MHz at res_wcs ss 1.08 V 125 °C; change of mode at tt 277.1 MHz |
| 2000 | 3 | fast end 751.3 MHz at ff 1.32 V 125 °C; slow end 90.8 MHz at ss 1.08 V −40 °C; change of mode at tt 250.4 MHz; 1.005 mA |
| 400 | 1 to 6 | fast end 336.7 to 649.7 MHz; change of mode at tt 91.0 to 223.4 MHz at five of the six |

The fast end at 880 MHz (800 MHz with the search's 10 % margin) and the change of mode at tt at
440 MHz or more were missed together in every nearest trial. Runs on other specs beside it show
that the budget is not what binds (400 trials, seed 1 unless stated):

| spec | nearest |
|---|---|
| 100 to 800 MHz at 3.0 mA | fast end 589.2 MHz, change of mode 246.0 MHz |
| 100 to 800 MHz at 10 mA, seeds 1 and 2 | fast end 589.2 and 379.0 MHz |
| 200 to 800 MHz at 1.0 mA | fast end 567.5 MHz, change of mode 304.5 MHz |
| 200 to 800 MHz at 3.0 mA, seeds 1 and 2 | fast end 776.2 MHz (ff 125 °C) and 808.3 MHz (res_wcs) |
| 100 to 500 MHz at 1.0 mA | fast end 471.7 MHz against 550, change of mode 169.4 MHz |
| 100 to 600 MHz at 1.0 mA | fast end 533.8 MHz against 660, change of mode 198.7 MHz |

A copy of the sizer with the loads' share of the tail current at vctrl_hi drawn up to 4 in place of
1.2 did not help (seeds 1 and 2, fast end 296.4 and 419.1 MHz). The tail current is drawn up to
150 uA a cell, which is why a larger budget gains little. A slow end of at most 90 MHz at every
pairing and a fast end of at least 880 MHz at every pairing ask for 9.8 times in f between the
highest slow end and the lowest fast end, with the change of mode held above 440 MHz at tt. In the
model designs/vco.yaml spans 3.8 times (152.4 MHz at its slow end at ss 1.08 V −40 °C against
577.0 MHz at its fast end at res_wcs with ss 1.08 V 125 °C). The search over this ring and control
path does not reach the wide spec, and `regora:search:wide` in `signoff/pending` holds the row with
these figures.
