# Design review: where each finding stands

The plan had one design review before any work was filed (eleven findings) and a second review
of the plan and the specification (four cases, read, not simulated, by the reviewers). Each row
names the test or run that covers it, or says 'not built yet' with the part of the work it waits
for. Open items also stand in `signoff/pending`.

## First review

| # | finding | covered by | stands |
|---|---|---|---|
| 1 | The ring as drawn latched: with the cell's pin names (MN1 gate inp, drain outn) the cell does not invert, so links must be crossed/straight/crossed/straight/crossed | The cell's side: xschem/dcell.sch draws MN1 gate inp, drain outn and MN2 gate inn, drain outp; signoff lvs holds the layout to it (`signoff run signoff/vco.toml`, lvs of dcell). The parity test on netlist/ring.spice and its two-crossing latch case are not built yet | not built yet: waits for the ring (regora:cell:ring) |
| 2 | The tables' capacitances missed overlap and junction terms | not built yet: the table test against an AC run at tt, 27 °C, 1/0.13 um, VGS = VDS = 0.6 V | waits for Release 1, tables (regora:tables) |
| 3 | The sizer judged the wrong conditions | The starting design point was chosen by a schematic ring study at tt 1.2 V 27 °C, ss 1.08 V −40 and 125 °C and ff 1.32 V −40 and 125 °C (doc/design-point.md). The sizer's eight pairings are not built yet | waits for Release 1, search (regora:search) |
| 4 | The VSB grid stopped below the tail node | not built yet: VSB 0 to 0.6 V grid, the off-grid test | waits for Release 1, tables |
| 5 | Fixed windows judged the time, not the circuit | not built yet: windows per point, the duty search, rows duty_f200 and duty_f500 | waits for Release 2 benches (vco:spec:duty_*) |
| 6 | The tail_quarter fault expected the wrong effect | not built yet: the [[fault]] with its build, failing fmax_mc | waits for Release 2 (regora:fault:tail_quarter) |
| 7 | The kit's KLayout LVS script exits 0 on a mismatch | not built yet: `make lvs-klayout` and its mismatch and missing-log tests | waits for the ring issue (regora:check:klayout_lvs) |
| 8 | One sign-off run overran CI on 2 cores | doc/ci.md times .ci/run from a clean clone at this stage. The extracted tune point that resets the budgets is not run yet | waits for the ring issue (regora:budget:extracted_rate) |
| 9 | The 1.5 mA budget broke once the beta multiplier feeds the tails | not built yet: the sizer's objective with the biased tail current; the second review's case 4 widens it | waits for Release 1 search and Release 3 |
| 10 | Release 3 doubled the sign-off time unbudgeted | not built yet: the biased variant and the $variant fault include | waits for Release 3 (vco_biased:*) |
| 11 | trnoise does not repeat under a fixed seed | not built yet: the pn bench on trrandom and the trnoise scatter study | waits for Release 2 (regora:spec:pn) |

## Second review

Each case was read against the plan and, where a block exists to run, tested by the shortest
schematic simulation that shows it.

| case | what the case says | result | where it stands |
|---|---|---|---|
| 1 | Sign-off holds every design to 200 to 500 MHz and 1.5 mA whatever its spec asked: a 100 to 800 MHz, 1.0 mA spec could pass at 150 to 600 MHz and 1.4 mA | Held, by reading: signoff/vco.toml includes the locked limits, and no step carries a spec's figures into rows or benches. No simulation shows more. Rule for the sizer: `regora size specs/NAME.yaml` writes signoff/NAME.toml and signoff/NAME.limits.toml from the spec (range ends, current budget, duty targets at the spec's ends), with GDS and netlist paths per design; the locked vco files stay as they are | not built yet (regora:review:per_spec_signoff), waits for Release 1 |
| 2 | No bench shows that the beta multiplier leaves its zero-current state when VDD ramps from 0 V | Did not hold for the circuit simulated. Run `python3 studies/bias_tempco/run.py main` (studies/bias_tempco, case B): a plain beta multiplier (20.2 uA at tt 1.2 V 27 °C, no start-up) ramped from 0 V with every node at 0 V reached 1 uA at 0.249 us on a 100 ns ramp and at 60.07 us (VDD 0.649 V) on a 100 us ramp at ss 1.08 V −40 °C, and started at all 9 corner and temperature points at 1.08 V. The loop opened at dn has a gain of 79 to 119 at v(dn) = 5 mV in the PSP models, so the models show no stable zero state. Leakage outside the models, the mirror tree and a supply that stops part way up were not simulated. The bias of Release 3 is not designed yet, so the rule stays: a bench for bias and for the biased VCO ramps VDD from 0 V with every node discharged, fast and slow, at all 27 points, and requires the tail current to settle and out to oscillate | not built yet (regora:review:vdd_ramp), waits for Release 3 |
| 3 | The pn bench injects only each cell's white noise: the mirror's noise, common to all five tails, and flicker noise are left out, so pn can pass falsely | Held, by reading: the plan's pn bench sizes its sources from one cell's .noise, and a balanced cell's differential .noise cancels tail noise. The ring has no mirror yet to simulate. Rule for the pn bench: thermal and 1/f sources for every device, the mirror included, one source for a shared device, and PN read from the phase spectrum of a run long enough to resolve 1 MHz | not built yet (regora:review:pn_sources), waits for Release 2 |
| 4 | A beta multiplier can't hold ±20 % over temperature, and its spread breaks the 1.5 mA budget | Held. Same run (studies/bias_tempco, case A): the current of a plain beta multiplier sized for 20.2 uA at tt 1.2 V 27 °C spreads 1.78× from −40 to 125 °C at tt 1.2 V and 2.49× over the 27 points (13.69 uA at ss 1.08 V −40 °C to 34.14 uA at ff 1.32 V 125 °C), against the 1.5× that ±20 % allows. A second sizing in moderate-to-weak inversion gives 1.57× and 2.24×. With the measured spread the VCO budget is 0.7 × 1.689 + 0.069 + 0.35 = 1.60 mA against 1.5 mA. The hand calculation (2.23× over temperature) overstates the spread; the case holds without it | open (regora:review:bias_tempco): the tail reference needs temperature compensation, and the VCO current budget needs resetting with the reference's spread before Release 2 sizing |
