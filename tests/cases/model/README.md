# Model cases

Design points for tests/test_model.py and the studies that the model was checked with, written
for them.

candidate_g.yaml is candidate G (Design point: the first sizes of the delay cell), the design
point of designs/vco.yaml before the control path replaced it, with its loads on the load-gate
voltage vctrl. The model's tests, the model check study, the design point study's `design` and
`spot` modes and the extracted ring study's bias read it, so their figures stay those of the ring
they were made on.

The other cases are candidate G with one value changed, so that the model must stop with an
error naming the table field.

| file | change | what the model must say |
|---|---|---|
| load_l_2p5.yaml | loads 1.6/2.5 um | l = 2.5 um is off the table grid (0.13 to 2 um) |
| itail_2000.yaml | 2000 uA a tail | the tail mirror cannot carry it within VGS 1.32 V |
