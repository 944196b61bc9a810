# layout sweep case: 2 um loads, so their dummies stop at the 0.5 um cap
name: long_load
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 4, l: 0.13, nf: 2}
  load:  {w: 1.6, l: 2.0, nf: 2}
  tail:  {w: 4, l: 0.5, nf: 4}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
