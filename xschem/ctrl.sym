v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vctrl dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vg dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vbt dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbt5 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=kick dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {vctrl} -95 -46 0 0 0.2 0.2 {}
T {vbn} -95 -6 0 0 0.2 0.2 {}
T {en} -95 34 0 0 0.2 0.2 {}
T {vg} 95 -66 0 1 0.2 0.2 {}
T {vbt} 95 -26 0 1 0.2 0.2 {}
T {vbt5} 95 14 0 1 0.2 0.2 {}
T {kick} 95 54 0 1 0.2 0.2 {}
T {VDD} -10 -95 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
