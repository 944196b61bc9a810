# Cases for tests/test_parity.py

Small ring netlists written for the test, each built around the five-cell ring of the project
(links 1-2 crossed, 2-3 straight, 3-4 crossed, 4-5 straight, 5-1 crossed) and the dcell of an
earlier design point, with its load gates on vctrl and the diode loads MP3, MP4. The check reads
only inp, inn, outp and outn of a cell, so the cases stand for the ring with its vg and vbn5 ports
as well. A cell that does not invert has inp on the gate of MN1, whose drain is outn. The
inverting cell (dcell_inv) has MN1 from inp to outp and MN2 from inn to outn. Exit is the code of
`python -m checks.parity FILE`.

| file | what it is | exit |
|---|---|---|
| formats.spice | the ring in upper case, with `+` lines, a comment between them, `;` and `$` comments, `{}` and `''` expressions, M devices | 0 |
| shuffled.spice | the ring with instances xa to xe listed out of loop order | 0 |
| mixed.spice | four dcell and one dcell_inv (x4), five straight links | 0 |
| inv_straight.spice | five dcell_inv, five straight links | 0 |
| inv_two_crossed.spice | five dcell_inv, links 5-1 and 2-3 crossed | 0 |
| latch.spice | five dcell, links 1-2 straight, 2-3 crossed, 3-4 straight, 4-5 crossed, 5-1 straight | 1 |
| inverting_dcell.spice | the ring with dcell redrawn as an inverting cell | 1 |
| inv_one_crossed.spice | five dcell_inv, link 5-1 crossed | 1 |
| open_link.spice | x3 inp on net n2q, which no cell drives | 1 |
| shared_input.spice | x2 outp on both inputs of x3 | 1 |
| two_drivers.spice | x3 outputs on n1p and n1n beside x1 | 1 |
| delay_line.spice | five cells from ports inp and inn to outp and outn | 1 |
| fan_out.spice | a sixth dcell (x6) on outp and outn | 1 |
| split_pair.spice | x3 inp from x2 and inn from x1 | 1 |
| two_loops.spice | x1 and x2 in one loop, x3 to x5 in another | 1 |
| cell_same_output.spice | dcell with MN1 and MN2 both on outn | 1 |
| cell_idle_input.spice | dcell with MN2's drain on an inner net | 1 |
| cell_both_outputs.spice | dcell with a second transistor from inp to outp | 1 |
| cell_follower.spice | dcell with MN1 as a source follower onto outn | 1 |
| no_ends.spice | dcell with no `.ends` | 2 |
| no_dcell.spice | the ring with no dcell `.subckt` | 2 |
| bad_line.spice | x4 without its leading x | 2 |
| short_transistor.spice | MN2 with three nodes | 2 |
| pin_count.spice | x3 with seven nodes | 2 |
| include_card.spice | dcell taken from `.include` | 2 |
| ends_mismatch.spice | dcell closed by `.ends ring` | 2 |
| two_tops.spice | the ring beside an uncalled `.subckt spare` | 2, and 0 with `--top ring` |
| leading_plus.spice | a `+` line with no line before it | 2 |
| comments_only.spice | comment lines only | 2 |
| outside_subckt.spice | a testbench deck with the ring instance at its top level | 2 |
| open_brace.spice | MN1's width as `{4u` | 2 |
| nested_subckt.spice | the ring's `.ends` lost, so dcell opens inside it | 2 |
| hierarchical_cell.spice | dcell with its input pair in an inner `.subckt pair` | 2 |
| source_in_cell.spice | dcell with an E source from inp to outp | 2 |
