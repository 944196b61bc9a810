# Layout of the delay cell

`layout/cells/dcell.py` draws `dcell` from `designs/vco.yaml` with the project's own primitives
(`layout/primitives/`). No kit PCell and no kit cell is used. `make gds` writes
`build/gds/dcell.gds`; the GDS is built, never committed.

## Primitives

| file | draws |
|---|---|
| tech.py | layer numbers (the kit's layer properties) and the rules drawn to, each named by its rule in the "SG13G2 Layout Rules" |
| mos.py | one device: a row of nf fingers, a contacted diffusion between each pair, a Metal1 strap on every diffusion, a dummy gate at each end, a GatPoly gate bar with one contacted pad |
| guard_ring.py | a closed ring one contact wide: p+ (Activ in pSD) tied to VSS, or n+ in NWell tied to VDD, the NWell covering the ring and all inside it |
| via.py | rectangles on the 5 nm grid, Cont, Via1 with its Metal1 and Metal2 pads |
| pin.py | a pin shape and a text label on Metal1 or Metal2 in the top cell |

The device row, left to right: outer diffusion, dummy, S, g1, D, g2, S, ..., dummy, outer
diffusion. Sources run down on Metal1 to a source bar; drains run up across the gate bar to the
wiring. Each outer diffusion is tied to its neighbour. A dummy next to a source has its gate on a
poly head under the source bar; a dummy next to a drain (odd nf) has its gate on a head above the
Activ, joined to the drain straps. Every dummy therefore has drain, source and gate on one net: a
shorted dummy, which LVS drops. A finger narrower than one contact with Cnt.c on both sides
(W < 0.30 um) widens its Activ around each contact (a dog-bone) 70 nm clear of the gates (Gat.d).
A pad on the right is drawn as the left-hand picture mirrored in x, so the pad always sits over a
source diffusion whose strap runs away from it.

## Floor plan of dcell

    n+ ring in NWell (VDD)
        VDD bar
        MP1 | MP3 | MP4 | MP2      sources up; gates of MP1, MP2 on the vctrl line (Metal2);
                                   MP3, MP4 gates joined to their drains in Metal1 (diode loads)
        tracks outn, outp (Metal2)
    p+ ring (VSS)
        tracks outp, outn (Metal2)
        MN1 | MN2                  gates inp (pad left), inn (pad right); sources to the tail bar
        tail bar (Metal1)
        MN0                        gate vbn; drains up into the tail bar; sources to the VSS bar
        VSS bar
    outp joins its two tracks on the left, outn on the right, in Metal2 across the rings.

Pins: inp, vbn, vctrl, outp on the left edge (Metal2); inn, outn on the right edge (Metal2);
VDD on the n+ ring, VSS on the p+ ring (Metal1). The NMOS bulk is the substrate, tied to VSS by
the p+ ring: one substrate net.

## Results

| run | what | result |
|---|---|---|
| `signoff run signoff/vco.toml` on designs/vco.yaml (candidate G: pair 4.0/0.13 um nf 2, loads 1.6/0.5 um nf 2, diodes 0.3/2.0 um nf 2, tail 4.0/0.5 um nf 4) | drc, lvs, pex of dcell | drc no violation; lvs 7 devices and 8 ports match; pex 19.5 fF of wiring, 193 resistors; area 246.62 um² (17.9 um × 13.8 um) |
| same run | the fault poly_spacing (tests/faults/poly_spacing.patch: gate bar 140 nm from the dummy ends) | caught by drc, dcell/Gat.b, 7 markers |
| `bash studies/layout_sweep/sweep.sh` | the generator at six more design points, each through xschem, `make gds` and `signoff run --only drc,lvs,pex` | all pass; studies/layout_sweep/README.md |

Wiring capacitance of the extracted dcell (build/signoff/vco/netlists/dcell.spice of the same
run, every capacitor on a net's pieces summed): outn 6.74 fF, outp 5.15 fF, vctrl 3.73 fF,
tail 2.93 fF, inn 2.27 fF, vbn 2.00 fF, inp 1.22 fF. The outputs carry most: each runs along a
Metal2 track in both rings and up a Metal2 column outside them. The links between cells (the
ring) add to this.

The density rules are not run on dcell (signoff runs them only on a cell marked
`density = true`, a finished tile) and the antenna rules are not run by signoff.

## Not drawn yet

- A dcell without diode loads: `make gds` stops naming dcell.diode.
- Common-centroid or interleaved placement of the pair: MN1 and MN2 are side by side, each with
  its own dummies. Mismatch is not simulated yet (the MC rows need the top cell).
