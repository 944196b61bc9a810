.subckt ring outp outn vg vbn vbn5 VDD VSS
*.PININFO outp:O outn:O vg:I vbn:I vbn5:I VDD:B VSS:B
x1 outn outp n1p n1n vg vbn VDD VSS dcell
x2 n1n n1p n2p n2n vg vbn VDD VSS dcell
x3 n2p n2n n3p n3n vg vbn VDD VSS dcell
x4 n3n n3p n4p n4n vg vbn VDD VSS dcell
x5 n4p n4n outp outn vg vbn5 VDD VSS dcell
.ends

{% include "dcell.spice.j2" %}
