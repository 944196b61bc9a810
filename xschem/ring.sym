v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vg dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn5 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vg} -75 -46 0 0 0.2 0.2 {}
T {vbn} -75 -6 0 0 0.2 0.2 {}
T {vbn5} -75 34 0 0 0.2 0.2 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
T {VSS} -10 60 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
