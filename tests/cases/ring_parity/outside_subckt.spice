* A testbench deck with the ring instance outside any .subckt
xring outp outn vctrl vbn vdd 0 ring
vdd vdd 0 1.2
.end
