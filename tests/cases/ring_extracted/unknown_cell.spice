* unknown_cell: the ring calls dcell, which the file does not define
.subckt ring outp outn vctrl vbn VDD VSS
x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
X0 outp vctrl VDD VDD sg13_lv_pmos w=0.8u l=0.5u pre_layout=0
.ends
