# Model cases

Design points for tests/test_model.py, written for those tests. Each is designs/vco.yaml with one
value changed so that the model must stop with an error naming the table field.

| file | change | what the model must say |
|---|---|---|
| load_l_2p5.yaml | loads 1.6/2.5 um | l = 2.5 um is off the table grid (0.13 to 2 um) |
| itail_2000.yaml | 2000 uA a tail | the tail mirror cannot carry it within VGS 1.32 V |
