* a width that is not a number
.subckt dcell inp inn outp outn vg vbn VDD VSS
XMN1 outn inp tail VSS sg13_lv_nmos w=four l=0.13u ng=6 m=1
.ends
