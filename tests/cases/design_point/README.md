# Cases for tests/test_study_design_point.py

Hand-written wrdata files in the form the study's deck writes (`set wr_singlescale`; rows of
t (s), v(op1) (V), v(on1) (V), i(vdd) (A)). The synthetic waveforms of that test are made in
the test itself (function `wave`), not stored here.

| file | what it is | the study must |
|---|---|---|
| good_dead.dat | 8 rows, 0 to 60 ns, unequal steps; v(op1) − v(on1) stays at +0.01 V to +0.03 V; i(vdd) −100 uA to 45 ns, −300 uA from 50 ns | read it: dead, 0 cycles, supply current 225 uA (time mean from 40 ns to 60 ns), v(op1) 0.60 V to 0.62 V |
| empty.dat | no rows | raise |
| three_columns.dat | good_dead.dat without the i(vdd) column | raise |
| six_columns.dat | good_dead.dat as wrdata writes it without wr_singlescale (t before every vector) | raise |
| truncated_row.dat | good_dead.dat with its last row cut after v(op1) | raise |
| ends_before_settle.dat | the first 4 rows of good_dead.dat (0 to 30 ns, before the 40 ns settle time) | raise |
| nan_field.dat | good_dead.dat with i(vdd) = nan at 45 ns | raise |
| text_row.dat | good_dead.dat with the 45 ns row replaced by an ngspice error line | raise |
| time_backwards.dat | good_dead.dat with the 45 ns row at 35 ns (time falls) | raise |
| header_row.dat | good_dead.dat under a row of vector names (wr_vecnames) | raise |
| blank_row.dat | good_dead.dat with an empty row after 40 ns | raise |
