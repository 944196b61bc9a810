* One rppd resistor of the bias_tempco study (R1 of beta.cir) with a fixed voltage across it.
* Filled in by tests/test_study_bias.py: @V@ (V across R1), @W@ @L@ (R1's w and l), @TEMP@ (C).
* R = @V@ / I(R1) is the second simulation of the study's reference current I = v(sr) / R1.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp @TEMP@
.options gmin=1e-15
V1 sx 0 @V@
XR1 sx 0 0 rppd w=@W@ l=@L@ b=0
.control
set num_threads=1
op
let ir = -i(v1)
echo "RESULT ir=$&ir"
.endc
.end
