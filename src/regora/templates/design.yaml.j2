# Design point of {{ spec_path }}, written by `{{ command }}`; do not edit, size again.
# Units: um for w and l (w is the total width of one device over its nf fingers), uA, V, MHz.
name: {{ name }}
origin: "{{ command }}"
dcell:
  pair:  {{ dev(groups.pair) }}    # MN1, MN2: gates inp, inn; drains outn, outp; sources tail
  load:  {{ dev(groups.load) }}    # MP1, MP2: loads, gates vg
{%- if "diode" in groups %}
  diode: {{ dev(groups.diode) }}    # MP3, MP4: diode loads beside MP1, MP2
{%- endif %}
  tail:  {{ dev(groups.tail) }}    # MN0: gate vbn, drain tail
dummies:
  l_max: {{ num(dummy_l_max) }}        # longest end dummy gate; each row's dummies are as long as its gates up to this
operating:
  itail_ua: {{ num(itail_ua) }}       # tail current of one cell, from the mirror
  vctrl_lo: {{ num(vctrl_lo) }}     # V, slow end of the control range
  vctrl_hi: {{ num(vctrl_hi) }}     # V, fast end
  sense: rising      # f rises with vctrl
ctrl:
  # reference branch: one tail finger into 16 PMOS fingers, each a bias unit
  bias_n:        {{ dev(ctrl.bias_n) }}   # MB1: gate vbn, drain vbp
  bias_p:        {{ dev(ctrl.bias_p) }}   # MB2: diode at vbp
  # two-stage OTA, PMOS input, Miller compensated
  ota_tail:      {{ dev(ctrl.ota_tail) }}   # MT
  ota_pair:      {{ dev(ctrl.ota_pair) }}   # MA (gate vr), MB (gate vctrl)
  ota_load:      {{ dev(ctrl.ota_load) }}   # MC (diode), MD
  ota_gain:      {{ dev(ctrl.ota_gain) }}   # ME
  ota_gain_load: {{ dev(ctrl.ota_gain_load) }}   # MF
  comp:          {{ passive(ctrl.comp) }}   # CC: cap_cmim from og to ob
  # V-to-I: the servo holds vr at vctrl across R1
  servo:         {{ dev(ctrl.servo) }}   # MS: gate og, source vr, drain xd
  res:           {{ passive(ctrl.res) }}   # R1: rppd, vr to VSS
  offset:        {{ dev(ctrl.offset) }}   # MO: into xd, a bias unit at 1 um wide, narrowed by the slow end's trim
  mirror_p:      {{ dev(ctrl.mirror_p) }}   # MP1 (diode at xd), MP2 (1:1 into yd)
  mirror_n:      {{ dev(ctrl.mirror_n) }}   # MN1: diode at yd
  mirror_n_out:  {{ dev(ctrl.mirror_n_out) }}   # MN2: from yd into vg
  replica:       {{ dev(ctrl.replica) }}   # MR: diode at vg, load fingers
  # enable: cells 1 to 4 released at once, cell 5 and the kick after the delay
  logic_n:       {{ dev(ctrl.logic_n) }}   # MI1, MI3, MI5, MI7, MI8
  logic_p:       {{ dev(ctrl.logic_p) }}   # MI2, MI4, MI6, MI9, MI10
  switch_n:      {{ dev(ctrl.switch_n) }}   # MG1, MG4
  switch_p:      {{ dev(ctrl.switch_p) }}   # MG2, MG5
  hold:          {{ dev(ctrl.hold) }}   # MG3, MG6, MD1
  kick:          {{ dev(ctrl.kick) }}   # MK
  delay_source:  {{ dev(ctrl.delay_source) }}   # MD2
  delay_switch:  {{ dev(ctrl.delay_switch) }}   # MD3
  delay_cap:     {{ dev(ctrl.delay_cap) }}   # MDC
sized:
  spec: {{ spec_path }}
  f_lo_mhz: {{ num(spec.f_lo_mhz) }}
  f_hi_mhz: {{ num(spec.f_hi_mhz) }}
  idd_max_ma: {{ num(spec.idd_max_ma) }}
  seed: {{ seed }}
  trials: {{ trials }}
  met: {{ met }}               # trials that met every condition
  pruned: {{ pruned }}
  best_trial: {{ best_trial }}
  wiring_ff: {{ num(wiring_ff) }}      # wiring a ring node
  reference: {{ reference }}
  idd_fmax_ma: {{ num(idd_fmax_ma) }}    # worst over the pairings, with the reference's spread
  mode_change_mhz: {{ mode_change }}    # f at the change of mode at tt
{%- if slow_share is not none %}
  slow_floor: {{ num(slow_floor) }}        # least share of the tail a load carries at vctrl_lo, ideal reference
  slow_share: {{ num(slow_share) }}      # the least reached, at {{ slow_where }}
{%- endif %}
# the model's f (MHz) at the nine steps from vctrl_lo to vctrl_hi, and the supply current at fmax
prediction:
{%- for row in prediction %}
  {{ row.name }}: {f: [{{ row.f }}], idd_fmax_ma: {{ row.idd }}}
{%- endfor %}
