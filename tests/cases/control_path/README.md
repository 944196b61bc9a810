# Cases of the control-path study's benches

Netlists written for tests/test_study_control_path.py, each a fault that the bench writer must
refuse: `ring_ports.spice` (the ring without its vbn5 port), `ring_four.spice` (four dcells),
`ctrl_no_servo.spice` (ctrl without MS). `truncated.dat` (ends at 2 ns), `garbled.dat` (a letter in a
value) and `short_row.dat` (a row of three fields) are wrdata files for the reader.
