# design point case: every group at the kit's minimum (w 0.15 um, l 0.13 um, 1 finger) must pass.
name: kit_minimum
origin: "tests/cases/designs: a case of the design point checks"
dcell:
  pair:  {w: 0.15, l: 0.13, nf: 1}
  load:  {w: 0.15, l: 0.13, nf: 1}
  tail:  {w: 0.15, l: 0.13, nf: 1}
dummies: {l_max: 0.5}
operating:
  itail_ua: 100
  vctrl_lo: 0.0
  vctrl_hi: 0.7
