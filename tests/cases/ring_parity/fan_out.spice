* The five-cell ring with a sixth dcell (x6) as output buffer on outp and outn (one output to two cells)
.subckt ring outp outn vctrl vbn VDD VSS
x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
x2 n1n n1p n2p n2n vctrl vbn VDD VSS dcell
x3 n2p n2n n3p n3n vctrl vbn VDD VSS dcell
x4 n3n n3p n4p n4n vctrl vbn VDD VSS dcell
x5 n4p n4n outp outn vctrl vbn VDD VSS dcell
x6 outp outn bufp bufn vctrl vbn VDD VSS dcell
.ends

.subckt dcell inp inn outp outn vctrl vbn VDD VSS
XMN1 outn inp tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMN2 outp inn tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMP1 outp vctrl VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=2 m=1
XMP2 outn vctrl VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=2 m=1
XMP3 outp outp VDD VDD sg13_lv_pmos w=0.3u l=2u ng=2 m=1
XMP4 outn outn VDD VDD sg13_lv_pmos w=0.3u l=2u ng=2 m=1
XMN0 tail vbn VSS VSS sg13_lv_nmos w=4u l=0.5u ng=4 m=1
.ends
