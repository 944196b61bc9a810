* m= on kit devices only, as xschem writes them
.subckt dcell inp inn outp outn vg vbn VDD VSS
XMN1 outn inp tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=1
XMN2 outp inn tail VSS sg13_lv_nmos w=4.8u l=0.13u ng=6 m=2
.ends
