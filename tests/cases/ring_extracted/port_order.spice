* port_order: small.spice with outp and outn swapped on the .subckt line
.subckt ring outn outp vctrl vbn VDD VSS
X0 outp vctrl VDD VDD sg13_lv_pmos w=0.8u l=0.5u pre_layout=0
.ends ring
