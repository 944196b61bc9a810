# layout sweep case: wide devices, many contacts a finger, a 1 um tail
name: wide
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 8, l: 0.13, nf: 4}
  load:  {w: 4, l: 0.13, nf: 8}
  tail:  {w: 10, l: 1.0, nf: 4}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
