* bias_tempco: DC operating point of one beta-multiplier variant at one corner point.
* Filled in by run.py: @MOS@ @RES@ (corner sections), @TEMP@ (C), @VDD@ (V), @BLOCK@
* (beta_plain or beta_su), @SIZES@ (instance parameters), @NODESET@ (a .nodeset line that
* forces the conducting solution, or empty).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES@
.include beta.cir
.temp @TEMP@
.options gmin=1e-15
VDD vdd 0 @VDD@
XB vdd 0 dn p @BLOCK@ @SIZES@
@NODESET@
.control
set num_threads=1
op
let iref = i(v.xb.vsense)
let idd = -i(vdd)
echo "RESULT iref=$&iref idd=$&idd vdn=$&v(dn) vp=$&v(p) vsr=$&v(xb.sr)"
.endc
.end
