* dcell with the pair's gates swapped
.subckt dcell inp inn outp outn vg vbn VDD VSS
XMN1 outn inn tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=1
XMN2 outp inp tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=1
XMP1 outp vg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=8 m=1
XMP2 outn vg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=8 m=1
XMN0 tail vbn VSS VSS sg13_lv_nmos w=5.2u l=0.7u ng=4 m=1
XMD1 tail tail tail VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
XMD2 tail tail tail VSS sg13_lv_nmos w=1.6u l=0.13u ng=2 m=1
.ends
