* hierarchical: ring of two cells of one device and one capacitor each
.subckt ring outp outn vctrl vbn VDD VSS
x1 outp outn mid vbn VDD VSS cell
x2 mid mid outn vbn VDD VSS cell
.ends
.subckt cell a b c vbn VDD VSS
XM1 a b c VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C1 a VSS 1f
.ends
