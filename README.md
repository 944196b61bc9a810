# Regora

Regora sizes, draws and signs off differential ring VCOs on IHP SG13G2 at 1.2 V. A designer gives
a frequency range and a current budget; Regora returns a sized schematic, a layout, a signed-off
extracted block, its views and a datasheet. The plan is the project's architecture document; what
is built so far is listed under "State" below, and everything else stands in `signoff/pending`.

## The two commands

    make          # the main job on the default design: set-up, tables, annotate, netlist, GDS, sign-off
    make test     # the tests: pytest, then the sign-off run; .ci/run calls this

Both set up everything they use: `make` creates `.venv` with Python 3.11 and the pinned packages of
pyproject.toml. `.ci/run` also installs the system packages it needs with apt-get and runs with an
empty HOME.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). `make` ends with
  `signoff run signoff/vco.toml`, and its last line is signoff's. Only a last line
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
  `signoff/pending`; it is not a sign-off.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (models, xschem symbols, KLayout and Magic
  technology).
- ngspice 45, xschem, KLayout 0.30, Magic and Netgen (signoff runs KLayout, Magic and Netgen).
- Python 3.11 (`python3.11`), for `.venv`.

## Steps one by one

    make tables                                    # device tables per corner -> build/tables (regora tables)
    .venv/bin/regora size specs/vco.yaml           # the sizer: specs/vco.yaml -> designs/vco.yaml (make size)
    .venv/bin/regora model designs/vco.yaml        # the ring model through the control path's front end
    .venv/bin/regora annotate designs/vco.yaml     # sizes into xschem/dcell.sch and ctrl.sch
    make netlist                                   # xschem -> netlist/dcell.spice, ring.spice, ctrl.spice (committed)
    .venv/bin/regora netlist designs/NAME.yaml     # the same cells from jinja2 templates -> netlist/NAME/
    make gds                                       # klayout.db -> build/gds/dcell.gds, ring.gds
    signoff run signoff/vco.toml                   # drc, lvs, pex, spec, faults
    make lvs-klayout CELL=ring                     # the kit's KLayout LVS deck, failing on a mismatch

A spec (`specs/NAME.yaml`) gives the frequency range (`f_lo_mhz`, `f_hi_mhz`) and the budget for the
supply current at fmax (`idd_max_ma`), with `name`, `kit: ihp-sg13g2`, `vdd: 1.2` and optionally
`area_max_um2`. `regora size` searches the ring's and the control path's sizes with optuna's TPE
sampler (400 trials, seed 1 unless `--trials` and `--seed` say otherwise), judges each trial by the
ring model at the search's eleven pairings over nine steps of vctrl, trims the kept trial's offset
MO until the loads carry at least 5 % of the tail current at vctrl_lo (Sizer, section "The slow
end's floor"), and writes `designs/NAME.yaml` (or `--out`) with the sizes, the range, the model's f
at every pairing and the run that made it, with the sign-off files of the spec, `signoff/NAME.toml`
and `signoff/NAME.limits.toml`. A spec that no trial meets, or no met trial that its trim brings to
that floor, stops with exit 2 and the figures the nearest trial reached, and writes nothing.

Another spec goes through the whole flow with `make SPEC=specs/NAME.yaml`: it is sized into
`designs/NAME.yaml`, netlisted by the writer into `netlist/NAME/`, drawn into `build/NAME/gds/` and
signed off by `signoff run signoff/NAME.toml` against its own limits. The locked
`signoff/vco.limits.toml` is never overwritten. `specs/wide.yaml` (100 to 800 MHz at 1.0 mA) is not
met by the sizer yet (`regora:search:wide`).

`designs/vco.yaml` is the single source of every size, the longest end dummy gate
(`dummies.l_max`) and the control path's resistor and capacitor included. Bad input (a missing file, an unknown key,
a size below the kit's minimum of W 0.15 um and L 0.13 um, an rppd narrower than 0.5 um) stops a step with one line naming the
file and the field, exit 2, and nothing written.

## Layout

    layout/primitives/   tech.py (layers, rules), mos.py, guard_ring.py, via.py, pin.py
    layout/cells/        dcell.py, ring.py
    checks/geometry.py   every tech.py constant drawn at exactly its value (run by make test)
    checks/parity.py     the ring's loop sign from netlist/ring.spice: must be -1 (run by make test)
    checks/klayout_lvs.py  the kit's KLayout LVS deck in deep mode, judged on its exit code and log
    checks/netcap.py     wiring capacitance per net of an extracted netlist

Every device is drawn by `layout/primitives/mos.py`: fingers with contacts and Metal1 straps, a
shorted dummy gate at each end of each row. No kit PCell and no kit cell is used.

## State

Built: the device tables of sg13_lv_nmos and sg13_lv_pmos at the five cornerMOSlv corners with
their lookups at finger widths from 0.15 to 4 um, L from 0.13 to 2 um and any finger count
(`regora tables`, `src/regora/tables.py`, with sliced lookups); the ring model on those tables,
which gives f by the RC and the current-starved forms taken over the oscillation, the swing, the
loop gain (dead below 1/cos 36°) and the supply current, with the control path's front end from
vctrl to vg (`regora model`, `src/regora/model.py`, `src/regora/frontend.py`), held to 24
generated design points it was never fitted on (its aim of nine in ten within 15 % is missed,
`regora:model:accuracy`); the sizer (`regora size`, `src/regora/search.py`), which turns a spec's frequency range and current
budget into a design point by an optuna search over the model and writes the spec's own sign-off
files, with the wiring of a ring node
fitted on extracted rings (`src/regora/wiring.py`) and the reference's measured spread applied
(`src/regora/reference.py`), and which sized the present `designs/vco.yaml` from `specs/vco.yaml`;
the netlist writer (`regora netlist`, `src/regora/netlist.py`), whose jinja2 templates give
dcell, ring, ctrl and the tune bench's wrapper with xschem's names;
the control path `ctrl` (xschem drawing, annotation and netlist; no layout yet),
which turns vctrl into the load gate voltage vg and holds the enable, and its schematic study with
the ring over PVT, the resistor corners and mismatch; the delay cell `dcell` and the five-cell
`ring` (xschem drawings, annotation, netlists, layouts), both signed off for drc, lvs and pex by
`signoff run signoff/vco.toml` and matched by the kit's KLayout LVS deck; the ring's loop parity
test; the faults poly_spacing (caught by signoff's drc), ring_open and outputs_shorted (caught by
its lvs), and drop_2n (caught by the model's hand-calculated test, which signoff's faults check
runs). Every layout rule constant is drawn at exactly its value in dcell or ring but V1.b, which
no cell draws yet (regora:layout:V1_S in `signoff/pending`). The verdict is SIGNOFF OPEN: the
specification's rows need the top cell and its benches (Release 2) and stand in `signoff/pending`
with their reasons, as do the rest of Release 1 and Release 3.

Docs: `doc/tables.md` (the device tables, their checks against ngspice, how they scale with
finger width), `doc/model.md` (the ring model, its forms and constants, and its errors against
the generated design points, the control-path study and the extracted ring), `doc/search.md` (the sizer, its conditions and its run on specs/vco.yaml),
`doc/design-point.md` (the sized design point in schematic simulation, and the hand-picked candidate G beside it),
`doc/netlist.md` (the netlist writer, the tune bench's wrapper and the sign-off files per spec),
`doc/control-path.md` (the control path, its sizes and its study), `doc/layout.md` (the
generators and their results), `doc/design_review.rst` (every review finding
with its severity, its fix and what covers it), `doc/budget.md` (the simulation budget from the
measured extracted rate), `doc/ci.md` (the time of .ci/run).

Studies (not gating CI): `studies/tables` (the tables against single-device ngspice runs, and
their plots), `studies/design_point` (ring candidates at five PVT points),
`studies/layout_sweep` (the generator at six more design points through signoff drc, lvs, pex),
`studies/bias_tempco` (a plain beta multiplier over PVT and on VDD ramps), `studies/rule_draw`
(layout rule constants cut one at a time, and what catches each cut), `studies/ring_extracted`
(the extracted ring at three PVT points, and the cost of an extracted transient),
`studies/model_check` (the first model against candidate G's schematic and extracted ring),
`studies/model_truth` (the generated design points, their ground truth in ngspice, the model
beside them, its fit and its speed), `studies/front_end` (ctrl alone in DC against the model's
front end), `studies/control_path` (the ring with ctrl at the 27 points, the resistor
pairings, the skewed corners, mismatch, the OTA's loop and the enable).
