* bias_tempco: start-up transient of one beta-multiplier variant.
* Filled in by run.py: @MOS@ @RES@, @TEMP@ (C), @VDD@ (V), @BLOCK@, @SIZES@,
* @SUPPLY@ (the VDD source: a PWL ramp from 0 V, or a constant), @IC@ (a .ic line or empty),
* @TSTEP@, @TSTOP@, @TMAX@ (s), @ION@ (A: the current that counts as running).
* uic: no operating point; every node without a .ic starts at 0 V.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib @MOS@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES@
.include beta.cir
.temp @TEMP@
.options gmin=1e-15
@SUPPLY@
XB vdd 0 dn p @BLOCK@ @SIZES@
@IC@
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
let iref = i(v.xb.vsense)
let idd = -i(vdd)
meas tran t_on when iref=@ION@ rise=1
meas tran iref_max max iref
let n = length(iref) - 1
let iref_end = iref[n]
let idd_end = idd[n]
let vdn_end = v(dn)[n]
let vp_end = v(p)[n]
echo "RESULT t_on=$&t_on iref_end=$&iref_end idd_end=$&idd_end iref_max=$&iref_max vdn_end=$&vdn_end vp_end=$&vp_end"
wrdata tran.txt iref v(dn) v(p) v(vdd)
.endc
.end
