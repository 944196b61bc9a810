* A netlist whose first line after this comment is a continuation line
+ x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
