# Specification of {{ title }}, written by `{{ command }}` from {{ spec_path }}; do not edit, size again.
# The rows, corners, points and samples of the locked VCO specification, with this spec's range,
# budget and area. Binding rows hold on the RC-extracted netlist at tt, ss and ff, at every VDD in
# {1.08, 1.2, 1.32} V and every temperature in {-40, 27, 125} C.
kind = "analog"
kit = "{{ kit }}"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "fmin"
figure = "tune.fmin_mhz"
max = {{ f_lo }}
unit = "MHz"
about = "least frequency over the control range"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}

[[spec]]
name = "fmax"
figure = "tune.fmax_mhz"
min = {{ f_hi }}
unit = "MHz"
about = "greatest frequency over the control range"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}

[[spec]]
name = "fmin_mc"
figure = "ends.fmin_mhz"
max = {{ f_lo }}
unit = "MHz"
about = "least frequency, each of 40 fixed-seed mismatch samples"
corners = ["tt"]
reason = "the specification asks for Monte Carlo at the typical corner"
samples = 40

[[spec]]
name = "fmax_mc"
figure = "ends.fmax_mhz"
min = {{ f_hi }}
unit = "MHz"
about = "greatest frequency, each of 40 fixed-seed mismatch samples"
corners = ["tt"]
reason = "the specification asks for Monte Carlo at the typical corner"
samples = 40

[[spec]]
name = "idd_fmax"
figure = "tune.idd_fmax_ma"
max = {{ idd }}
unit = "mA"
about = "supply current at fmax: VDD pin plus the reference current"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}

[[spec]]
name = "alive"
figure = "tune.dead_points"
max = 0
unit = "points"
about = "points of the control range where out does not swing rail to rail"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}

[[spec]]
name = "monotonic"
figure = "tune.monotonic"
min = 1
unit = "flag"
about = "1 when f moves strictly one way, in the sense the datasheet states, from each control point to the next"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}

[[spec]]
name = "startup"
figure = "startup.t_start_ns"
max = 100
unit = "ns"
about = "from enable to full-swing oscillation at out, worse of the two range ends"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}
{% for d in duty %}
[[spec]]
name = "duty_{{ d.tag }}"
figure = "duty.duty_{{ d.tag }}_pct"
min = 40
max = 60
unit = "%"
about = "buffered duty cycle at {{ d.f }} MHz"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}
{% endfor %}{% for d in duty %}
[[spec]]
name = "duty_f{{ d.tag }}"
figure = "duty.f_{{ d.tag }}_mhz"
min = {{ d.low }}
max = {{ d.high }}
unit = "MHz"
about = "the frequency at which duty_{{ d.tag }} was measured: the duty search reached {{ d.f }} MHz within 2%"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 125]}
{% endfor %}
[[spec]]
name = "area"
figure = "vco.area_um2"
max = {{ area }}
unit = "um2"
about = "total area of the vco block, rings included"

[[spec]]
name = "pn"
figure = "pn.pn_dbc_hz"
max = -90
unit = "dBc/Hz"
about = "phase noise at 1 MHz offset from 400 MHz, transient noise"
stretch = true
corners = ["tt"]
reason = "the specification gives phase noise at 400 MHz without corners; typical"

[[spec]]
name = "noise_match"
figure = "noise.tran_vs_ac_db"
min = -1
max = 1
unit = "dB"
about = "static case: transient-noise density against .noise density"
stretch = true
corners = ["tt"]
reason = "checks the trnoise sizing that the pn row uses, at the same corner"

[[spec]]
name = "pushing"
figure = "push.pushing_pct_per_pct"
max = 0.3
unit = "%/%"
about = "frequency pushing at 400 MHz, vctrl fixed against VSS, VDD +-2%"
stretch = true
