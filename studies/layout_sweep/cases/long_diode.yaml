# layout sweep case: 2 um diode loads with 0.5 um dummies
name: long_diode
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 4, l: 0.13, nf: 2}
  load:  {w: 1.6, l: 0.5, nf: 2}
  diode: {w: 0.3, l: 2.0, nf: 2}
  tail:  {w: 4, l: 0.5, nf: 4}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
