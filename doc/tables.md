# Device tables

The sizer's model reads transistor behaviour from tables rather than square-law equations.
`regora tables` sweeps sg13_lv_nmos and sg13_lv_pmos at each corner of the kit's cornerMOSlv.lib
and stores what PSP gives. `make tables` runs it, and `make` and `make test` both depend on it.
Each device and corner gets three ngspice runs in one run folder:

| deck | devices | what it stores |
|---|---|---|
| `sweep.sp` | one finger of 1 um | every field per um on the full grid |
| `width.sp` | one finger and two fingers of each of 16 widths | each field at every width as a ratio to the 1 um finger |
| `junction.sp` | three devices with AS, AD, PS and PD given | the junction capacitance per area, perimeter and gate edge |

The corner list is read from the `.LIB` sections of cornerMOSlv.lib, leaving out the mismatch
and statistical ones, so it is mos_tt, mos_ss, mos_ff, mos_sf and mos_fs.

## The 1 um finger

Each run holds the device at one L, VSB and T at a time (`.control` loops with `alter` and
`option temp`) and sweeps VGS and VDS in a nested DC analysis.

| axis | values | unit |
|---|---|---|
| vgs | 0 to 1.32 in 20 mV steps (67) | V |
| vds | 0 to 1.32 in 20 mV steps (67) | V |
| l | 0.13, 0.145, 0.16, 0.2, 0.3, 0.5, 0.7, 1.0, 2.0 | um |
| vsb | 0 to 1.0 in 0.1 V steps (11) | V |
| t | −40, 27, 125 | °C |

The VSB axis is there for the pair, whose source sits at the tail node. An ngspice operating
point of netlist/ring.spice with the sizes of designs/vco.yaml, and 60 uA into a diode of MN0's
size for vbn, puts the tail at 0.64 V at ff, 1.32 V, −40 °C and vctrl 0.12 V, just past the
0.6 V that the axis reached before. Other sizes can lift it further, up to about VDD less the
pair's VGS, so the axis now runs to 1.0 V.

For the PMOS every voltage is a magnitude (VSG, VSD, and VSB for the well above the source), so
the two devices read alike. The fields are per um of drawn width:

| field | unit | PSP operating-point values summed |
|---|---|---|
| id | A/um | ids |
| gm, gds, gmb | S/um | gm, gds, gmb |
| cgate | F/um | cgg + cgsol + cgdol |
| cdrain_ch | F/um | cdd + cgdol |
| csource_ch | F/um | css + cgsol |
| cdiode_ch | F/um | cgg + cdd + cgsol − cgd − cdg |

cdiode_ch is the node of a device whose gate and drain are joined, such as the diode loads MP3
and MP4. The gate-drain terms are inside that node, and in saturation cdg is a large part of cgg
(0.83 fF of 2.26 fF in an ngspice operating point of one 0.15/2 um PMOS finger at tt,
VSG = VSD = 0.8 V), so cgate plus cdrain reads such a node 58 % to 113 % high (section "Against
ngspice"). cdrain_ch, csource_ch and cdiode_ch are the
channel and overlap parts only. The junctions are kept apart
because they follow the drawn diffusion, not the width (see below). PSP's cgg alone leaves out
both overlaps and reads 0.363 fF for the NMOS at tt, 27 °C, 1/0.13 um, VGS = VDS = 0.6 V, while
the gate takes 1.603 fF in an AC run (design review, finding 2).

The grid reaches 2.0 um, the diode loads' length in designs/vco.yaml. The lengths crowd below
0.2 um because the NMOS threshold rolls off fast there. With 0.16 um but not 0.145 um, id at
L 0.14 um and VGS 0.4 V came out 8.3 % high (the check at 781bad3, which printed that column
under the cgate heading), and with both it is 2.3 % (the check below).

## Finger width

One wide or narrow finger does not carry its width times the 1 um table, because the kit's
model has narrow- and wide-width terms. The table below gives id of one finger of the width
shown divided by width times the 1 um finger, at tt, 27 °C, |VGS| 0.7 V, |VDS| 0.6 V, VSB 0 (from
`python studies/tables/check.py`, the run named under Against ngspice):

| device | L (um) | 0.15 um | 0.3 um | 0.5 um | 1 um | 2 um | 4 um |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 1.800 | 0.914 | 0.907 | 1.000 | 1.123 | 1.268 |
| sg13_lv_nmos | 0.5 | 1.121 | 0.988 | 0.979 | 1.000 | 1.043 | 1.111 |
| sg13_lv_nmos | 2 | 1.062 | 1.006 | 0.994 | 1.000 | 1.027 | 1.080 |
| sg13_lv_pmos | 0.13 | 1.499 | 0.894 | 0.948 | 1.000 | 1.016 | 1.014 |
| sg13_lv_pmos | 0.5 | 1.163 | 1.095 | 1.058 | 1.000 | 0.950 | 0.915 |
| sg13_lv_pmos | 2 | 1.162 | 1.141 | 1.080 | 1.000 | 0.939 | 0.899 |

The ratio also moves with the bias (the 0.15 um NMOS finger at L 0.13 um is 1.21 at 0.35 V and
1.36 at 1.2 V), so a single factor per width would not do. We store a width term: the width deck
runs one finger of each of these widths on the same L and T as the 1 um table, on a coarser bias
grid, and every field is kept as its ratio to the 1 um finger of the same run.

| axis | values | unit |
|---|---|---|
| fw | 0.15, 0.16, 0.17, 0.18, 0.2, 0.22, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0 | um |
| vgs, vds | 0 to 1.32 in 60 mV steps (23) | V |
| l, t | as the 1 um table | |
| vsb | 0, 0.25, 0.5, 0.75, 1.0 | V |

A lookup at finger width fw is the 1 um table at the full grid times the ratio interpolated at
fw. The widths crowd at the narrow end because the ratio is steep there (the NMOS at L 0.13 um
goes from 1.80 at 0.15 um to 1.37 at 0.17 um). Between widths the ratio is interpolated linearly
in 1/fw, which straightens the narrow end, and at 1 um it is exactly 1. At VDS = 0 the current,
gm and gmb are zero, so their ratio there is taken from the next VDS step. A full finger-width
axis at the 20 mV grid would cost about 16 times the 1 um run per device and corner and break
the budget, while the ratio changes slowly enough with bias that 60 mV steps hold it (tables
below).

### Per um and per finger

id, gm, gds, gmb and PSP's cgg, cdd and css of n fingers are exactly n times one finger of the
same width. The overlaps are not: with n fingers, cgdol and cgsol come to n·a + b, where b is a
share that comes once a device (about 0.3 of one finger's overlap for the NMOS and 0.2 for the
PMOS at tt, 27 °C, depending on the bias). The width deck therefore also runs two fingers of
each width, and the capacitance fields keep a second ratio for them. A lookup with nf fingers
takes the capacitance per um as the two-finger ratio times (2 − 2/nf) plus the one-finger ratio
times (2/nf − 1), which gives the one- and two-finger values exactly and a + b/nf per finger in
between. The currents and conductances use the one-finger ratio at any count.

### Junctions

The drain and source junctions follow the diffusion that the kit's subcircuit draws for the
finger count. When a netlist gives no AS, the subcircuit works out AS, AD, PS and PD from the
width per finger and its own z1 = 0.34 um, z2 = 0.38 um and wmin = 0.15 um, and a device with an
even count has one more source strip than drain strips. `tables.junction_geometry` is the same
formula, with z1, z2 and wmin read from the subcircuit in sg13g2_moslv_mod.lib, and a test holds it
to the AS, AD, PS and PD that ngspice reports for six shapes of each device.

PSP's JUNCAP2 (the kit's swjuncap = 3) gives a junction of c = A·AD + P·max(PD − W, 0) + G·W,
with the perimeter along the gate taken out of PD and charged at its own rate. The junction deck
runs three devices of W = 1 um with AD and PD of (1 um², 4 um), (2 um², 4 um) and (1 um², 8 um),
sweeps the reverse bias from 0 to 2.32 V in 20 mV steps (117) at each temperature, and stores
A (F/um²), P (F/um) and G (F/um) from the three. The drain junction is read at VDS + VSB and the
source junction at VSB, so the sweep reaches the largest VDS (1.32 V) plus the largest VSB
(1.0 V).

`Table.sized(field, w, nf, ...)` puts it together for a device of total width w in nf fingers:
id, gm, gds and gmb are w times the field at fw = w/nf, cgate is w times the gate field with the
overlap share, and cdrain, csource and cdiode add the junction to the channel and overlap part
(cdiode takes the drain junction and is read at VGS = VDS).

## Lookups

```python
from regora import tables

nmos = tables.Table("sg13_lv_nmos", "mos_tt")
nmos.id_w(0.71, 0.53, 0.13, vsb=0.15, t=27)            # 40.4e-6 A per um, 1 um finger
nmos.id_w(0.7, 0.6, 0.13, fw=4.0)                      # per um of one 4 um finger
nmos.sized("cdrain", 4.0, 2, 0.6, 0.6, 0.13)           # F, 4 um in two fingers
pmos = tables.Table("sg13_lv_pmos", "mos_ss")
tables.triode_conductance(pmos, vsg=0.8, swing=0.4, l=0.5, t=125, fw=0.8)
```

Arguments are VGS, VDS, L, VSB and T in the grid's units, scalars or arrays, then fw and nf.
Values are interpolated linearly by scipy's RegularGridInterpolator and never extrapolated.
Currents and conductances, and their width ratios, are interpolated in 1/L, because they are
nearly straight lines in 1/L and far from it in L (linear in L, id of the PMOS at L 0.75 um came
out 8.6 % high on the first grid). Capacitances grow with L and are interpolated in L. A value
past either end of an axis raises `tables.OffGrid` naming the axis, the value and the reach, such
as `sg13_lv_nmos mos_tt: fw = 4.01 um is off the table grid (0.15 to 4 um)`. The ends themselves
are on the grid. At VDS = 0 no current flows and gm/ID is returned as nan.

`triode_conductance` is the large-signal conductance I/VSD of the PMOS load per um, with VSD at
the given swing and source and well at VDD, against VSG = VDD − vg. It is the RC form's load in
the model.

## Files and cost

Each run folder is build/runs/tables/DEVICE_CORNER/ (the three decks, their raw files and
ngspice's logs). The reader turns them into build/tables/DEVICE_CORNER.npz, such as
build/tables/sg13_lv_pmos_mos_ss.npz. Before a sweep is stored, its own L, T, VSB, VGS and VDS
vectors (and the junction deck's voltage) are compared with the grid, so a sweep out of order
fails rather than landing in the wrong slot. A missing raw file, a truncated one, one with fewer
sweeps or without one of the vectors stops `regora tables` with one line naming the file and
exit 2. Nothing is written unless all ten read back whole, and every npz goes to a temporary name
first. The npz files are built, never committed.

`tables/manifest.json` is committed and holds the three grids, the fields, the junction terms,
z1, z2 and wmin, the ngspice version (`ngspice -v`, ngspice-45 here), the kit's newest change-log
heading and the SHA-256 of cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and
psp103.osdi. Every `regora tables` rewrites it, so a new kit or simulator shows up as a change to
the committed file, and a test holds it and the versions in each npz to what the kit and ngspice
on the machine give. A table is read only when its axes, width axes and junction axes are the
grids of this version, so an npz of an earlier grid (one without the width term, or with the old
L axis) raises `rebuild with regora tables`, and make rebuilds the tables whenever tables.py
changes.

`regora tables --reuse` reads the raw files already in the run folders without running ngspice,
and `--devices` and `--corners` build a subset.

The build was measured with `/usr/bin/time -v` on this machine, with the VSB reach of 1.0 V and
cgd and cdg saved for cdiode_ch in the working tree on top of 65eacb0, with the same reach
before cgd and cdg, and earlier with the reach of 0.6 V at 1a16aa6:

| command | VSB reach | CPU time (user + system) | wall time | peak memory of one process |
|---|---|---|---|---|
| `make tables` (8 workers), with cdiode_ch | 1.0 V | 548.6 s | 124 s | 4.01 GB |
| `make tables` (8 workers) | 1.0 V | 478.4 s | 112 s | 3.41 GB |
| `make tables` (8 workers) | 0.6 V | 393.0 s | 93 s | 2.54 GB |
| `taskset -c 7 regora tables --jobs 1` (one core) | 0.6 V | 349.4 s | 352 s | 1.15 GB |

The budget is 10 CPU minutes for all ten, and the build with the 1.0 V reach and cdiode_ch
takes 549 s of it, so little is left for another axis. The one-core
run has not been repeated with that reach. Most of the time is ngspice: rerun on one core at
1a16aa6, the decks of sg13_lv_nmos at mos_tt took 13.6 s (1 um sweep), 22.4 s (width) and 0.07 s
(junctions). With the 1.0 V reach and cdiode_ch the raw files come to 3.5 GB in build/runs/tables and the
npz files to 1.4 GB (0.6 V reach: 2.1 GB and 803 MB). spicelib must be asked for all traces at
once (`traces_to_read="*"`). Read one trace at a time, it keeps a copy of the whole sweep per
trace, and one raw file then took 1.1 GB.

## Against ngspice

tests/test_tables.py holds the lookups to second ngspice runs, and `python
studies/tables/check.py` prints the same comparisons. The figures below are from its run on the
tables built with the VSB reach of 1.0 V (working tree on top of 65eacb0). Every comparison
sets pytest's absolute margin to zero, because its default of 1e-12 would pass any femtofarad
figure.

Terminal capacitances at W/L 1/0.13 um, VGS = VDS = 0.6 V, against an AC run at 100 kHz with the
terminal driven and the others held (the tests allow 10 %):

| device | terminal | table (fF) | AC run (fF) | error |
|---|---|---|---|---|
| sg13_lv_nmos | cgate | 1.603 | 1.603 | +0.00 % |
| sg13_lv_nmos | cdrain | 0.950 | 0.961 | −1.21 % |
| sg13_lv_nmos | csource | 1.268 | 1.250 | +1.45 % |
| sg13_lv_pmos | cgate | 1.382 | 1.384 | −0.17 % |
| sg13_lv_pmos | cdrain | 0.792 | 0.792 | −0.03 % |
| sg13_lv_pmos | csource | 1.137 | 1.136 | +0.04 % |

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

Diode-connected devices (gate and drain on one node) at tt, 27 °C, against an AC run at 100 kHz
on that node (tests/test_tables.py holds these within 10 %; the figures are from the same
shapes run through spice.probe in the working tree on top of 65eacb0). The last column is
cgate plus cdrain, which the model used before cdiode existed:

| device | w (um) | fingers | L (um) | VGS = VDS (V) | AC run (fF) | cdiode (fF) | error | cgate + cdrain error |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.3 | 2 | 2 | 0.8 | 3.558 | 3.561 | +0.1 % | +72.4 % |
| sg13_lv_nmos | 1 | 1 | 0.13 | 0.6 | 1.198 | 1.217 | +1.6 % | +113.2 % |
| sg13_lv_nmos | 4 | 4 | 0.5 | 0.45 | 10.541 | 10.568 | +0.3 % | +75.7 % |
| sg13_lv_nmos | 0.6 | 2 | 1 | 1 | 3.596 | 3.611 | +0.4 % | +79.3 % |
| sg13_lv_pmos | 0.3 | 2 | 2 | 0.8 | 3.148 | 3.060 | −2.8 % | +57.6 % |
| sg13_lv_pmos | 1 | 1 | 0.13 | 0.6 | 1.094 | 1.092 | −0.2 % | +98.7 % |
| sg13_lv_pmos | 4 | 4 | 0.5 | 0.45 | 10.551 | 10.498 | −0.5 % | +65.4 % |
| sg13_lv_pmos | 0.6 | 2 | 1 | 1 | 3.414 | 3.370 | −1.3 % | +65.0 % |

Between the grid's lengths, at |VGS| 0.7 V, |VDS| 0.6 V, against an operating point and an AC run,
and id again at |VGS| 0.4 V (the tests take L 0.14, 0.18, 0.85 and 1.5 um at both and allow
5 %):

| device | L (um) | id error | gm error | cgate error | id error at 0.4 V |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.14 | +0.2 % | +0.0 % | +0.0 % | +2.3 % |
| sg13_lv_nmos | 0.15 | −0.0 % | −0.1 % | +0.0 % | +1.3 % |
| sg13_lv_nmos | 0.18 | −0.8 % | −0.9 % | +0.0 % | +2.2 % |
| sg13_lv_nmos | 0.25 | −2.5 % | −1.8 % | −0.4 % | −1.2 % |
| sg13_lv_nmos | 0.4 | −2.9 % | −2.2 % | −0.0 % | −3.9 % |
| sg13_lv_nmos | 0.6 | −0.8 % | −0.6 % | −0.0 % | −1.3 % |
| sg13_lv_nmos | 0.85 | −0.7 % | −0.5 % | +0.0 % | −1.1 % |
| sg13_lv_nmos | 1.5 | −1.6 % | −1.2 % | +0.0 % | −2.7 % |
| sg13_lv_pmos | 0.14 | +0.4 % | +0.4 % | −0.2 % | +0.5 % |
| sg13_lv_pmos | 0.15 | +0.2 % | +0.2 % | −0.2 % | +0.2 % |
| sg13_lv_pmos | 0.18 | +0.3 % | +0.4 % | −0.3 % | +0.2 % |
| sg13_lv_pmos | 0.25 | −0.5 % | −0.2 % | −0.4 % | −1.0 % |
| sg13_lv_pmos | 0.4 | −1.3 % | −0.9 % | −0.3 % | −2.3 % |
| sg13_lv_pmos | 0.6 | −0.5 % | −0.3 % | −0.3 % | −0.9 % |
| sg13_lv_pmos | 0.85 | −0.4 % | −0.3 % | −0.3 % | −0.8 % |
| sg13_lv_pmos | 1.5 | −0.8 % | −0.6 % | −0.3 % | −1.9 % |

One finger of 0.15, 0.5, 1, 2 and 4 um at L 0.13, 0.5, 1 and 2 um, every device with its own
gate source, against an operating point and an AC run of the same deck. Saturation is |VGS|
0.71 V, |VDS| 0.63 V, VSB 0.13 V, and triode (the loads' VSD) is |VGS| 0.95 V, |VDS| 0.23 V,
VSB 0, all between grid steps. The tests hold these 160 points, id and gm within 5 % and the
whole gate within 10 %. The moderate (0.45, 0.5, 0.07 V) and weak (0.33, 0.41, 0 V) rows are not
held by a test. Each cell is the worst error with its fw/L in um.

| device | corner, T | bias | id | gm | cgate |
|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 °C | saturation | +0.3 % (4/0.13) | −0.1 % (0.15/0.13) | +0.0 % (0.15/0.13) |
| sg13_lv_nmos | tt 27 °C | triode | −0.1 % (0.5/0.5) | −0.1 % (2/0.13) | −0.0 % (1/0.5) |
| sg13_lv_nmos | tt 27 °C | moderate | +3.3 % (0.15/0.13) | +2.1 % (4/0.13) | +0.2 % (0.15/0.5) |
| sg13_lv_nmos | tt 27 °C | weak | +3.9 % (0.15/0.13) | +3.8 % (0.15/0.13) | +0.6 % (0.15/1) |
| sg13_lv_nmos | ss 125 °C | saturation | +0.3 % (4/0.13) | −0.2 % (0.15/0.13) | +0.0 % (0.15/0.13) |
| sg13_lv_nmos | ss 125 °C | triode | −0.1 % (0.15/0.5) | −0.1 % (1/0.13) | −0.0 % (0.5/0.5) |
| sg13_lv_nmos | ss 125 °C | moderate | +3.6 % (0.15/0.13) | +2.3 % (0.15/0.13) | −0.1 % (4/0.13) |
| sg13_lv_nmos | ss 125 °C | weak | +3.0 % (0.15/0.13) | +3.0 % (0.15/0.13) | −0.1 % (0.5/1) |
| sg13_lv_pmos | tt 27 °C | saturation | +0.2 % (4/0.13) | −0.1 % (0.15/0.13) | −1.8 % (0.15/2) |
| sg13_lv_pmos | tt 27 °C | triode | −0.1 % (0.15/0.5) | −0.1 % (0.5/0.13) | −1.4 % (0.15/2) |
| sg13_lv_pmos | tt 27 °C | moderate | +2.7 % (0.15/0.13) | +1.2 % (0.5/0.13) | −2.7 % (0.15/2) |
| sg13_lv_pmos | tt 27 °C | weak | +4.6 % (0.15/0.5) | +4.0 % (0.15/0.13) | −2.6 % (0.15/2) |
| sg13_lv_pmos | ss 125 °C | saturation | +0.2 % (0.5/0.13) | −0.1 % (0.15/0.13) | −2.0 % (0.15/2) |
| sg13_lv_pmos | ss 125 °C | triode | −0.1 % (0.15/0.5) | −0.1 % (0.5/0.13) | −1.5 % (0.15/2) |
| sg13_lv_pmos | ss 125 °C | moderate | +3.1 % (0.15/0.13) | +1.6 % (0.15/0.13) | −3.0 % (0.15/2) |
| sg13_lv_pmos | ss 125 °C | weak | +2.7 % (0.15/0.13) | +3.0 % (0.15/0.13) | −2.9 % (0.15/2) |

Between the widths, at 0.155, 0.165, 0.19, 0.23, 0.35, 0.6, 1.2, 2.4 and 3.3 um and L 0.13, 0.5
and 2 um, at tt and 27 °C (no test holds these):

| device | bias | id | gm | cgate |
|---|---|---|---|---|
| sg13_lv_nmos | saturation | +0.9 % (0.35/0.13) | +0.6 % (0.35/0.13) | +0.1 % (0.155/0.13) |
| sg13_lv_nmos | triode | +0.5 % (0.155/0.13) | +0.3 % (0.35/0.13) | −0.0 % (0.6/0.5) |
| sg13_lv_pmos | saturation | +1.7 % (0.155/0.13) | +0.9 % (0.155/0.13) | −1.8 % (0.155/2) |
| sg13_lv_pmos | triode | +0.6 % (0.155/0.13) | +0.2 % (0.19/0.13) | −1.3 % (0.155/2) |

Terminal capacitances of finger counts at L 0.3 um, |VGS| 0.6 V, |VDS| 0.45 V, VSB 0.37 V,
against AC runs (the tests hold these within 10 %, at VSB 0 as well).

| device | w (um) | fingers | cgate | cdrain | csource |
|---|---|---|---|---|---|
| sg13_lv_nmos | 1 | 1 | +0.0 % | −0.5 % | +0.9 % |
| sg13_lv_nmos | 2 | 2 | +0.0 % | −0.6 % | +0.9 % |
| sg13_lv_nmos | 1.5 | 3 | +0.0 % | −0.5 % | +0.9 % |
| sg13_lv_nmos | 4 | 4 | +0.0 % | −0.6 % | +0.9 % |
| sg13_lv_nmos | 0.6 | 4 | +0.0 % | −0.7 % | +1.1 % |
| sg13_lv_nmos | 4 | 8 | +0.0 % | −0.5 % | +0.9 % |
| sg13_lv_pmos | 1 | 1 | −0.2 % | −0.0 % | +0.0 % |
| sg13_lv_pmos | 2 | 2 | −0.2 % | +0.0 % | +0.0 % |
| sg13_lv_pmos | 1.5 | 3 | −0.5 % | −0.0 % | −0.0 % |
| sg13_lv_pmos | 4 | 4 | −0.3 % | +0.0 % | −0.0 % |
| sg13_lv_pmos | 0.6 | 4 | −1.8 % | −0.3 % | −0.1 % |
| sg13_lv_pmos | 4 | 8 | −0.5 % | −0.0 % | −0.0 % |

A width test also draws 4 um as one finger and as four at every grid length, and holds the
operating point's id to the lookup at that finger width within 5 %. At VGS 0.8 V, VDS 0.6 V, L
0.13 um the current orders with the corner for both devices (ss < tt < ff), which a test also
holds.

## Plots

`python studies/tables/plot.py` draws both plots from build/tables. Each names the command and
the commit in its lower left corner.

![gm/ID against id/W at the five corners](tables_gmid.png)

gm/ID against current density at |VDS| 0.6 V and 27 °C, L 0.13 um (solid) and 0.5 um (dashed),
1 um fingers. The corners spread in weak inversion and meet in strong inversion.

![Triode conductance of the PMOS load against VSG](tables_triode.png)

I/VSD of a 1 um PMOS load finger at L 0.5 um (the load length of designs/vco.yaml) and 27 °C, for
a swing of 0.2 V (solid) and 0.4 V (dashed).
