* The five-cell ring without its dcell .subckt
.subckt ring outp outn vctrl vbn VDD VSS
x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
x2 n1n n1p n2p n2n vctrl vbn VDD VSS dcell
x3 n2p n2n n3p n3n vctrl vbn VDD VSS dcell
x4 n3n n3p n4p n4n vctrl vbn VDD VSS dcell
x5 n4p n4n outp outn vctrl vbn VDD VSS dcell
.ends
