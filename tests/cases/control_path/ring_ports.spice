* ring of the control-path study's cases: the port vbn5 is missing
.subckt ring outp outn vg vbn VDD VSS
x1 outn outp n1p n1n vg vbn VDD VSS dcell
x2 n1n n1p n2p n2n vg vbn VDD VSS dcell
x3 n2p n2n n3p n3n vg vbn VDD VSS dcell
x4 n3n n3p n4p n4n vg vbn VDD VSS dcell
x5 n4p n4n outp outn vg vbn VDD VSS dcell
.ends
