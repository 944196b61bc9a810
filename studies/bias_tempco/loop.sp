* bias_tempco: the loop of the plain beta multiplier, opened at dn by an ideal source VX.
* VX forces v(dn); MN1 (diode) then carries I1 = i(v.xb.vsense1), and MP1 delivers
* I_MP1 = I1 + i(vx) into dn. Loop gain G = I_MP1 / I1: the closed circuit has a DC state
* wherever G = 1; a state is stable where G falls through 1 as v(dn) rises.
* Filled in by run.py: @MOS@ @RES@, @TEMP@ (C), @VDD@ (V), @SIZES@.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES@
.include beta.cir
.temp @TEMP@
.options gmin=1e-15
VDD vdd 0 @VDD@
VX dn 0 0
XB vdd 0 dn p beta_plain @SIZES@
.control
set num_threads=1
dc VX 0 0.8 0.005
let i1 = i(v.xb.vsense1)
let imp1 = i(v.xb.vsense1) + i(vx)
wrdata loop.txt i1 imp1 v(p)
.endc
.end
