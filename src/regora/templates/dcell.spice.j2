.subckt dcell inp inn outp outn vg vbn VDD VSS
*.PININFO inp:I inn:I outp:O outn:O vg:I vbn:I VDD:B VSS:B
XMN1 outn inp tail VSS sg13_lv_nmos {{ mos("MN1") }}
XMN2 outp inn tail VSS sg13_lv_nmos {{ mos("MN2") }}
XMP1 outp vg VDD VDD sg13_lv_pmos {{ mos("MP1") }}
XMP2 outn vg VDD VDD sg13_lv_pmos {{ mos("MP2") }}
XMN0 tail vbn VSS VSS sg13_lv_nmos {{ mos("MN0") }}
XMD1 tail tail tail VSS sg13_lv_nmos {{ mos("MD1") }}
XMD2 tail tail tail VSS sg13_lv_nmos {{ mos("MD2") }}
.ends
