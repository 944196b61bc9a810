# model case: candidate G (candidate_g.yaml) with 2.5 um loads, one step past the tables' longest L (2.0 um)
name: load_l_2p5
origin: "tests/cases/model: a case of the ring model tests"
dcell:
  pair:  {w: 4.0, l: 0.13, nf: 2}
  load:  {w: 1.6, l: 2.5, nf: 2}
  diode: {w: 0.3, l: 2.0, nf: 2}
  tail:  {w: 4.0, l: 0.5, nf: 4}
dummies:
  l_max: 0.5
operating:
  itail_ua: 60
  vctrl_lo: 0.12
  vctrl_hi: 0.96
