v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell: differential delay cell of the ring (the paper's Fig. 3 cell)} -320 -480 0 0 0.4 0.4 {}
T {MN1, MN2: pair, gates inp, inn, drains outn, outp, sources tail
MP1, MP2: loads, gates on vg from the replica of the control path
MN0: tail source, gate vbn
MD1, MD2: the end dummies of MN1 and MN2 as drawn (gate, drain and source on tail), so that
LVS finds them in the schematic too
Sizes are written by regora annotate from the design point.} -320 -450 0 0 0.25 0.25 {}
N -240 -300 -160 -300 {lab=VDD}
N -160 -300 160 -300 {lab=VDD}
N -160 -300 -160 -230 {lab=VDD}
N 160 -300 160 -230 {lab=VDD}
N -240 -200 -160 -200 {lab=VDD}
N 160 -200 240 -200 {lab=VDD}
N -160 -170 -160 -140 {lab=outn}
N -160 -140 -160 -100 {lab=outn}
N -160 -100 -160 -30 {lab=outn}
N -240 -100 -160 -100 {lab=outn}
N 160 -170 160 -140 {lab=outp}
N 160 -140 160 -100 {lab=outp}
N 160 -100 160 -30 {lab=outp}
N 160 -100 240 -100 {lab=outp}
N -120 -200 0 -200 {lab=vg}
N 0 -200 120 -200 {lab=vg}
N 0 -200 0 -170 {lab=vg}
N -240 0 -200 0 {lab=inp}
N 200 0 240 0 {lab=inn}
N -160 0 -80 0 {lab=VSS}
N 80 0 160 0 {lab=VSS}
N -160 30 -160 60 {lab=tail}
N 160 30 160 60 {lab=tail}
N -160 60 0 60 {lab=tail}
N 0 60 160 60 {lab=tail}
N 0 60 0 90 {lab=tail}
N -80 120 -40 120 {lab=vbn}
N 0 120 80 120 {lab=VSS}
N 0 150 0 180 {lab=VSS}
N -60 180 0 180 {lab=VSS}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 240 0 2 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -100 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -240 -100 2 0 {name=p4 lab=outn}
C {devices/ipin.sym} 0 -170 3 0 {name=p5 lab=vg}
C {devices/ipin.sym} -80 120 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -240 -300 2 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -60 180 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=MN1 l=0.13u w=4.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 1 {name=MN2 l=0.13u w=4.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=MP1 l=0.5u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -200 0 1 {name=MP2 l=0.5u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MN0 l=0.7u w=5.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -200 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 120 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 60 3 0 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=MD1 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MD2 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 270 2 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 300 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 330 2 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 270 2 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 300 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 330 2 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 560 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
