# design point case: an unknown key (dcell.pair.width) must stop with exit 2 and write nothing.
name: unknown_key
origin: "tests/cases/designs: a case of the design point checks"
dcell:
  pair:  {w: 2.0, l: 0.13, nf: 2, width: 2.0}
  load:  {w: 1.0, l: 0.13, nf: 2}
  tail:  {w: 4.0, l: 0.5, nf: 4}
dummies: {l_max: 0.5}
operating:
  itail_ua: 100
  vctrl_lo: 0.0
  vctrl_hi: 0.7
