* a ring whose fifth cell is doubled with spaces around the = of its m (ngspice reads m = 2 as m=2)
.subckt ring outp outn vg vbn vbn5 VDD VSS
x1 outn outp n1p n1n vg vbn VDD VSS dcell
x2 n1n n1p n2p n2n vg vbn VDD VSS dcell
x3 n2p n2n n3p n3n vg vbn VDD VSS dcell
x4 n3n n3p n4p n4n vg vbn VDD VSS dcell
x5 n4p n4n outp outn vg vbn5 VDD VSS dcell m = 2
.ends
