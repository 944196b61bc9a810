* no_ends: small.spice cut after its first resistor
.subckt ring outp outn vctrl vbn VDD VSS
X0 outp__t1 vctrl VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.5u pre_layout=0
X1 outn__t1 outp__t2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
R0 outp outp__t1 12.5
