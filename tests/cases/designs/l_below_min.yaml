# design point case: load l 0.125 um, just below the kit's 0.13 um (Gat.a1), must stop with exit 2 naming dcell.load.l.
name: l_below_min
origin: "tests/cases/designs: a case of the design point checks"
dcell:
  pair:  {w: 2.0, l: 0.13, nf: 2}
  load:  {w: 1.0, l: 0.125, nf: 2}
  tail:  {w: 4.0, l: 0.5, nf: 4}
dummies: {l_max: 0.5}
operating:
  itail_ua: 100
  vctrl_lo: 0.0
  vctrl_hi: 0.7
