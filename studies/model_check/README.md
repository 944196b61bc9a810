# Model check

This study puts the ring model (`src/regora/model.py`) beside ngspice for a design point. It runs
netlist/ring.spice at the five deciding PVT points and at vctrl_lo, the middle of the range and
vctrl_hi in the testbench of the extracted ring study, and compares f, the ring current and the
swing with the model's (no wiring, as the schematic has none). It then holds the model's balance
to ngspice's operating point of the ring, and its stage gain and node capacitance to AC runs of
two dcells at the model's balance. Where studies/ring_extracted has left its results in
build/runs/ring_extracted/table/, the model with the wiring term is put beside the extracted
ring as well. Nothing here is signed off, and no bar is set on the errors.

    PDK_ROOT=/opt/pdk .venv/bin/python studies/model_check/run.py [--design FILE] [--job NAME]

Output goes to build/runs/model_check/JOB/: one folder a run, table.md and results.json. The
benches `ring_op_body` and `stage_body` are the ones tests/test_model.py uses. The tables and
what they show are in Ring model, section "Against the ring in simulation".
