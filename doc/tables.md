# Device tables

The sizer's model reads transistor behaviour from tables rather than square-law equations.
`regora tables` sweeps one sg13_lv_nmos and one sg13_lv_pmos of W = 1 um (one finger) at each
corner of the kit's cornerMOSlv.lib and stores what PSP gives at every grid point. `make tables`
runs it, and `make` and `make test` both depend on it.

## What is stored

One ngspice run per device and corner, ten in all. Each run holds the device at one L, VSB and
T at a time (`.control` loops with `alter` and `option temp`) and sweeps VGS and VDS in a nested
DC analysis. The corner list is read from the `.LIB` sections of cornerMOSlv.lib, leaving out the
mismatch and statistical ones, so it is mos_tt, mos_ss, mos_ff, mos_sf and mos_fs.

| axis | values | unit |
|---|---|---|
| vgs | 0 to 1.32 in 20 mV steps (67) | V |
| vds | 0 to 1.32 in 20 mV steps (67) | V |
| l | 0.13, 0.2, 0.3, 0.5, 1.0 | um |
| vsb | 0 to 0.6 in 0.1 V steps (7) | V |
| t | −40, 27, 125 | °C |

For the PMOS every voltage is a magnitude (VSG, VSD, and VSB for the well above the source), so
the two devices read alike. The fields are per um of drawn width:

| field | unit | PSP operating-point values summed |
|---|---|---|
| id | A/um | ids |
| gm, gds, gmb | S/um | gm, gds, gmb |
| cgate | F/um | cgg + cgsol + cgdol |
| cdrain | F/um | cdd + cgdol + cjd |
| csource | F/um | css + cgsol + cjs |

The capacitances are whole terminal capacitances. PSP's cgg alone leaves out both overlaps and
reads 0.363 fF for the NMOS at tt, 27 °C, 1/0.13 um, VGS = VDS = 0.6 V, while the gate takes
1.603 fF in an AC run (design review, finding 2).

Each run writes build/runs/tables/DEVICE_CORNER/ (deck `sweep.sp`, `tables.raw` with 105 sweeps,
ngspice's log) and the reader turns the raw file into build/tables/DEVICE_CORNER.npz, for
example build/tables/sg13_lv_pmos_mos_ss.npz. Before a sweep is stored, its own L, T, VSB, VGS
and VDS vectors are compared with the grid, so a sweep out of order fails rather than landing in
the wrong slot. A missing raw file, a truncated one, one with fewer sweeps or without one of the
vectors stops `regora tables` with one line naming the file and exit 2. Nothing is written
unless all ten read back whole, and every npz goes to a temporary name first. The npz files are
built, never committed. `tables/manifest.json` is committed and holds the grid, the fields, the
ngspice version (`ngspice -v`, ngspice-45 here), the kit's newest change-log heading and the
SHA-256 of cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and psp103.osdi. Every
`regora tables` rewrites it, so a new kit or simulator shows up as a change to the committed file.
A test holds it, and the versions stored in each npz, equal to what the kit and ngspice on the
machine give, which fails when build/tables is older than the kit or the simulator.

`regora tables --reuse` reads the raw files already in the run folders without running ngspice,
and `--devices` and `--corners` build a subset.

## Cost

Measured with `/usr/bin/time -v .venv/bin/regora tables` at 092ce3f on this machine (8 cores),
2026-12-25. The two-worker run was pinned to two cores (`taskset -c 0,1`), as on CI.

| workers | CPU time (user + system) | wall time | peak memory of one process |
|---|---|---|---|
| 8 (nproc) | 117.3 s | 23.1 s | 1.14 GB |
| 2 (`--jobs 2`) | 127.0 s | 65.8 s | 0.51 GB |

The budget is 10 CPU minutes for all ten runs. One ngspice run takes about 9.5 s of CPU alone
(17 MB). The peak is the Python process, which holds every run's fields until all ten have read
back. spicelib must be asked for all traces at once (`traces_to_read="*"`); read one trace at a
time it keeps a copy of the whole sweep per trace, and one raw file then took 1.1 GB.

## Lookups

```python
from regora import tables

nmos = tables.Table("sg13_lv_nmos", "mos_tt")
nmos.id_w(0.71, 0.53, 0.13, vsb=0.15, t=27)       # 40.4e-6 A per um
nmos.gm_id(0.71, 0.53, 0.13, vsb=0.15)             # 7.75 1/V
nmos.cgate_w(0.6, 0.6, 0.13)                       # 1.603e-15 F per um
pmos = tables.Table("sg13_lv_pmos", "mos_ss")
tables.triode_conductance(pmos, vsg=0.8, swing=0.4, l=0.5, t=125)
```

Arguments are VGS, VDS, L, VSB and T in the grid's units, scalars or arrays. Values are
interpolated linearly by scipy's RegularGridInterpolator and never extrapolated. Currents and
conductances are interpolated in 1/L, because they are nearly straight lines in 1/L and far from
it in L (linear in L, id of the PMOS at L 0.75 um came out 8.6 % high). Capacitances grow with L
and are interpolated in L. A value past
either end of an axis raises `tables.OffGrid` naming the axis and the value, such as
`sg13_lv_nmos mos_tt: vsb = 0.61 V is off the table grid (0 to 0.6 V)`. The ends themselves are
on the grid. At VDS = 0 no current flows and gm/ID is returned as nan.

`triode_conductance` is the large-signal conductance I/VSD of the PMOS load per um, with VSD at
the given swing and source and well at VDD, against VSG = VDD − vg. It is the RC form's load in
the model.

## Against ngspice

The tests in tests/test_tables.py run a second ngspice deck at one point for each kind of figure
and hold the table to it. `python studies/tables/check.py` prints the same comparisons. The
figures below are from its run at 8dc21e2, at tt and 27 °C.

Capacitances at W/L 1/0.13 um, VGS = VDS = 0.6 V, against an AC run at 100 kHz with the
terminal driven and the others held (the tests allow 10 %):

| device | field | table (fF) | AC run (fF) | error |
|---|---|---|---|---|
| sg13_lv_nmos | cgate | 1.603 | 1.603 | +0.00 % |
| sg13_lv_nmos | cdrain | 0.950 | 0.961 | −1.21 % |
| sg13_lv_nmos | csource | 1.268 | 1.250 | +1.45 % |
| sg13_lv_pmos | cgate | 1.382 | 1.384 | −0.17 % |
| sg13_lv_pmos | cdrain | 0.792 | 0.792 | −0.03 % |

Currents and conductances between grid points (VGS 0.71 V, VDS 0.53 V, VSB 0.15 V, L 0.13 um),
against an operating point at the same bias (the tests allow 2 %). The last row is the triode
conductance at VSG 0.71 V, swing 0.43 V, L 0.5 um.

| device | field | table | op | error |
|---|---|---|---|---|
| sg13_lv_nmos | id (uA) | 40.439 | 40.311 | +0.32 % |
| sg13_lv_nmos | gm (uS) | 313.387 | 313.209 | +0.06 % |
| sg13_lv_nmos | gds (uS) | 20.328 | 20.291 | +0.18 % |
| sg13_lv_nmos | gmb (uS) | 37.800 | 37.702 | +0.26 % |
| sg13_lv_pmos | id (uA) | 24.710 | 24.645 | +0.26 % |
| sg13_lv_pmos | gm (uS) | 169.022 | 168.979 | +0.03 % |
| sg13_lv_pmos | gds (uS) | 12.957 | 12.931 | +0.21 % |
| sg13_lv_pmos | gmb (uS) | 24.757 | 24.700 | +0.23 % |
| sg13_lv_pmos | I/VSD (uS), L 0.5 um | 24.000 | 23.985 | +0.06 % |

Between the grid's lengths, at |VGS| 0.7 V, |VDS| 0.6 V, against an operating point and an AC run
(the tests take L 0.16 and 0.75 um and allow 5 %):

| device | L (um) | id error | gm error | cgate error |
|---|---|---|---|---|
| sg13_lv_nmos | 0.16 | −1.4 % | −2.9 % | +0.2 % |
| sg13_lv_nmos | 0.25 | −2.5 % | −1.8 % | −0.4 % |
| sg13_lv_nmos | 0.4 | −2.9 % | −2.2 % | −0.0 % |
| sg13_lv_nmos | 0.75 | −2.9 % | −2.2 % | −0.0 % |
| sg13_lv_pmos | 0.16 | +3.1 % | +3.4 % | −0.7 % |
| sg13_lv_pmos | 0.25 | −0.5 % | −0.2 % | −0.4 % |
| sg13_lv_pmos | 0.4 | −1.3 % | −0.9 % | −0.3 % |
| sg13_lv_pmos | 0.75 | −1.7 % | −1.2 % | −0.3 % |

At VGS 0.8 V, VDS 0.6 V, L 0.13 um the current orders with the corner for both devices
(ss < tt < ff), which a test also holds.

## Width

The tables scale with width only at the finger width they were made at. Four fingers of 1 um
carry exactly four times the table (ratio 1.000 at every L, both devices). One wide finger does
not, because the kit's model has width-dependent terms. The table below gives id of one finger of
the width shown divided by width times the table, at tt, 27 °C, |VGS| 0.7 V, |VDS| 0.6 V, VSB 0
(the same run of studies/tables/check.py):

| device | L (um) | 0.15 um | 0.3 um | 0.5 um | 1 um | 2 um | 4 um |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 1.800 | 0.914 | 0.907 | 1.000 | 1.123 | 1.268 |
| sg13_lv_nmos | 0.2 | 1.351 | 0.961 | 0.948 | 1.000 | 1.079 | 1.181 |
| sg13_lv_nmos | 0.3 | 1.198 | 0.975 | 0.965 | 1.000 | 1.058 | 1.139 |
| sg13_lv_nmos | 0.5 | 1.121 | 0.988 | 0.979 | 1.000 | 1.043 | 1.111 |
| sg13_lv_nmos | 1 | 1.081 | 1.000 | 0.989 | 1.000 | 1.033 | 1.090 |
| sg13_lv_pmos | 0.13 | 1.499 | 0.894 | 0.948 | 1.000 | 1.016 | 1.014 |
| sg13_lv_pmos | 0.2 | 1.292 | 0.992 | 1.004 | 1.000 | 0.980 | 0.960 |
| sg13_lv_pmos | 0.3 | 1.205 | 1.050 | 1.036 | 1.000 | 0.963 | 0.933 |
| sg13_lv_pmos | 0.5 | 1.163 | 1.095 | 1.058 | 1.000 | 0.950 | 0.915 |
| sg13_lv_pmos | 1 | 1.154 | 1.126 | 1.073 | 1.000 | 0.943 | 0.904 |

The width test asks for one 4 um device within 5 % of four times the table. It holds for the
PMOS at L 0.13 and 0.2 um and nowhere for the NMOS, so eight of its ten single-finger cases are
listed misses (regora:tables:finger_width in signoff/pending). Note that designs/vco.yaml has
2.0 um pair fingers (1.12 at L 0.13 um) and 0.15 um diode fingers, so the model must carry a
finger-width term, or the tables a finger-width axis, before it can predict this design. Its
diode loads are also 2.0 um long, past the grid's 1.0 um, and cannot be looked up at all
(regora:tables:l_range).

## Plots

`python studies/tables/plot.py` draws both plots from build/tables. Each names the command and
the commit in its lower left corner.

![gm/ID against id/W at the five corners](tables_gmid.png)

gm/ID against current density at |VDS| 0.6 V and 27 °C, L 0.13 um (solid) and 0.5 um (dashed).
The corners spread in weak inversion and meet in strong inversion.

![Triode conductance of the PMOS load against VSG](tables_triode.png)

I/VSD of the PMOS load at L 0.5 um (the load length of designs/vco.yaml) and 27 °C, for a swing
of 0.2 V (solid) and 0.4 V (dashed).
