# model case: candidate G, the design point of the ring model and its studies before the control path (loads on the load-gate voltage, vctrl)
# Units: um for w and l (w is the total width of one device over its nf fingers), uA, V.
name: vco
origin: "design point study (studies/design_point), candidate G; see doc/design-point.md"
dcell:
  pair:  {w: 4.0, l: 0.13, nf: 2}    # MN1, MN2: gates inp, inn; drains outn, outp; sources tail; 2.0 um a finger
  load:  {w: 1.6, l: 0.5, nf: 2}     # MP1, MP2: triode loads, gates vctrl; 0.8 um a finger
  diode: {w: 0.3, l: 2.0, nf: 2}     # MP3, MP4: diode loads beside MP1, MP2; 0.15 um a finger; set fmin at ff
  tail:  {w: 4.0, l: 0.5, nf: 4}     # MN0: gate vbn, drain tail; 1.0 um a finger
dummies:
  l_max: 0.5        # longest end dummy gate; each row's dummies are as long as its gates up to this
operating:
  itail_ua: 60       # tail current of one cell, from the mirror (ring 300 uA at tt, 1.2 V, 27 C)
  vctrl_lo: 0.12     # V, fastest end of the control range
  vctrl_hi: 0.96     # V, slowest end of the control range
