# design point case: pair w 0.145 um, just below the kit's 0.15 um (Act.a), must stop with exit 2 naming dcell.pair.w.
name: w_below_min
origin: "tests/cases/designs: a case of the design point checks"
dcell:
  pair:  {w: 0.145, l: 0.13, nf: 1}
  load:  {w: 1.0, l: 0.13, nf: 2}
  tail:  {w: 4.0, l: 0.5, nf: 4}
dummies: {l_max: 0.5}
operating:
  itail_ua: 100
  vctrl_lo: 0.0
  vctrl_hi: 0.7
