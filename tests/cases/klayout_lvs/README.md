# Test inputs of tests/test_klayout_lvs.py

The logs are the kit deck's own log files (the one run_lvs.py names after the GDS), cut down to
the logger's header line and the lines from the alignment step to the end.

| file | what it is | made by |
|---|---|---|
| match.log | dcell against a netlist that holds the input pair's end dummies (as netlist/dcell.spice now does with MD1 and MD2); ends in `INFO : Congratulations! Netlists match.` and the run time line | copied from a run of `python -m checks.klayout_lvs dcell` with `--netlist` pointing at that netlist |
| mismatch.log | dcell against netlist/dcell.spice as it was before MD1 and MD2 were drawn; ends in `ERROR : Netlists don't match` and the run time line | copied from build/lvs_klayout/dcell/ after `python -m checks.klayout_lvs dcell` |
| crash.log | header and last four lines of the log of a run whose netlist holds a two-node rppd line; the deck's reader raises, the log stops after `deep  mode is enabled.` and run_lvs.py exits 1 | copied from a run of run_lvs.py on build/gds/dcell.gds with that netlist |

The truncated, headerless and two-verdict logs are cut from these files inside the test, under
tmp_path. The test also writes its own netlists there from netlist/dcell.spice and
netlist/ring.spice: a dcell without the pair dummies, dcells with XMN1 one 5 nm grid step wider,
XMP1 one step longer and XMD1 one step longer or wider, and a ring whose cell 5 has its tail gate
on vbn instead of vbn5. Each of these must fail against build/gds.

The logs come from the dcell of the earlier design point, which had diode loads. The test reads
only their form and verdict, so they were kept.

One run of the deck takes about 4 to 5 s wall on a shared machine (`python -m checks.klayout_lvs
dcell`, 4.0 to 4.7 s over three runs; ring 3.9 to 5.3 s). The six real runs of the test take
about 30 s together (`.venv/bin/python -m pytest -q tests/test_klayout_lvs.py`, 30.4 s).
