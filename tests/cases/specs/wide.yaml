# a wider range on a smaller budget than the default spec
name: wide
kit: ihp-sg13g2
vdd: 1.2
f_lo_mhz: 100
f_hi_mhz: 800
idd_max_ma: 1.0
