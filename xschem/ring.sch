v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: five delay cells, links 1-2 crossed, 2-3 straight, 3-4 crossed, 4-5 straight, 5-1 crossed} -1100 -400 0 0 0.4 0.4 {}
T {A dcell does not invert (outp - outn follows inp - inn), so the three crossed links give the loop
its odd sign. Cell 5's outputs are the taps for the buffer.
Cell 5's tail has its own bias (vbn5): the enable of the control path releases it after cells 1 to 4,
so that the ring starts in its differential mode.} -1100 -360 0 0 0.25 0.25 {}
C {devices/opin.sym} 1300 -200 0 0 {name=p1 lab=outp}
C {devices/opin.sym} 1300 -160 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1300 -200 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -1300 -160 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -1300 -120 0 0 {name=p5 lab=vbn5}
C {devices/iopin.sym} -1300 -260 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1300 200 2 0 {name=p7 lab=VSS}
C {dcell.sym} -1000 0 0 0 {name=x1}
C {devices/lab_pin.sym} -1100 -60 0 0 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -1100 -20 0 0 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -900 -20 2 0 {name=l3 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} -900 20 2 0 {name=l4 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} -1100 20 0 0 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -1100 60 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -1000 -120 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1000 120 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {dcell.sym} -500 0 0 0 {name=x2}
C {devices/lab_pin.sym} -600 -60 0 0 {name=l9 sig_type=std_logic lab=n1n}
C {devices/lab_pin.sym} -600 -20 0 0 {name=l10 sig_type=std_logic lab=n1p}
C {devices/lab_pin.sym} -400 -20 2 0 {name=l11 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} -400 20 2 0 {name=l12 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} -600 20 0 0 {name=l13 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -600 60 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -500 -120 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 120 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {dcell.sym} 0 0 0 0 {name=x3}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l17 sig_type=std_logic lab=n2p}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l18 sig_type=std_logic lab=n2n}
C {devices/lab_pin.sym} 100 -20 2 0 {name=l19 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 100 20 2 0 {name=l20 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} -100 20 0 0 {name=l21 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -100 60 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 -120 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 120 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {dcell.sym} 500 0 0 0 {name=x4}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l25 sig_type=std_logic lab=n3n}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l26 sig_type=std_logic lab=n3p}
C {devices/lab_pin.sym} 600 -20 2 0 {name=l27 sig_type=std_logic lab=n4p}
C {devices/lab_pin.sym} 600 20 2 0 {name=l28 sig_type=std_logic lab=n4n}
C {devices/lab_pin.sym} 400 20 0 0 {name=l29 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 400 60 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 -120 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 120 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {dcell.sym} 1000 0 0 0 {name=x5}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l33 sig_type=std_logic lab=n4p}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l34 sig_type=std_logic lab=n4n}
C {devices/lab_pin.sym} 1100 -20 2 0 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 20 2 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 20 0 0 {name=l37 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 900 60 0 0 {name=l38 sig_type=std_logic lab=vbn5}
C {devices/lab_pin.sym} 1000 -120 3 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 120 1 0 {name=l40 sig_type=std_logic lab=VSS}
