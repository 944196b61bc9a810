# Extracted ring

This study simulates the ring as laid out. `signoff extract signoff/vco.toml ring` turns
build/gds/ring.gds into a flat netlist with its wiring (build/extracted/ring.spice), and we put
that netlist into a small testbench at three load-gate voltages and three PVT points. It also
measures what an extracted transient costs, against the schematic ring (netlist/ring.spice) in
the same testbench. Nothing here is signed off.

The bias is candidate G's (tests/cases/model/candidate_g.yaml): 60 uA a tail and the load gates at
0.12, 0.54 and 0.96 V. The results below are of candidate G's layout at f1e5470. The layout and
netlist/ring.spice now hold the ring of the control-path design, whose load gates are driven by
the control path, so a run today puts that ring under candidate G's bias. Its tail is candidate
G's size (4u/0.5u, ng=4), so the bench mirror stays 1:1. A design point with a ctrl section cannot
give the bias, and `--design designs/vco.yaml` stops with one line.

## Testbench

The deck (run.py, `deck`) includes the ring netlist as it is and adds only ideal parts and one
bench transistor.

| part | what it is |
|---|---|
| XRING | the extracted (or schematic) subcircuit: `ring outp outn vg vbn vbn VDD VSS` for the ring since the control path (its port vbn5, cell 5's tail bias, on vbn), `ring outp outn vctrl vbn VDD VSS` for candidate G's ring; the deck follows the ports of the netlist's `.subckt ring` |
| models | `.lib cornerMOSlv.lib mos_tt`, `mos_ss` or `mos_ff`; PSP from the kit's osdi files, loaded by a `.spiceinit` in each run folder as in the design point study |
| VDD, VC | ideal supply, and the load-gate voltage on vg (vctrl on candidate G's ring) |
| IREF, XMB | itail (60 uA, candidate G) into a diode-connected sg13_lv_nmos of MN0's size (4u/0.5u, ng=4), ramped from 1 ns to 2 ns; vbn feeds the five tails 1:1 |
| IKICK | 20 uA from outn to VSS between 1 ns and 2 ns, so the start is asymmetric without an `.ic` |

The measure is the design point study's own (Design point: the first sizes of the delay cell,
section "Circuit and conditions") applied to v(outp) − v(outn), the outputs of cell 5. It counts
rising zero crossings after 40 ns and needs 10 full-swing cycles for a live point. A point with 1 to 9
cycles in 140 ns is rerun with 14 of its periods. The ring supply current is the VDD source
only, so the reference current is not in it. There is no load on the ring nodes beyond what
the extraction gives, and no buffer.

Every ngspice run has one thread (`set num_threads=1`, OMP_NUM_THREADS=1) and its own folder,
at most four at once. The CPU time of a run is the ngspice process's user plus system time from
`os.wait4`. The deck also calls `rusage`, and the study stops when ngspice's "Total analysis
time" is not between 0.95 and 1.25 times that figure (plus 1 s of set-up).

## Commands

    .venv/bin/python studies/ring_extracted/run.py             # extract, then table and timing
    .venv/bin/python studies/ring_extracted/run.py table       # the 9 points only
    .venv/bin/python studies/ring_extracted/run.py timing      # the 3 timing runs only
    .venv/bin/python studies/ring_extracted/run.py --existing --netlist PATH

PDK_ROOT must be set. Output goes to build/runs/ring_extracted/JOB/ (default JOB is the mode),
with one folder a run, table.md and results.json; every run records its ring's ports. A missing
netlist, one without `.subckt ring` and one of the two port lists, one that is cut short, or an
extracted ring whose ports differ from netlist/ring.spice's stops the study with a one-line
message. tests/test_study_ring_extracted.py covers the deck, these checks and the figures.

Its one ngspice test runs netlist/ring.spice in the bench at tt 1.20 V 27 °C, load gate 0.54 V,
140 ns, 20 ps, and holds the study's f and supply current to ngspice's `meas` of the same run
(within 1 % and 2 %). On the control-path ring (loads 3.2u/0.5u nf4, no diode) in the working
tree on top of 5ca7e38 it gave f 524.20 MHz and 207.64 uA for both. On candidate G's ring it
had given 299.4 MHz at the same point (table "Simulation cost" below).

## Results

Run: `PDK_ROOT=/opt/pdk .venv/bin/python studies/ring_extracted/run.py` at commit f1e5470 with
uncommitted changes (this study's own files), 12 runs in 3 min 30 s wall on 4 workers. The ring
was candidate G's, and the bench then drove its vctrl port.

Max step 20 ps, 9 runs:

| point | vctrl (V) | f (MHz) | state | ring idd (uA) | cycles | window (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_1.20V_27C | 0.12 | 969.0 | live | 298.6 | 96 | 40 to 140 | 29 |
| tt_1.20V_27C | 0.54 | 172.3 | live | 129.7 | 16 | 40 to 140 | 26 |
| tt_1.20V_27C | 0.96 | 52.8 | live | 27.9 | 13 | 40 to 306 | 82 |
| ss_1.08V_125C | 0.12 | 394.3 | live | 257.0 | 39 | 40 to 140 | 30 |
| ss_1.08V_125C | 0.54 | 79.8 | live | 51.7 | 13 | 40 to 217 | 69 |
| ss_1.08V_125C | 0.96 | 28.0 | live | 13.1 | 15 | 40 to 632 | 148 |
| ff_1.32V_-40C | 0.12 | 1344.7 | live | 318.8 | 133 | 40 to 140 | 32 |
| ff_1.32V_-40C | 0.54 | 324.7 | live | 279.9 | 31 | 40 to 140 | 32 |
| ff_1.32V_-40C | 0.96 | 101.5 | live | 59.2 | 13 | 40 to 179 | 76 |

CPU is the sum over a point's runs (the first 140 ns run and any rerun). Every point is live.
Against the schematic design point with 2 fF a node (Design point: the first sizes of the delay
cell, section "The chosen point over its range"), the extracted ring is 26 % to 35 % slower at
the two ends. For example, f at tt 1.20 V 27 °C and vctrl 0.12 V is 969 MHz against 1347 MHz.

Two points need care. At ss 1.08 V 125 °C and vctrl 0.96 V the amplitude is still growing at
the end of the 632 ns window (last measured peak 1.60 times the first, 0.51 V at the end), so
28.0 MHz comes from a ring that has not settled. At ff 1.32 V −40 °C and vctrl 0.12 V the
differential peak is 0.18 V (v(outp) 1.11 V to 1.30 V), less than twice the 0.1 V that a cycle
needs.

## Simulation cost

Timing point tt 1.20 V 27 °C, vctrl 0.54 V, 140 ns fixed window, same run as above:

| ring | kit devices | R | C | max step (ps) | CPU (s) | ngspice analysis (s) | CPU s per ns | f (MHz) |
|---|---|---|---|---|---|---|---|---|
| extracted | 150 | 1121 | 434 | 20 | 25.2 | 24.9 | 0.180 | 172.3 |
| extracted | 150 | 1121 | 434 | 5 | 106.2 | 105.9 | 0.759 | 172.3 |
| schematic (netlist/ring.spice) | 45 | 0 | 0 | 20 | 4.9 | 4.7 | 0.035 | 299.4 |

- 5 ps against 20 ps changes f by −0.01 % (f(20 ps) / f(5 ps) − 1) and costs 4.2 times the
  CPU, so 20 ps is enough at this point.
- The extracted ring costs 5.1 times the schematic ring's CPU per ns at 20 ps. A 2000 ns
  window (the rerun limit) would take about 6 min of CPU.
- The extracted ring's 150 devices are the 80 fingers of the 35 schematic devices, 20 fingers of
  the pair's end dummies on tail (MD1, MD2 in the schematic) and 50 more dummy gates on VDD and
  VSS that the schematic does not draw. The schematic has 45 devices (35 plus 10 MD).
- ngspice's own analysis time is 0.2 s to 0.4 s below the process CPU in every timing run
  (parsing, osdi loading and the operating point).
- The CPU figures move by about 10 % with the load of the machine. The table's tt 0.54 V run is
  the same deck as the 20 ps timing run and took 25.8 s. An earlier run at commit 10b641a, before
  MD1 and MD2 were in the schematic, gave 28.5 s and 27.8 s for the same two decks, and the
  35-device schematic took 3.5 s (296.0 MHz), a ratio of 8.0.

## Not run

- The other PVT points (24 of the 27), mismatch and the buffer load. The schematic timing run
  has no node load, so its f is not comparable to the design point study's.
- The 5 ps check at any point other than tt 1.20 V 27 °C, vctrl 0.54 V.
- Solver options (`option klu`, tolerances) and any reduced RC network. Every run used ngspice's
  default SPARSE solver.
- A longer window at ss 1.08 V 125 °C, vctrl 0.96 V, to let the amplitude settle.
