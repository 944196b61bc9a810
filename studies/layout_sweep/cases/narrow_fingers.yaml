# layout sweep case: fingers under 0.30 um wide (dog-bones) beside plain ones
name: narrow_fingers
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 0.8, l: 0.13, nf: 4}
  load:  {w: 0.4, l: 0.13, nf: 2}
  tail:  {w: 1.2, l: 0.5, nf: 6}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
