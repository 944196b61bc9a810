* no_devices: the wiring of small.spice without its transistors
.subckt ring outp outn vctrl vbn VDD VSS
R0 outp outp__t1 12.5
C0 outp VSS 1.2e-16
.ends ring
