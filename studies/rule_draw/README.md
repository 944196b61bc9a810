# Rule draw: what catches a wrong layout constant

Every constant of `layout/primitives/tech.py` is meant to be drawn at exactly its value, so that a
wrong value shows. This study cuts constants by about a quarter, one at a time, each in its own
copy of the project, and records what catches the cut. In each copy every cell that
signoff/vco.toml names (today dcell and ring) is drawn for `designs/vco.yaml` and for the
kit-minimum case, `signoff run signoff/vco.toml --only drc,lvs` runs on the first, and
`checks/geometry.py` on all of them. A cut is caught by the generator (a drawing step stops, for
example on an off-grid coordinate), by drc, by lvs, or by the geometry check (a constant fails
that does not fail on the unchanged tree). CI runs drc, lvs and the geometry check on every
commit, so each of these would fail CI. The draw is a score and gates nothing.

The cut is three quarters of the value on the 5 nm grid, at least one grid step lower. The units
(DBU_UM, GRID) are not cut. The cell list is read from signoff/vco.toml, so a new signed-off cell
is drawn without an edit here. When signoff cannot judge drc or lvs (an ERROR line, for example a
missing GDS) the draw stops with signoff's reason instead of counting the cut.

## Commands

    .venv/bin/python studies/rule_draw/draw.py 26122515 --jobs 4          # 14 constants drawn with seed 26122515
    .venv/bin/python studies/rule_draw/draw.py 26122515 --all --jobs 4    # every constant once
    .venv/bin/python studies/rule_draw/draw.py 26122515 --cut PAD=220 --cut RING_W=220 --jobs 2

Each writes build/runs/rule_draw/LABEL/ (one copy a cut and the unchanged tree) and table.md.
Every figure below is from these three commands at commit d46d2a3, 2026-12-25, on 8 cores:
99 s, 223 s and 42 s wall.

## Draw of seed 26122515

| constant | value (nm) | cut to (nm) | caught by |
|---|---|---|---|
| PSD_S_NACT_NW | 30 | 20 | geometry |
| GAT_ENDCAP | 180 | 135 | drc |
| VN_ENC | 5 | 0 | drc, geometry |
| V1_S | 220 | 165 | survived |
| CNT_GATE_S | 110 | 80 | drc |
| M1_S | 180 | 135 | drc, geometry |
| V1_M1_ENC | 10 | 5 | drc |
| MN_AREA | 144000 | 108000 | drc |
| M2_W | 200 | 150 | drc, geometry |
| VN_ENDCAP | 50 | 40 | drc |
| M1_ENDCAP | 50 | 40 | drc |
| CNT_S | 180 | 135 | drc |
| STRAP_W | 210 | 160 | drc, geometry |
| PSD_ENC_PACT_NW | 180 | 135 | drc, geometry |

13 of 14 were caught. V1_S survived. MN_AREA is an area, in nm2.

## Every constant

| constant | value (nm) | cut to (nm) | caught by |
|---|---|---|---|
| ACT_W | 150 | 110 | geometry |
| ACT_S | 210 | 160 | drc |
| GAT_L | 130 | 100 | geometry |
| GAT_S | 180 | 135 | drc |
| GAT_ENDCAP | 180 | 135 | drc |
| GAT_ACT_S | 70 | 50 | drc |
| CNT | 160 | 120 | drc, geometry |
| CNT_S | 180 | 135 | drc |
| CNT_ACT_ENC | 70 | 50 | drc, geometry |
| CNT_POLY_ENC | 70 | 50 | drc, geometry |
| CNT_POLY_ACT_S | 140 | 105 | drc, geometry |
| CNT_GATE_S | 110 | 80 | drc |
| M1_S | 180 | 135 | drc, geometry |
| M1_ENDCAP | 50 | 40 | drc |
| V1 | 190 | 140 | drc, lvs, geometry |
| V1_S | 220 | 165 | survived |
| V1_M1_ENC | 10 | 5 | drc |
| V1_ENDCAP | 50 | 40 | drc |
| M2_W | 200 | 150 | drc, geometry |
| M2_S | 210 | 160 | drc |
| V1_M2_ENC | 5 | 0 | drc, geometry |
| V1_M2_ENDCAP | 50 | 40 | drc |
| VN | 190 | 140 | drc, lvs, geometry |
| VN_ENC | 5 | 0 | drc, geometry |
| VN_ENDCAP | 50 | 40 | drc |
| MN_AREA | 144000 | 108000 | drc |
| NW_ENC_NTIE | 240 | 180 | drc |
| NW_S_PTIE | 240 | 180 | drc |
| PSD_ENC_PACT_NW | 180 | 135 | drc, geometry |
| PSD_ENC_PACT_PW | 30 | 20 | drc, geometry |
| PSD_S_NACT | 180 | 135 | geometry |
| PSD_S_NACT_NW | 30 | 20 | geometry |
| PSD_ENC_PGATE | 300 | 225 | drc |
| STRAP_W | 210 | 160 | drc, geometry |
| PAD | 300 | 225 | generator |
| RING_W | 300 | 225 | generator |

35 of 36 were caught. V1_S survived: no cell of designs/vco.yaml has two Via1 cuts on one wire,
so a shorter cut spacing draws nothing different (signoff/pending, regora:layout:V1_S).

Four constants are caught by the geometry check alone. ACT_W and GAT_L only bound what the
generator accepts, so a cut draws nothing different, but the kit-minimum cell then has Activ and
GatPoly narrower than the constant. PSD_S_NACT and PSD_S_NACT_NW set the guard-ring margins
together with Act.b, which is as large, so a cut leaves the margins where they were and the drawn
pSD spacing no longer equals the constant.

## Cuts on the grid

PAD and RING_W were caught by the generator only, because half of 225 nm is off the 5 nm grid.
Cut to 220 nm, whose half is on the grid:

| constant | value (nm) | cut to (nm) | caught by |
|---|---|---|---|
| PAD | 300 | 220 | drc, geometry |
| RING_W | 300 | 220 | drc, geometry |

Both are sums of rules (a contact and its enclosure on both sides), so a smaller value breaks
Cnt.d or Cnt.c.

The longest dummy gate is no longer a constant here. It is a size of the design point
(`dummies.l_max`), which the schematic and the layout both read, and checks/geometry.py holds
the drawn dummies to it. Signoff's lvs does not compare the size of the pair's dummies, and the
kit's KLayout deck stands in (signoff/pending, regora:layout:DUMMY_L_MAX).
