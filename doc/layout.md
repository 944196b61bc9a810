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
Where that net is also the bulk (sources on VSS in MN0, on VDD in the PMOS rows), both LVS runs
drop the dummy. The input pair's dummies sit on tail with their bulk on VSS, and the kit's
KLayout LVS deck keeps them as a device, so xschem/dcell.sch draws them as MD1 and MD2 (gate,
drain and source on tail), sized by `regora annotate` from the pair: one finger of the pair's
width for each row end beside a source. Every dummy is as long as its row's gates up to the
design point's `dummies.l_max` (0.5 um in designs/vco.yaml), which annotate and the layout both
read, and checks/geometry.py holds the drawn end gates to that value. Signoff's LVS does not
compare the size of a device whose terminals are all on one net, so it passes a wrong MD1 or MD2;
the kit's deck catches one, and `make test` runs it on every cell. A dummy beside a drain (odd nf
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

One constant is not drawn exactly yet. V1.b (V1_S): every Via1 of dcell at `designs/vco.yaml` is a
single cut, so the least Via1 spacing is 0.38 um. Where drain straps of one net share a Metal1 bar,
`_track_vias` puts a row of cuts at the V1.b pitch (0.22 um apart in the layout sweep's
odd_fingers case), but no signed-off cell has such a bar. It stands in `signoff/pending` as
regora:layout:V1_S, and its geometry case is a listed miss.

## Floor plan of dcell

    n+ ring in NWell (VDD)
        VDD bar
        MP1 | MP2                  loads, sources up; gates on the vctrl line (Metal2)
        vctrl line (Metal2)
        tracks outn, outp (Metal2)
        MP3 | MP4                  diode loads, gates joined to their drains in Metal1
        VDD bar
    p+ ring (VSS)
        tracks outp, outn (Metal2)
        MN1 | MN2                  gates inp (pad left), inn (pad right); sources to the tail bar
        tail bar (Metal1)
        MN0                        gate vbn; drains up into the tail bar; sources to the VSS bar
        VSS bar
    outp joins its two tracks on the left, outn on the right, in Metal2 across the rings.

Devices in a row stand Act.b (0.21 um) apart, Activ to Activ. Each ring's inner Activ edge is
0.21 um from the devices it holds: for the p+ ring that puts its pSD exactly pSD.d from the NMOS
Activ, for the n+ ring it puts the PMOS pSD exactly pSD.d1 from the ring's Activ. The two rings
are 0.48 um apart, so the NWell edge is exactly NW.f from the p+ ring. Both rings take the width
of the wider group. Metal2 tracks are on a 0.41 um pitch (Mn.a plus Mn.b).

Pins: inp, vbn, vctrl, outp on the left edge (Metal2); inn, outn on the right edge (Metal2);
VDD on the n+ ring, VSS on the p+ ring (Metal1). The NMOS bulk is the substrate, tied to VSS by
the p+ ring: one substrate net.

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
through a short Metal2 stub to a column further out. Every ring net, vbn and vctrl then runs on a
Metal4 track of its own height over the cells, so no two nets share a column or a track.
Tracks of nets whose spans do not overlap share a height. The link tracks sit 1.23 um apart
(three times the minimum pitch) about the middle of the cell, to keep the coupling between ring
nodes low, and the two long nets of the 5 to 1 link take the outermost tracks. vbn runs one track
below its pins and vctrl one above. A column shorter than 0.72 um is lengthened to meet Mn.d.
Each gap is as wide as its columns plus one spare track. The supply rings of the cells are joined
by Metal1 strips along the row, on which VDD and VSS are labelled.

## Results

| run | what | result |
|---|---|---|
| `signoff run signoff/vco.toml` on designs/vco.yaml (candidate G: pair 4.0/0.13 um nf 2, loads 1.6/0.5 um nf 2, diodes 0.3/2.0 um nf 2, tail 4.0/0.5 um nf 4), in `make test` at the commit that adds this table | drc, lvs, pex of dcell | drc no violation; lvs 7 devices and 8 ports match; pex 19.21 fF of wiring, 194 resistors; area 218.63 um² |
| same run | the fault poly_spacing (tests/faults/poly_spacing.patch: gate bar 140 nm from the dummy ends) | caught by drc, dcell/Gat.b, 7 markers |
| `make test` at f1e5470 (`signoff run signoff/vco.toml`) | drc, lvs, pex of ring | drc no violation; lvs 45 devices and 6 ports match (dcell now 9 with MD1 and MD2); pex 126.6 fF of wiring, 1121 resistors; area 1246 um² |
| same run | the faults ring_open (the Metal4 track of outn left out) and outputs_shorted (a Metal5 strap joins n3p and n3n) | both caught by lvs of ring |
| same run, `make lvs-klayout` on dcell and ring | the kit's KLayout LVS deck, deep mode | both match (3.5 s and 4.2 s) |
| `.venv/bin/python checks/geometry.py` on the kit-minimum and designs/vco.yaml GDS | every tech.py constant drawn exactly | 34 of 35; V1_S not drawn (least Via1 spacing 0.38 um) |
| `bash studies/layout_sweep/sweep.sh` | the generator at six more design points, each through xschem, `make gds` and `signoff run --only drc,lvs,pex` | all pass; studies/layout_sweep/README.md |
| `.venv/bin/python studies/rule_draw/draw.py 9109` | 14 constants drawn at random, each cut by about a quarter | all 14 caught; studies/rule_draw/README.md |

Wiring capacitance of the extracted dcell (build/signoff/vco/netlists/dcell.spice of the same
run, every capacitor on a net's pieces summed): VDD 7.60 fF, outn 6.50 fF, outp 5.07 fF, vctrl
3.75 fF, tail 2.87 fF, inn 2.20 fF, vbn 1.96 fF, inp 1.24 fF. The outputs carry most of the signal
wiring: each runs along a Metal2 track in both rings and up a Metal2 column outside them.

In the ring each node is one cell's output and the next cell's input, joined by the link wiring.
`python -m checks.netcap build/signoff/vco/netlists/ring.spice` on the same `make test` run at
f1e5470 gives the wiring capacitance of each ring node (a capacitor between two nodes counts on
both):

| node | n4p | n1p | n2p | n3n | n3p | n1n | n4n | n2n | outp | outn |
|---|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 8.57 | 9.47 | 9.56 | 10.01 | 10.24 | 10.35 | 10.94 | 11.80 | 13.75 | 15.34 |

The four links from cell 1 to cell 5 put 8.6 to 11.8 fF on a node, of which the dcell's own
output and input wiring is 6.3 to 8.7 fF. The 5 to 1 link, which crosses the row, carries 13.8
and 15.3 fF. A first layout that placed the cells in the order 1 5 2 4 3 without mirroring, with
tracks at the minimum pitch, had 8.3 to 26.1 fF a node (160.4 fF in all; `signoff run
signoff/vco.toml --only drc,lvs,pex` on that draft, never committed), most of it coupling between
long neighbouring tracks.

The density rules are not run on dcell (signoff runs them only on a cell marked
`density = true`, a finished tile) and the antenna rules are not run by signoff.

## Not drawn yet

- A dcell without diode loads: `make gds` stops naming dcell.diode.
- Common-centroid or interleaved placement of the pair: MN1 and MN2 are side by side, each with
  its own dummies. Mismatch is not simulated yet (the MC rows need the top cell).
- Schematic instances for dummies beside a drain (a row with an odd finger count), so such a
  design fails the kit's KLayout LVS (regora:layout:odd_nf_dummies).
- A ring whose 5 to 1 link is as short as the others. The odd loop puts cells 5 and 1 in the same
  orientation behind a crossed link, so in one row that link crosses the whole ring.
