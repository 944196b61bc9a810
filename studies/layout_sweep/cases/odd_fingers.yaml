# layout sweep case: three fingers everywhere: a drain at one row end, its dummy tied to the drain
name: odd_fingers
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 1.5, l: 0.13, nf: 3}
  load:  {w: 0.6, l: 0.2, nf: 3}
  tail:  {w: 3, l: 0.5, nf: 3}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
