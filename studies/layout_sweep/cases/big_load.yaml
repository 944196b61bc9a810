# layout sweep case: a 12 um load row over a tail of one finger 2 um long
name: big_load
origin: "studies/layout_sweep"
dcell:
  pair:  {w: 2, l: 0.13, nf: 2}
  load:  {w: 12, l: 0.13, nf: 6}
  tail:  {w: 1, l: 2, nf: 1}
dummies: {l_max: 0.5}
operating: {itail_ua: 100, vctrl_lo: 0.0, vctrl_hi: 0.7}
