# Test inputs of tests/test_study_rule_draw.py

Each file is the whole output of `signoff run signoff/vco.toml --only drc,lvs` on the two cells
dcell and ring, copied from a run.

| file | run |
|---|---|
| pass.txt | the tree at db139f7 with build/gds from `make gds` |
| error.txt | the same with build/gds/ring.gds moved away, so both checks report ERROR |
| lvs_fail.txt | a copy whose schematic has the pair at L 0.6 um and whose layout draws it at 0.65 um |
| drc_fail.txt | a copy with tests/faults/poly_spacing.patch applied and `make gds` run again |
