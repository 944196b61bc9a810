v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vg dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {inp} -75 -66 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vg} -75 14 0 0 0.2 0.2 {}
T {vbn} -75 54 0 0 0.2 0.2 {}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
