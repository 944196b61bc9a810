* tune bench of {{ name }}: ring and ctrl at vctrl {{ vctrl }} V (step {{ step }} of {{ steps }}), {{ corner }} {{ vdd }} V {{ temp }} C, res_{{ res }}
* written by `{{ command }}` from {{ path }}
* targets from the design point: the model's f here {{ predicted }} MHz ({{ pairing }}); duty at {{ f_lo }} and {{ f_hi }} MHz
{{ models }}
.include {{ ring_file }}
.include {{ ctrl_file }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VC vctrl 0 {{ vctrl }}
VEN en 0 PWL(0 0 {{ en_ns }}n 0 {{ en_ns + 0.1 }}n {{ vdd }})
* ideal reference into a diode of the tail's size, 1:1 to every tail
IREF 0 vbn {{ itail }}u
XMBR vbn vbn VSS VSS sg13_lv_nmos {{ tail }}
XC vctrl vg vbn en vbt vbt5 outp VDD VSS ctrl
* the ring's cells at the top level, so that the wiring reaches their nodes
XR1 outn outp n1p n1n vg vbt VDD VSS dcell
XR2 n1n n1p n2p n2n vg vbt VDD VSS dcell
XR3 n2p n2n n3p n3n vg vbt VDD VSS dcell
XR4 n3n n3p n4p n4n vg vbt VDD VSS dcell
XR5 n4p n4n outp outn vg vbt5 VDD VSS dcell
* wiring of every ring node, from the design point's fit
{% for node in nodes -%}
CW{{ loop.index0 }} {{ node }} VSS {{ wiring_ff }}f
{% endfor -%}
.temp {{ temp }}
.options klu
.control
set num_threads=1
set wr_singlescale
save outp outn vdd#branch vg
tran {{ step_ps }}p {{ tstop_ns }}n 0 {{ step_ps }}p
wrdata {{ data }} v(outp) v(outn) i(vdd) v(vg)
quit
.endc
.end
