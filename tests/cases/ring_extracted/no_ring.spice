* no_ring: the devices of small.spice in a subcircuit named dcell
.subckt dcell outp outn vctrl vbn VDD VSS
X0 outp vctrl VDD VDD sg13_lv_pmos w=0.8u l=0.5u pre_layout=0
.ends dcell
