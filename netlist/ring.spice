* ring: generated from xschem/ring.sch by xschem; do not edit.
* Made by: make netlist (bash xschem/netlist.sh ring), after regora annotate wrote the sizes.
.subckt ring outp outn vctrl vbn VDD VSS
*.PININFO outp:O outn:O vctrl:I vbn:I VDD:B VSS:B
x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
x2 n1n n1p n2p n2n vctrl vbn VDD VSS dcell
x3 n2p n2n n3p n3n vctrl vbn VDD VSS dcell
x4 n3n n3p n4p n4n vctrl vbn VDD VSS dcell
x5 n4p n4n outp outn vctrl vbn VDD VSS dcell
.ends

* expanding   symbol:  dcell.sym # of pins=8
.subckt dcell inp inn outp outn vctrl vbn VDD VSS
*.PININFO inp:I inn:I outp:O outn:O vctrl:I vbn:I VDD:B VSS:B
XMN1 outn inp tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMN2 outp inn tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMP1 outp vctrl VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=2 m=1
XMP2 outn vctrl VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=2 m=1
XMP3 outp outp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=2 m=1
XMP4 outn outn VDD VDD sg13_lv_pmos w=0.3u l=2u ng=2 m=1
XMN0 tail vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1
XMD1 tail tail tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMD2 tail tail tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends

