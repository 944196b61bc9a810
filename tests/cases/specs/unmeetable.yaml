# 5 to 9 GHz at 0.5 mA: past what a five-cell ring in this kit reaches, so no trial meets it
name: unmeetable
kit: ihp-sg13g2
vdd: 1.2
f_lo_mhz: 5000
f_hi_mhz: 9000
idd_max_ma: 0.5
