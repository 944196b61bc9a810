# Cases for tests/test_measure.py

Hand-written wrdata files in the form ngspice writes with `set wr_singlescale`: rows of t (s),
v(outp) (V), v(outn) (V) and i(vdd) (A). The synthetic waveforms of the test are made in the
test itself.

| file | what it is | read_wrdata must |
|---|---|---|
| good.dat | 5 rows, 0 to 2 ns on 0.5 ns steps | read it, also with a stop time of 2 ns |
| empty.dat | no bytes | raise |
| garbled.dat | good.dat with the 1 ns row replaced by an ngspice error line | raise |
| short_row.dat | good.dat with its last row cut after v(outn) | raise |
| nonfinite.dat | good.dat with i(vdd) = nan at 1.5 ns | raise |
| time_not_rising.dat | good.dat with the 1.5 ns row at 0.9 ns | raise |
| blank_row.dat | good.dat with an empty line after 1 ns | raise |
| truncated.dat | the first 3 rows of good.dat (0 to 1 ns), read with a stop time of 2 ns | raise |
