* ring: generated from xschem/ring.sch by xschem; do not edit.
* Made by: make netlist (bash xschem/netlist.sh ring), after regora annotate wrote the sizes.
.subckt ring outp outn vg vbn vbn5 VDD VSS
*.PININFO outp:O outn:O vg:I vbn:I vbn5:I VDD:B VSS:B
x1 outn outp n1p n1n vg vbn VDD VSS dcell
x2 n1n n1p n2p n2n vg vbn VDD VSS dcell
x3 n2p n2n n3p n3n vg vbn VDD VSS dcell
x4 n3n n3p n4p n4n vg vbn VDD VSS dcell
x5 n4p n4n outp outn vg vbn5 VDD VSS dcell
.ends

* expanding   symbol:  dcell.sym # of pins=8
.subckt dcell inp inn outp outn vg vbn VDD VSS
*.PININFO inp:I inn:I outp:O outn:O vg:I vbn:I VDD:B VSS:B
XMN1 outn inp tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=1
XMN2 outp inn tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=1
XMP1 outp vg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=8 m=1
XMP2 outn vg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=8 m=1
XMN0 tail vbn VSS VSS sg13_lv_nmos w=5.2u l=0.7u ng=4 m=1
XMD1 tail tail tail VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
XMD2 tail tail tail VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
.ends

