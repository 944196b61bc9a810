# Design point of the control-path study (Control path, section "Study"), kept as the design the front-end, control-path and model-through-ctrl fixtures were simulated on.
# It was the design point of the default VCO until `regora size specs/vco.yaml` re-sized designs/vco.yaml.
# Units: um for w and l (w is the total width of one device over its nf fingers), uA, V.
# The ring of the control-path study with the control path drawn for it; its runs and what it
# does not meet are in the document Control path.
name: vco
origin: "control-path study (studies/control_path); see the document Control path"
dcell:
  pair:  {w: 4.0, l: 0.13, nf: 2}    # MN1, MN2: gates inp, inn; drains outn, outp; sources tail; 2.0 um a finger
  load:  {w: 3.2, l: 0.5, nf: 4}     # MP1, MP2: loads, gates vg; 0.8 um a finger
  tail:  {w: 4.0, l: 0.5, nf: 4}     # MN0: gate vbn, drain tail; 1.0 um a finger
dummies:
  l_max: 0.5        # longest end dummy gate; each row's dummies are as long as its gates up to this
operating:
  itail_ua: 70       # tail current of one cell, from the mirror
  vctrl_lo: 0.10     # V, slow end of the control range; f rises with vctrl
  vctrl_hi: 0.50     # V, fast end
ctrl:
  # reference and second-stage bias: one tail finger into 16 PMOS fingers, so a PMOS finger
  # carries itail/64 (1.09 uA at 70 uA)
  bias_n:        {w: 1.0, l: 0.5, nf: 1}     # MB1: gate vbn, drain vbp
  bias_p:        {w: 16.0, l: 1.0, nf: 16}   # MB2: diode at vbp
  # two-stage OTA, PMOS input (vctrl reaches down to 0.1 V), Miller compensated
  ota_tail:      {w: 4.0, l: 1.0, nf: 4}     # MT: 4 fingers of bias_p
  ota_pair:      {w: 4.0, l: 1.0, nf: 2}     # MA (gate vr), MB (gate vctrl); bulks on their sources
  ota_load:      {w: 2.0, l: 1.0, nf: 2}     # MC (diode), MD
  ota_gain:      {w: 6.0, l: 1.0, nf: 6}     # ME: three times ota_load, as MF carries three times MC
  ota_gain_load: {w: 6.0, l: 1.0, nf: 6}     # MF: 6 fingers of bias_p
  comp:          {w: 8.0, l: 8.0}            # CC: cap_cmim from og to ob, about 97 fF
  # V-to-I: the servo holds vr at vctrl across the rppd resistor
  servo:         {w: 8.0, l: 0.5, nf: 4}     # MS: gate og, source vr, drain xd
  res:           {w: 0.5, l: 130.0}          # R1: rppd, vr to VSS, about 67 kohm
  # one bias_p finger into xd: the mirror carries vctrl/R less about 1 uA, an offset of about 62 mV
  offset:        {w: 1.0, l: 1.0, nf: 1}     # MO
  mirror_p:      {w: 8.0, l: 1.0, nf: 4}     # MP1 (diode at xd), MP2 (1:1 into yd)
  mirror_n:      {w: 2.0, l: 1.0, nf: 2}     # MN1: diode at yd
  mirror_n_out:  {w: 6.0, l: 1.0, nf: 6}     # MN2: 1:3 from yd into vg
  replica:       {w: 0.8, l: 0.5, nf: 1}     # MR: diode at vg, one finger of a load (loads carry 4x)
  # enable: en low turns every tail off; en high releases cells 1 to 4 at once, the kick holds
  # ring outp low, and after the delay (about 27 ns) cell 5 is released and the kick lets go,
  # so the ring starts differential
  logic_n:       {w: 0.3, l: 0.13, nf: 1}    # MI1, MI3, MI5; MI7, MI8 of the NOR at kg
  logic_p:       {w: 0.6, l: 0.13, nf: 1}    # MI2, MI4, MI6; MI9, MI10 in series, of the NOR
  switch_n:      {w: 0.5, l: 0.13, nf: 1}    # MG1, MG4: vbn to vbt, vbt5
  switch_p:      {w: 0.5, l: 0.13, nf: 1}    # MG2, MG5
  hold:          {w: 0.3, l: 0.13, nf: 1}    # MG3, MG6: vbt, vbt5 to VSS; MD1: resets the delay node
  kick:          {w: 1.0, l: 0.13, nf: 1}    # MK: holds ring outp low while en is high and cell 5 is held
  delay_source:  {w: 1.0, l: 1.0, nf: 1}     # MD2: one bias_p finger charges the delay node
  delay_switch:  {w: 0.6, l: 0.13, nf: 1}    # MD3
  delay_cap:     {w: 2.0, l: 2.0, nf: 1}     # MDC: PMOS gate capacitance at the delay node
