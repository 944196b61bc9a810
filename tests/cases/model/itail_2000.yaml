# model case: candidate G (candidate_g.yaml) with 2 mA a tail, more than its 4/0.5 um mirror carries at 1.32 V
name: itail_2000
origin: "tests/cases/model: a case of the ring model tests"
dcell:
  pair:  {w: 4.0, l: 0.13, nf: 2}
  load:  {w: 1.6, l: 0.5, nf: 2}
  diode: {w: 0.3, l: 2.0, nf: 2}
  tail:  {w: 4.0, l: 0.5, nf: 4}
dummies:
  l_max: 0.5
operating:
  itail_ua: 2000
  vctrl_lo: 0.12
  vctrl_hi: 0.96
