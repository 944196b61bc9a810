* the m= of an own subcircuit on a continuation line
.subckt top a b VDD VSS
xa a b a b vg vbn VDD VSS
+ dcell M=1
.ends
