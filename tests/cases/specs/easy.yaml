# a narrow range on a wide budget, which a short search meets
name: easy
kit: ihp-sg13g2
vdd: 1.2
f_lo_mhz: 300
f_hi_mhz: 400
idd_max_ma: 3.0
