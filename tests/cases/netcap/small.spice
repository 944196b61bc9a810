* netcap case: three nets in pieces, summed below
.subckt small a b VSS
R0 a__x1 a__x2 10
C0 a__x1 VSS 1f
C1 a__x2 VSS 2.5e-15
C2 a__x2 b 0.5f
C3 b__y1 VSS 0.002p
c4 a__x1 a__x2 1f
.ends
* a: 1 + 2.5 + 0.5 + 1 = 5 fF; b: 0.5 + 2 = 2.5 fF; VSS: 1 + 2.5 + 2 = 5.5 fF; total 7 fF
