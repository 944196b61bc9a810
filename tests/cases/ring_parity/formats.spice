* The five-cell ring in upper case, with continuation lines, inline comments, expressions and M devices: loop -1
.PARAM WN=4u
.SUBCKT RING OUTP OUTN VCTRL VBN VDD VSS
X1 OUTN OUTP N1P N1N VCTRL VBN VDD VSS DCELL ; 5-1 crossed
X2 N1N N1P N2P N2N
+ VCTRL VBN VDD VSS
* a comment between continuation lines
+ DCELL
X3 N2P N2N N3P N3N VCTRL VBN VDD VSS DCELL $ 2-3 straight
X4 N3N N3P N4P N4N VCTRL VBN VDD VSS DCELL
X5 N4P N4N OUTP OUTN VCTRL VBN VDD VSS
+ DCELL
C1 OUTP OUTN 5f
.ENDS RING

.MODEL NCH NMOS LEVEL=1
.MODEL PCH PMOS LEVEL=1
.Subckt DCELL INP INN OUTP OUTN VCTRL VBN VDD VSS
MN1 OUTN INP TAIL VSS NCH W = {WN} L = 0.13u
XMN2 OUTP INN TAIL VSS SG13_LV_NMOS W={ WN * 1 } L='0.13u'
+ NG=2
MP1 OUTP VCTRL VDD VDD PCH W=1.6u L=0.5u
MP2 OUTN VCTRL VDD VDD PCH W=1.6u L=0.5u
MP3 OUTP OUTP VDD VDD PCH W=0.3u L=2u
MP4 OUTN OUTN VDD VDD PCH W=0.3u L=2u
MN0 TAIL VBN VSS VSS NCH W=4u L=0.5u
.Ends
