# layout sweep case: every device at the kit's minimum, one finger, dog-bone diffusions
name: kit_minimum
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 0.15, l: 0.13, nf: 1}
  load:  {w: 0.15, l: 0.13, nf: 1}
  tail:  {w: 0.15, l: 0.13, nf: 1}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
