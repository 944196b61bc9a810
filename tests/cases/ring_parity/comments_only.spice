* A netlist of comments only (no .subckt)
* x1 outn outp n1p n1n vctrl vbn VDD VSS dcell
