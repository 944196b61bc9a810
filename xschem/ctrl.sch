v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl: control path of the VCO} -600 -760 0 0 0.4 0.4 {}
T {vctrl drives an OTA that servoes vr to vctrl across the rppd R1. The servo current, less the
offset of MO, is mirrored 1:1 by MP1 and MP2, then by MN1 and MN2 at the design point's ratio into
the replica MR, whose gate vg drives the ring's loads.
en low holds vbt and vbt5 (the ring's tail biases) at VSS; en high passes vbn to vbt at once and
to vbt5 after the delay node nd has charged. Between the two, kg (en and not e5) turns MK on, so
kick holds the ring's outp low; with en low MK is off and the ring nodes sit at VDD.
Sizes are written by regora annotate from the design point.} -600 -720 0 0 0.25 0.25 {}
T {Bias} -120 -500 0 0 0.3 0.3 {}
T {OTA} 430 -500 0 0 0.3 0.3 {}
T {V-to-I} 1730 -500 0 0 0.3 0.3 {}
T {Mirrors and replica} 2230 -500 0 0 0.3 0.3 {}
T {Enable and start} 3330 -500 0 0 0.3 0.3 {}
N 20 120 20 90 {lab=vbp}
N 20 180 20 210 {lab=VSS}
N -20 150 -60 150 {lab=vbn}
N 20 150 20 180 {lab=VSS}
N 20 -280 20 -310 {lab=VDD}
N 20 -220 20 -190 {lab=vbp}
N -20 -250 -40 -250 {lab=vbp}
N -40 -250 -40 -190 {lab=vbp}
N -40 -190 20 -190 {lab=vbp}
N 20 -250 20 -280 {lab=VDD}
N 720 -380 720 -410 {lab=VDD}
N 720 -320 720 -290 {lab=ot}
N 680 -350 640 -350 {lab=vbp}
N 720 -350 720 -380 {lab=VDD}
N 570 -130 570 -160 {lab=ot}
N 570 -70 570 -40 {lab=oa}
N 530 -100 490 -100 {lab=vr}
N 570 -100 570 -130 {lab=ot}
N 870 -130 870 -160 {lab=ot}
N 870 -70 870 -40 {lab=ob}
N 830 -100 790 -100 {lab=vctrl}
N 870 -100 870 -130 {lab=ot}
N 570 170 570 140 {lab=oa}
N 570 230 570 260 {lab=VSS}
N 530 200 510 200 {lab=oa}
N 510 200 510 140 {lab=oa}
N 510 140 570 140 {lab=oa}
N 570 200 570 230 {lab=VSS}
N 870 170 870 140 {lab=ob}
N 870 230 870 260 {lab=VSS}
N 830 200 790 200 {lab=oa}
N 870 200 870 230 {lab=VSS}
N 1220 170 1220 140 {lab=og}
N 1220 230 1220 260 {lab=VSS}
N 1180 200 1140 200 {lab=ob}
N 1220 200 1220 230 {lab=VSS}
N 1220 -380 1220 -410 {lab=VDD}
N 1220 -320 1220 -290 {lab=og}
N 1180 -350 1140 -350 {lab=vbp}
N 1220 -350 1220 -380 {lab=VDD}
N 1450 -130 1450 -160 {lab=og}
N 1450 -70 1450 -40 {lab=ob}
N 1870 -80 1870 -110 {lab=xd}
N 1870 -20 1870 10 {lab=vr}
N 1830 -50 1790 -50 {lab=og}
N 1870 -50 1970 -50 {lab=VSS}
N 1870 220 1870 190 {lab=vr}
N 1870 280 1870 310 {lab=VSS}
N 1870 -380 1870 -410 {lab=VDD}
N 1870 -320 1870 -290 {lab=xd}
N 1830 -350 1790 -350 {lab=vbp}
N 1870 -350 1870 -380 {lab=VDD}
N 2370 -380 2370 -410 {lab=VDD}
N 2370 -320 2370 -290 {lab=xd}
N 2330 -350 2310 -350 {lab=xd}
N 2310 -350 2310 -290 {lab=xd}
N 2310 -290 2370 -290 {lab=xd}
N 2370 -350 2370 -380 {lab=VDD}
N 2670 -380 2670 -410 {lab=VDD}
N 2670 -320 2670 -290 {lab=yd}
N 2630 -350 2590 -350 {lab=xd}
N 2670 -350 2670 -380 {lab=VDD}
N 2670 120 2670 90 {lab=yd}
N 2670 180 2670 210 {lab=VSS}
N 2630 150 2610 150 {lab=yd}
N 2610 150 2610 90 {lab=yd}
N 2610 90 2670 90 {lab=yd}
N 2670 150 2670 180 {lab=VSS}
N 2970 120 2970 90 {lab=vg}
N 2970 180 2970 210 {lab=VSS}
N 2930 150 2890 150 {lab=yd}
N 2970 150 2970 180 {lab=VSS}
N 2970 -380 2970 -410 {lab=VDD}
N 2970 -320 2970 -290 {lab=vg}
N 2930 -350 2910 -350 {lab=vg}
N 2910 -350 2910 -290 {lab=vg}
N 2910 -290 2970 -290 {lab=vg}
N 2970 -350 2970 -380 {lab=VDD}
N 3470 -30 3470 -60 {lab=enb}
N 3470 30 3470 60 {lab=VSS}
N 3430 0 3390 0 {lab=en}
N 3470 0 3470 30 {lab=VSS}
N 4370 -30 4370 -60 {lab=e5b}
N 4370 30 4370 60 {lab=VSS}
N 4330 0 4290 0 {lab=nd}
N 4370 0 4370 30 {lab=VSS}
N 4670 -30 4670 -60 {lab=e5}
N 4670 30 4670 60 {lab=VSS}
N 4630 0 4590 0 {lab=e5b}
N 4670 0 4670 30 {lab=VSS}
N 3470 -330 3470 -360 {lab=VDD}
N 3470 -270 3470 -240 {lab=enb}
N 3430 -300 3390 -300 {lab=en}
N 3470 -300 3470 -330 {lab=VDD}
N 4370 -330 4370 -360 {lab=VDD}
N 4370 -270 4370 -240 {lab=e5b}
N 4330 -300 4290 -300 {lab=nd}
N 4370 -300 4370 -330 {lab=VDD}
N 4670 -330 4670 -360 {lab=VDD}
N 4670 -270 4670 -240 {lab=e5}
N 4630 -300 4590 -300 {lab=e5b}
N 4670 -300 4670 -330 {lab=VDD}
N 5170 -30 5170 -60 {lab=vbt}
N 5170 30 5170 60 {lab=vbn}
N 5130 0 5090 0 {lab=en}
N 5170 0 5270 0 {lab=VSS}
N 5570 -30 5570 -60 {lab=vbt5}
N 5570 30 5570 60 {lab=vbn}
N 5530 0 5490 0 {lab=e5}
N 5570 0 5670 0 {lab=VSS}
N 5170 -330 5170 -360 {lab=vbn}
N 5170 -270 5170 -240 {lab=vbt}
N 5130 -300 5090 -300 {lab=enb}
N 5170 -300 5270 -300 {lab=VDD}
N 5570 -330 5570 -360 {lab=vbn}
N 5570 -270 5570 -240 {lab=vbt5}
N 5530 -300 5490 -300 {lab=e5b}
N 5570 -300 5670 -300 {lab=VDD}
N 5170 270 5170 240 {lab=vbt}
N 5170 330 5170 360 {lab=VSS}
N 5130 300 5090 300 {lab=enb}
N 5170 300 5170 330 {lab=VSS}
N 5570 270 5570 240 {lab=vbt5}
N 5570 330 5570 360 {lab=VSS}
N 5530 300 5490 300 {lab=e5b}
N 5570 300 5570 330 {lab=VSS}
N 3820 270 3820 240 {lab=nd}
N 3820 330 3820 360 {lab=VSS}
N 3780 300 3740 300 {lab=enb}
N 3820 300 3820 330 {lab=VSS}
N 5970 -30 5970 -60 {lab=kg}
N 5970 30 5970 60 {lab=VSS}
N 5930 0 5890 0 {lab=enb}
N 5970 0 5970 30 {lab=VSS}
N 6270 -30 6270 -60 {lab=kg}
N 6270 30 6270 60 {lab=VSS}
N 6230 0 6190 0 {lab=e5}
N 6270 0 6270 30 {lab=VSS}
N 5970 -630 5970 -660 {lab=VDD}
N 5970 -570 5970 -540 {lab=nk}
N 5930 -600 5890 -600 {lab=enb}
N 5970 -600 5970 -630 {lab=VDD}
N 5970 -330 5970 -360 {lab=nk}
N 5970 -270 5970 -240 {lab=kg}
N 5930 -300 5890 -300 {lab=e5}
N 5970 -300 6070 -300 {lab=VDD}
N 6670 -30 6670 -60 {lab=kick}
N 6670 30 6670 60 {lab=VSS}
N 6630 0 6590 0 {lab=kg}
N 6670 0 6670 30 {lab=VSS}
N 3820 -330 3820 -360 {lab=VDD}
N 3820 -270 3820 -240 {lab=nx}
N 3780 -300 3740 -300 {lab=vbp}
N 3820 -300 3820 -330 {lab=VDD}
N 3820 -30 3820 -60 {lab=nx}
N 3820 30 3820 60 {lab=nd}
N 3780 0 3740 0 {lab=enb}
N 3820 0 3920 0 {lab=VDD}
N 4070 270 4070 240 {lab=VDD}
N 4070 330 4070 360 {lab=VDD}
N 4030 300 3990 300 {lab=nd}
N 4070 300 4070 270 {lab=VDD}
C {devices/ipin.sym} -500 -350 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -500 -290 2 0 {name=p2 lab=vg}
C {devices/ipin.sym} -500 -230 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -500 -170 0 0 {name=p4 lab=en}
C {devices/opin.sym} -500 -110 2 0 {name=p5 lab=vbt}
C {devices/opin.sym} -500 -50 2 0 {name=p6 lab=vbt5}
C {devices/opin.sym} -500 10 2 0 {name=p7 lab=kick}
C {devices/iopin.sym} -500 70 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -500 130 2 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB1 l=0.7u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 210 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 150 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MB2 l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l5 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=MT l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -290 2 0 {name=l7 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 640 -350 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=MA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -160 2 0 {name=l9 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 570 -40 2 0 {name=l10 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 490 -100 0 0 {name=l11 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -100 0 0 {name=MB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -160 2 0 {name=l12 sig_type=std_logic lab=ot}
C {devices/lab_pin.sym} 870 -40 2 0 {name=l13 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 790 -100 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=MC l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 140 2 0 {name=l15 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 570 260 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=MD l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 140 2 0 {name=l17 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 870 260 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 200 0 0 {name=l19 sig_type=std_logic lab=oa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=ME l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 140 2 0 {name=l20 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1220 260 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l22 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=MF l=1u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -290 2 0 {name=l24 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1140 -350 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1450 -100 0 0 {name=CC model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -160 2 0 {name=l26 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1450 -40 2 0 {name=l27 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -50 0 0 {name=MS l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -110 2 0 {name=l28 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1870 10 2 0 {name=l29 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1790 -50 0 0 {name=l30 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1970 -50 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1870 250 0 0 {name=R1 w=0.5e-6 l=128.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1870 190 2 0 {name=l32 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1870 310 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -350 0 0 {name=MO l=1u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -410 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1870 -290 2 0 {name=l35 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1790 -350 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -350 0 0 {name=MP1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 -410 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 -290 2 0 {name=l38 sig_type=std_logic lab=xd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -350 0 0 {name=MP2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 -410 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2670 -290 2 0 {name=l40 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 2590 -350 0 0 {name=l41 sig_type=std_logic lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 150 0 0 {name=MN1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 90 2 0 {name=l42 sig_type=std_logic lab=yd}
C {devices/lab_pin.sym} 2670 210 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 150 0 0 {name=MN2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 90 2 0 {name=l44 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2970 210 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2890 150 0 0 {name=l46 sig_type=std_logic lab=yd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -350 0 0 {name=MR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 -410 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2970 -290 2 0 {name=l48 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 0 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -60 2 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3470 60 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3390 0 0 0 {name=l51 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 0 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4370 -60 2 0 {name=l52 sig_type=std_logic lab=e5b}
C {devices/lab_pin.sym} 4370 60 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4290 0 0 0 {name=l54 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 0 0 0 {name=MI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4670 -60 2 0 {name=l55 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 4670 60 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4590 0 0 0 {name=l57 sig_type=std_logic lab=e5b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -300 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3470 -360 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3470 -240 2 0 {name=l59 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3390 -300 0 0 {name=l60 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 -300 0 0 {name=MI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4370 -360 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4370 -240 2 0 {name=l62 sig_type=std_logic lab=e5b}
C {devices/lab_pin.sym} 4290 -300 0 0 {name=l63 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 -300 0 0 {name=MI6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4670 -360 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4670 -240 2 0 {name=l65 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 4590 -300 0 0 {name=l66 sig_type=std_logic lab=e5b}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 0 0 0 {name=MG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5170 -60 2 0 {name=l67 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 5170 60 2 0 {name=l68 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5090 0 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5270 0 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 0 0 0 {name=MG4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5570 -60 2 0 {name=l71 sig_type=std_logic lab=vbt5}
C {devices/lab_pin.sym} 5570 60 2 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5490 0 0 0 {name=l73 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 5670 0 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 -300 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5170 -360 2 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5170 -240 2 0 {name=l76 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 5090 -300 0 0 {name=l77 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 5270 -300 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 -300 0 0 {name=MG5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5570 -360 2 0 {name=l79 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 5570 -240 2 0 {name=l80 sig_type=std_logic lab=vbt5}
C {devices/lab_pin.sym} 5490 -300 0 0 {name=l81 sig_type=std_logic lab=e5b}
C {devices/lab_pin.sym} 5670 -300 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 300 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5170 240 2 0 {name=l83 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 5170 360 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5090 300 0 0 {name=l85 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 5550 300 0 0 {name=MG6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5570 240 2 0 {name=l86 sig_type=std_logic lab=vbt5}
C {devices/lab_pin.sym} 5570 360 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5490 300 0 0 {name=l88 sig_type=std_logic lab=e5b}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 240 2 0 {name=l89 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 3820 360 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 300 0 0 {name=l91 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 5950 0 0 0 {name=MI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5970 -60 2 0 {name=l92 sig_type=std_logic lab=kg}
C {devices/lab_pin.sym} 5970 60 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5890 0 0 0 {name=l94 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 6250 0 0 0 {name=MI8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6270 -60 2 0 {name=l95 sig_type=std_logic lab=kg}
C {devices/lab_pin.sym} 6270 60 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6190 0 0 0 {name=l97 sig_type=std_logic lab=e5}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 -600 0 0 {name=MI9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5970 -660 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5970 -540 2 0 {name=l99 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 5890 -600 0 0 {name=l100 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 -300 0 0 {name=MI10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5970 -360 2 0 {name=l101 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 5970 -240 2 0 {name=l102 sig_type=std_logic lab=kg}
C {devices/lab_pin.sym} 5890 -300 0 0 {name=l103 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 6070 -300 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 0 0 0 {name=MK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 -60 2 0 {name=l105 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 6670 60 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6590 0 0 0 {name=l107 sig_type=std_logic lab=kg}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -360 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -240 2 0 {name=l109 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 3740 -300 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -60 2 0 {name=l111 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 3820 60 2 0 {name=l112 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l113 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3920 0 2 0 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 300 0 0 {name=MDC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 240 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4070 360 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3990 300 0 0 {name=l117 sig_type=std_logic lab=nd}
