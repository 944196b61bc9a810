.subckt ctrl vctrl vg vbn en vbt vbt5 kick VDD VSS
*.PININFO vctrl:I vg:O vbn:I en:I vbt:O vbt5:O kick:O VDD:B VSS:B
XMB1 vbp vbn VSS VSS sg13_lv_nmos {{ mos("MB1") }}
XMB2 vbp vbp VDD VDD sg13_lv_pmos {{ mos("MB2") }}
XMT ot vbp VDD VDD sg13_lv_pmos {{ mos("MT") }}
XMA oa vr ot ot sg13_lv_pmos {{ mos("MA") }}
XMB ob vctrl ot ot sg13_lv_pmos {{ mos("MB") }}
XMC oa oa VSS VSS sg13_lv_nmos {{ mos("MC") }}
XMD ob oa VSS VSS sg13_lv_nmos {{ mos("MD") }}
XME og ob VSS VSS sg13_lv_nmos {{ mos("ME") }}
XMF og vbp VDD VDD sg13_lv_pmos {{ mos("MF") }}
XCC og ob cap_cmim {{ attrs("CC") }}
XMS xd og vr VSS sg13_lv_nmos {{ mos("MS") }}
XR1 vr VSS VSS rppd {{ attrs("R1") }}
XMO xd vbp VDD VDD sg13_lv_pmos {{ mos("MO") }}
XMP1 xd xd VDD VDD sg13_lv_pmos {{ mos("MP1") }}
XMP2 yd xd VDD VDD sg13_lv_pmos {{ mos("MP2") }}
XMN1 yd yd VSS VSS sg13_lv_nmos {{ mos("MN1") }}
XMN2 vg yd VSS VSS sg13_lv_nmos {{ mos("MN2") }}
XMR vg vg VDD VDD sg13_lv_pmos {{ mos("MR") }}
XMI1 enb en VSS VSS sg13_lv_nmos {{ mos("MI1") }}
XMI3 e5b nd VSS VSS sg13_lv_nmos {{ mos("MI3") }}
XMI5 e5 e5b VSS VSS sg13_lv_nmos {{ mos("MI5") }}
XMI2 enb en VDD VDD sg13_lv_pmos {{ mos("MI2") }}
XMI4 e5b nd VDD VDD sg13_lv_pmos {{ mos("MI4") }}
XMI6 e5 e5b VDD VDD sg13_lv_pmos {{ mos("MI6") }}
XMG1 vbt en vbn VSS sg13_lv_nmos {{ mos("MG1") }}
XMG4 vbt5 e5 vbn VSS sg13_lv_nmos {{ mos("MG4") }}
XMG2 vbt enb vbn VDD sg13_lv_pmos {{ mos("MG2") }}
XMG5 vbt5 e5b vbn VDD sg13_lv_pmos {{ mos("MG5") }}
XMG3 vbt enb VSS VSS sg13_lv_nmos {{ mos("MG3") }}
XMG6 vbt5 e5b VSS VSS sg13_lv_nmos {{ mos("MG6") }}
XMD1 nd enb VSS VSS sg13_lv_nmos {{ mos("MD1") }}
XMI7 kg enb VSS VSS sg13_lv_nmos {{ mos("MI7") }}
XMI8 kg e5 VSS VSS sg13_lv_nmos {{ mos("MI8") }}
XMI9 nk enb VDD VDD sg13_lv_pmos {{ mos("MI9") }}
XMI10 kg e5 nk VDD sg13_lv_pmos {{ mos("MI10") }}
XMK kick kg VSS VSS sg13_lv_nmos {{ mos("MK") }}
XMD2 nx vbp VDD VDD sg13_lv_pmos {{ mos("MD2") }}
XMD3 nd enb nx VDD sg13_lv_pmos {{ mos("MD3") }}
XMDC VDD nd VDD VDD sg13_lv_pmos {{ mos("MDC") }}
.ends
