* ctrl: generated from xschem/ctrl.sch by xschem; do not edit.
* Made by: make netlist (bash xschem/netlist.sh ctrl), after regora annotate wrote the sizes.
.subckt ctrl vctrl vg vbn en vbt vbt5 kick VDD VSS
*.PININFO vctrl:I vg:O vbn:I en:I vbt:O vbt5:O kick:O VDD:B VSS:B
XMB1 vbp vbn VSS VSS sg13_lv_nmos w=1.3u l=0.7u ng=1 m=1
XMB2 vbp vbp VDD VDD sg13_lv_pmos w=16u l=1u ng=16 m=1
XMT ot vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=4 m=1
XMA oa vr ot ot sg13_lv_pmos w=4u l=1u ng=2 m=1
XMB ob vctrl ot ot sg13_lv_pmos w=4u l=1u ng=2 m=1
XMC oa oa VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XMD ob oa VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XME og ob VSS VSS sg13_lv_nmos w=6u l=1u ng=6 m=1
XMF og vbp VDD VDD sg13_lv_pmos w=6u l=1u ng=6 m=1
XCC og ob cap_cmim w=8.0e-6 l=8.0e-6 m=1
XMS xd og vr VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XR1 vr VSS VSS rppd w=0.5e-6 l=128.0e-6 m=1 b=0
XMO xd vbp VDD VDD sg13_lv_pmos w=0.9u l=1u ng=1 m=1
XMP1 xd xd VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XMP2 yd xd VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
XMN1 yd yd VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XMN2 vg yd VSS VSS sg13_lv_nmos w=4u l=1u ng=4 m=1
XMR vg vg VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMI1 enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI3 e5b nd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI5 e5 e5b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI2 enb en VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI4 e5b nd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI6 e5 e5b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG1 vbt en vbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMG4 vbt5 e5 vbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMG2 vbt enb vbn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMG5 vbt5 e5b vbn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMG3 vbt enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG6 vbt5 e5b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD1 nd enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI7 kg enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI8 kg e5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI9 nk enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI10 kg e5 nk VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMK kick kg VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMD2 nx vbp VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XMD3 nd enb nx VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMDC VDD nd VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
.ends
