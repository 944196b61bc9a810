# Model check

This study puts the ring model (`src/regora/model.py`) beside ngspice for a design point whose
loads sit on the load-gate voltage, by default candidate G (tests/cases/model/candidate_g.yaml).
It writes the design's schematic ring (`schematic`: the ring and dcell as netlist/ring.spice drew
them before the control path, with the pair's end dummies) into the run folder, runs it at the
five deciding PVT points and at vctrl_lo, the middle of the range and vctrl_hi in the testbench
of the extracted ring study, and compares f, the ring current and the swing with the model's (no
wiring, as the schematic has none). It then holds the model's balance to ngspice's operating
point of the ring, and its stage gain and node capacitance to AC runs of two dcells at the
model's balance. Where studies/ring_extracted has left its results in
build/runs/ring_extracted/table/, the model with the wiring term is put beside the extracted
ring as well, but only when that ring has its load gates on vctrl. A ring laid out since the
control path (ports vg and vbn5) is named in the output and left out. Nothing here is signed
off, and no bar is set on the errors.

    PDK_ROOT=/opt/pdk .venv/bin/python studies/model_check/run.py [--design FILE] [--job NAME]

A design point with a ctrl section (designs/vco.yaml) stops the study with one line before
anything runs.

Output goes to build/runs/model_check/JOB/: one folder a run, table.md and results.json. The
benches `ring_op_body` and `stage_body` are the ones tests/test_model.py uses. The tables and
what they show are in Ring model, section "Against the ring in simulation".
