* small: a flat ring in the form signoff extract writes, two kit devices
.subckt ring outp outn vctrl vbn VDD VSS
X0 outp__t1 vctrl VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u
+ w=0.8u l=0.5u pre_layout=0
X1 outn__t1 outp__t2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
R0 outp outp__t1 12.5
R1 outp__t1 outp__t2 3.1
R2 outn outn__t1 8.0
C0 outp VSS 1.2e-16
C1 outn VSS 1.1e-16
.ends ring
