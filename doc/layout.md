# Layout of the delay cell and the ring

`layout/cells/dcell.py` draws `dcell` from `designs/vco.yaml` with the project's own primitives
(`layout/primitives/`), and `layout/cells/ring.py` places five of them as `ring`. No kit PCell and
no kit cell is used. `make gds` writes `build/gds/dcell.gds` and `build/gds/ring.gds`; the GDS is
built, never committed.

## Primitives

| file | draws |
|---|---|
| tech.py | layer numbers (the kit's layer properties) and the rules drawn to, each named by its rule in the "SG13G2 Layout Rules" |
| mos.py | one device: a row of nf fingers, a contacted diffusion between each pair, a Metal1 strap on every diffusion, a dummy gate at each end, a GatPoly gate bar with one contacted pad, pSD for a PMOS |
| guard_ring.py | a closed ring one contact wide: p+ (Activ in pSD) tied to VSS, or n+ in NWell tied to VDD, the NWell covering the ring and all inside it |
| via.py | rectangles on the 5 nm grid, Cont, one Via1 with its Metal1 and Metal2 pads, a row of Via1 at the V1.b pitch, one Via2 or Via3 with its pads |
| pin.py | a pin shape and a text label on Metal1 or Metal2 in the top cell |

The device row, left to right: outer diffusion, dummy, S, g1, D, g2, S, ..., dummy, outer
diffusion. Sources run down on Metal1 to a source bar; drains run up across the gate bar to the
wiring. Each outer diffusion is tied to its neighbour. A dummy next to a source has its gate on a
poly head under the source bar; a dummy next to a drain (odd nf) has its gate on a head above the
Activ, joined to the drain straps. Every dummy therefore has drain, source and gate on one net.
Where that net is also the bulk (sources on VSS in MN0, on VDD in the loads), both LVS runs
drop the dummy. The input pair's dummies sit on tail with their bulk on VSS, and the kit's
KLayout LVS deck keeps them as a device, so xschem/dcell.sch draws them as MD1 and MD2 (gate,
drain and source on tail), sized by `regora annotate` from the pair: one finger of the pair's
width for each row end beside a source. Every dummy is as long as its row's gates up to the
design point's `dummies.l_max` (0.5 um in designs/vco.yaml), which annotate and the layout both
read, and checks/geometry.py holds the end gates of rows with longer gates to that value.
Signoff's LVS does not compare the size of a device whose terminals are all on one net, so it
passes a wrong MD1 or MD2; the kit's deck catches one, and `make test` runs it on every cell. A dummy beside a drain (odd nf
in any row) is not drawn in the schematic, so such a design does not match in the kit's deck
(signoff's LVS matches it). A finger narrower than one contact with Cnt.c on both sides
(W < 0.30 um) widens its Activ around each contact (a dog-bone) 70 nm clear of the gates (Gat.d).
A pad on the right is drawn as the left-hand picture mirrored in x, so the pad always sits over a
source diffusion whose strap runs away from it.

A PMOS gets its pSD 0.18 um beyond the Activ's ends (pSD.c) and 0.30 um beyond its long edges,
where the gates end (pSD.i). Metal1 straps are 0.21 um wide, so a Via1 sits in a strap with
exactly V1.c on its sides. Metal2 wires are the minimum 0.20 um, so a Via1 on a wire has exactly
Mn.c on its sides, and the via's own pads give both metals their end caps.

## Rule constants

Every constant of tech.py is drawn at exactly its value somewhere in the built cells, so a wrong
value shows up as a drawn shape. A value cut below its rule is then a drc violation, and a check
value such as Act.a (which only bounds what the generator accepts) no longer matches the
narrowest Activ drawn. `checks/geometry.py` measures this on the GDS of the kit-minimum case
(`tests/cases/designs/kit_minimum.yaml`) and of `designs/vco.yaml`: for each constant it finds the
shape pairs the constant governs (Metal1 to Metal1 for M1.b, pSD to N+ Activ in the substrate for
pSD.d, a cut's sides in its metal for V1.c and V1.c1, and so on), takes the least distance over
both cells and holds it equal to the constant. `tests/test_geometry.py` runs it in `make test`,
with every constant moved one grid step up and down, which must fail.

Rules that the generators always clear with margin have no constant, because nothing is drawn to
them: Act.c (a contacted diffusion is 0.34 um, beyond the 0.23 um extension), M1.a (the narrowest
Metal1 is a strap), NW.c and NW.d (the PMOS sit inside their n+ ring, the NMOS inside the p+ ring),
pSD.a (the p+ ring's pSD is 0.36 um wide) and pSD.j (NMOS gates sit at least 0.55 um from the p+
ring's pSD). The kit's drc still checks all of them.

Two values are not drawn exactly yet, and both are listed misses of the geometry test:

| value | why | pending row |
|---|---|---|
| V1.b (V1_S) | every Via1 of dcell and ring at `designs/vco.yaml` and at the kit minimum is a single cut, so the least Via1 spacing is 0.28 um (the two drain tracks of the loads). Where drain straps of one net share a Metal1 bar, `_track_vias` puts a row of cuts at the V1.b pitch, but no signed-off cell has such a bar | regora:layout:V1_S |
| dummies.l_max | no row of either design point has gates longer than the 0.5 um cap (the loads and the tail are 0.5 um long), so no dummy is cut to it and a wrong cap would draw nothing different there. The diode loads (2 um) were the only such row | regora:layout:dummies_l_max |

The cap itself is still tested: `tests/test_geometry.py` draws `designs/vco.yaml` with the cap at
0.4 um, where the tail and load dummies stop at 0.4 um, and the check holds them to that value
and fails them against 0.395, 0.405 and 0.5 um. The layout sweep's long_load case has 2 um loads
with 0.5 um dummies.

## Floor plan of dcell

    n+ ring in NWell (VDD)
        VDD bar
        MP2                        load of outn, sources up (mirrored)
        vg line (Metal2) on MP2's gate pad
        track outn (Metal2)
        track outp (Metal2)        on MP1's gate bar
        MP1                        load of outp, sources down
        VDD bar
    p+ ring (VSS)
        tracks outp, outn (Metal2)
        MN1 | MN2                  gates inp (pad left), inn (pad right); sources to the tail bar
        tail bar (Metal1)
        MN0                        gate vbn; drains up into the tail bar; sources to the VSS bar
        VSS bar
    outp joins its two tracks on the left, outn on the right, in Metal2 across the rings.

The two loads stand one over the other, with their gate pads on the left. At `designs/vco.yaml`
each load is 5.58 um wide with its dummies and pad, as wide as the tail. Side by side the loads
would need 11.37 um, and the p+ ring, which takes the same width, would then be 5.8 um wider than
the NMOS rows need. Stacked, the cell is 7.80 um by 13.30 um. MP1's drains run up to the outp
track, which lies at the height of its gate bar, and MP2's drains run down to the outn track.
Drains of the two rows line up, so the tracks are 0.47 um apart, and the Via1 pads on them clear
each other by exactly M1.b. The vg line runs one track (0.41 um) above outn, and a Metal1 strap
joins the two gate pads, so vg reaches both loads without a Metal2 wire across the tracks.

Devices in a row stand Act.b (0.21 um) apart, Activ to Activ. Each ring's inner Activ edge is
0.21 um from the devices it holds: for the p+ ring that puts its pSD exactly pSD.d from the NMOS
Activ, for the n+ ring it puts the PMOS pSD exactly pSD.d1 from the ring's Activ. The two rings
are 0.48 um apart, so the NWell edge is exactly NW.f from the p+ ring. Both rings take the width
of the wider group. Metal2 tracks are on a 0.41 um pitch (Mn.a plus Mn.b) unless stated.

The NMOS bulk is the substrate, tied to VSS by the p+ ring, so there is one substrate net. The
ports, in the order of the netlist and of signoff:

| port | direction | pin |
|---|---|---|
| inp, inn | in | Metal2, left and right edge |
| outp, outn | out | Metal2 column, left and right edge |
| vg | in (load gates) | Metal2, left edge |
| vbn | in (tail gate) | Metal2, left edge |
| VDD, VSS | supply | Metal1, n+ and p+ ring |

A design point with a diode group stops `make gds` with one line naming dcell.diode, because
the layout has no diode loads.

## Floor plan of ring

The five cells sit in one row, cell 1 on the left. Each dcell has outp and inp on one edge and
outn and inn on the other, so a straight link leaves the next cell as drawn and a crossed link
mirrors it in x. Then both nets of every link from cell 1 to cell 5 run exactly one cell pitch,
and the two halves of each stage see the same wire. The orientations come out as:

| cell | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| link into it | crossed (from 5) | crossed | straight | crossed | straight |
| drawn | as dcell | mirrored | mirrored | as dcell | as dcell |

The loop has an odd number of crossings, so cells 5 and 1 always end up with the same orientation
behind a crossed link. Its two nets (outp and outn, also the ring's ports for the buffer) must
therefore cross the row, and they are the longest wires of the ring.

Wiring uses the metals the dcell leaves free. Every pin that faces a gap gets its own Metal3
column there: the output pin through a Via2 on the dcell's Metal2 edge column, the other pins
through a short Metal2 stub to a column further out. Every ring net, vbn, vbn5 and vg then runs
on a Metal4 track of its own height over the cells, so no two nets share a column or a track.
Tracks of nets whose spans do not overlap share a height. The link tracks sit 1.23 um apart
(three times the minimum pitch) about the middle of the cell, to keep the coupling between ring
nodes low, and the two long nets of the 5 to 1 link take the outermost tracks. vg runs one track
above its pins. vbn runs one track below its pins over cells 1 to 4, and vbn5 has a track of its
own at the same height over cell 5's left gap, so the two tail nets never meet. A column or
track shorter than 0.72 um is lengthened to meet Mn.d (vbn5's track has one column and is
0.72 um long). Each gap is as wide as its columns plus one spare track. The supply rings of the
cells are joined by Metal1 strips along the row, on which VDD and VSS are labelled.

Cell 5's tail gate is on vbn5 so that the control path can release it after cells 1 to 4: e5
rises after a delay set by MD2's unit current charging MDC. The ports, in the order of the netlist and of signoff:

| port | what | pin |
|---|---|---|
| outp, outn | cell 5's outputs | Metal2, on cell 5's output columns |
| vg | load gates of all five cells | Metal2 stub of cell 1 |
| vbn | tail gates of cells 1 to 4 | Metal2 stub of cell 1 |
| vbn5 | tail gate of cell 5 | Metal2 stub of cell 5 |
| VDD, VSS | supply | Metal1 strips along the row |

## Results

The runs below are on `designs/vco.yaml` (pair 4.0/0.13 um nf 2, loads 3.2/0.5 um nf 4, tail
4.0/0.5 um nf 4, no diode loads), on the tree of the control-path issue, with the netlists that
xschem wrote for it.

| run | what | result |
|---|---|---|
| `signoff run signoff/vco.toml --only drc,lvs,pex -v` | drc, lvs, pex of dcell | drc no violation; lvs 7 devices and 8 ports match, port order as configured; pex 12.86 fF of wiring, 186 resistors; area 103.7 um² |
| same run | drc, lvs, pex of ring | drc no violation; lvs 35 devices and 7 ports match, port order as configured; pex 83.5 fF of wiring, 956 resistors; area 672.33 um² |
| `signoff run signoff/vco.toml --only faults -v` | poly_spacing (gate bar 140 nm from the dummy ends) | caught by drc, dcell/Gat.b, 5 markers |
| same run | ring_open (the Metal4 track of outn left out) and outputs_shorted (a Metal5 strap joins n3p and n3n) | both caught by lvs of ring |
| `python -m checks.klayout_lvs dcell` and `ring` | the kit's KLayout LVS deck, deep mode | both match (4.1 s and 4.6 s) |
| `.venv/bin/python checks/geometry.py` on the dcell of the kit minimum and the dcell and ring of designs/vco.yaml | every tech.py constant and dummies.l_max drawn exactly | 37 of 39; not V1_S (least Via1 spacing 0.28 um) nor dummies.l_max (no row longer than the cap) |
| `JOBS=2 bash studies/layout_sweep/sweep.sh` | the generator at six more design points, each through xschem, `regora layout` and `signoff run --only drc,lvs,pex` | drc, lvs and pex pass in all six; the kit's deck fails the three with odd finger counts; studies/layout_sweep/README.md |
| `.venv/bin/python studies/rule_draw/draw.py 9109`, on the dcell with diode loads (not run again since) | 14 constants drawn at random, each cut by about a quarter | all 14 caught; studies/rule_draw/README.md |

The dcell with diode loads beside the loads (candidate G, loads 1.6/0.5 um nf 2, diodes 0.3/2.0
um nf 2) was 218.63 um² and its ring 1246 um² (signoff's lvs figures of the earlier runs, the
ring's in `make test` at f1e5470).

Wiring capacitance of the extracted dcell (build/signoff/vco/netlists/dcell.spice of the first
run above, every capacitor on a net's pieces summed, `python -m checks.netcap`):

| net | VSS | VDD | outn | outp | tail | vg | vbn | inn | inp |
|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 5.36 | 4.15 | 3.57 | 3.25 | 2.99 | 2.93 | 1.69 | 1.03 | 0.75 |

The outputs carry most of the signal wiring: each runs along a Metal2 track in both rings and up
a Metal2 column outside them.

In the ring each node is one cell's output and the next cell's input, joined by the link wiring.
`python -m checks.netcap build/signoff/vco/netlists/ring.spice` on the same run gives the wiring
capacitance of each ring node (a capacitor between two nodes counts on both):

| node | n4p | n3n | n1p | n1n | n4n | n2p | n3p | n2n | outp | outn |
|---|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 5.44 | 5.76 | 5.93 | 6.08 | 6.18 | 6.22 | 6.42 | 6.67 | 8.33 | 8.78 |

The four links from cell 1 to cell 5 put 5.4 to 6.7 fF on a node, and the 5 to 1 link, which
crosses the row, 8.3 and 8.8 fF. The ring with diode loads had 8.6 to 11.8 and 13.8 to 15.3 fF;
its cells were 16.55 um wide against 7.80 um now, and the ring 94.32 um long against 50.57 um. vg carries 18.3 fF of wiring in the ring, vbn 9.2 fF and vbn5
1.9 fF. A first layout that placed the cells in the order 1 5 2 4 3 without mirroring, with
tracks at the minimum pitch, had 8.3 to 26.1 fF a node (160.4 fF in all; `signoff run
signoff/vco.toml --only drc,lvs,pex` on that draft, never committed), most of it coupling between
long neighbouring tracks.

The density rules are not run on dcell (signoff runs them only on a cell marked
`density = true`, a finished tile) and the antenna rules are not run by signoff.

## Not drawn yet

- A dcell with diode loads: `make gds` stops naming dcell.diode.
- Common-centroid or interleaved placement of the pair: MN1 and MN2 are side by side, each with
  its own dummies. Mismatch is not simulated yet (the MC rows need the top cell).
- Schematic instances for dummies beside a drain (a row with an odd finger count), so such a
  design fails the kit's KLayout LVS (regora:layout:odd_nf_dummies).
- A ring whose 5 to 1 link is as short as the others. The odd loop puts cells 5 and 1 in the same
  orientation behind a crossed link, so in one row that link crosses the whole ring.
