# Cases for tests/test_study_ring_extracted.py

Small netlists in the form that `signoff extract` and xschem write, and ngspice log tails in the
form of the bench's `rusage` output. All are written for the test.

| file | what it is | the study must |
|---|---|---|
| small.spice | a flat `.subckt ring` with the bench's ports, 2 kit devices (one on a `+` line), 3 resistors, 2 capacitors | count 2, 3, 2 |
| hierarchical.spice | a ring of two `cell` instances, each with one kit device and one capacitor | count 2, 0, 2 |
| empty.spice | no lines | raise (no `.subckt ring`) |
| no_ring.spice | a kit device in `.subckt dcell` only | raise (no `.subckt ring`) |
| no_ends.spice | small.spice cut after its first resistor | raise (no `.ends`) |
| port_order.spice | `.subckt ring outn outp ...` | raise (ports) |
| no_devices.spice | a ring of one resistor and one capacitor | raise (no kit device) |
| unknown_cell.spice | the ring calls `dcell`, which is not defined | raise |
| rusage_one.log | one "Total analysis time" line, 3.58886 s | read 3.58886 s |
| rusage_none.log | no such line | raise |
| rusage_two.log | two such lines | raise |
| rusage_garbled.log | the value 3.58.86 | raise |
| rusage_zero.log | the value 0 | raise |
