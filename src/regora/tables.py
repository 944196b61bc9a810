"""Device tables of sg13_lv_nmos and sg13_lv_pmos per cornerMOSlv corner, and their lookups.

Each table holds what PSP gives for one 1 um finger on a grid of VGS, VDS, L, VSB and T, a
width term (the same fields at other finger widths, as a ratio to the 1 um finger, on a coarser
bias grid) and the junction capacitance per area, perimeter and gate edge. PMOS voltages are
magnitudes (VSG, VSD, and VBS for the well above the source), so both devices read alike.
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import re
import sys

import numpy as np

from regora import design, spice

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def _steps(lo, hi, n):
    return np.round(np.linspace(lo, hi, n), 6)


# axis name -> (values, unit); the 1 um finger
GRID = {
    "vgs": (_steps(0.0, 1.32, 67), "V"),
    "vds": (_steps(0.0, 1.32, 67), "V"),
    "l": (np.array([0.13, 0.145, 0.16, 0.2, 0.3, 0.5, 0.7, 1.0, 2.0]), "um"),
    "vsb": (_steps(0.0, 1.0, 11), "V"),
    "t": (np.array([-40.0, 27.0, 125.0]), "C"),
}
AXES = tuple(GRID)

# the width term: finger widths, denser where the narrow-width effect is steep, on 60 mV steps
WIDTH_GRID = {
    "fw": (np.array([0.15, 0.16, 0.17, 0.18, 0.2, 0.22, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0,
                     2.8, 4.0]), "um"),
    "vgs": (_steps(0.0, 1.32, 23), "V"),
    "vds": (_steps(0.0, 1.32, 23), "V"),
    "l": GRID["l"],
    "vsb": (_steps(0.0, 1.0, 5), "V"),
    "t": GRID["t"],
}
WIDTH_AXES = tuple(WIDTH_GRID)

# junction reverse bias: up to the largest VDS plus the largest VSB
JUNCTION_GRID = {
    "vj": (_steps(0.0, 2.32, 117), "V"),
    "t": GRID["t"],
}
JUNCTION_AXES = tuple(JUNCTION_GRID)

# the channel and overlap fields, per um of width; the junctions are kept apart because they
# follow the drawn diffusion, not the width
RAW_VECTORS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "css", "cgd", "cdg")
FIELDS = {
    "id": ("A/um", ("ids",)),
    "gm": ("S/um", ("gm",)),
    "gds": ("S/um", ("gds",)),
    "gmb": ("S/um", ("gmb",)),
    "cgate": ("F/um", ("cgg", "cgsol", "cgdol")),
    "cdrain_ch": ("F/um", ("cdd", "cgdol")),
    "csource_ch": ("F/um", ("css", "cgsol")),
    # gate and drain on one node (a diode load): the gate-drain terms are inside the node, and
    # in saturation cdg alone is about a third of cgg
    "cdiode_ch": ("F/um", ("cgg", "cdd", "cgsol", "-cgd", "-cdg")),
}
CAPACITANCES = ("cgate", "cdrain_ch", "csource_ch", "cdiode_ch")
CAP_VECTORS = tuple(dict.fromkeys(v.lstrip("-") for f in CAPACITANCES for v in FIELDS[f][1]))
# zero at VDS = 0, where their width ratio is taken from the next VDS step
ZERO_AT_VDS0 = ("id", "gm", "gmb")

# junction coefficients: c = area * AD + perimeter * max(PD - W, 0) + gate_edge * W
JUNCTION = {"area": "F/um2", "perimeter": "F/um", "gate_edge": "F/um"}
# the three junction probes of the junction deck: AD (um2), PD (um), all at W = 1 um
JUNCTION_PROBES = ((1.0, 4.0), (2.0, 4.0), (1.0, 8.0))
JUNCTION_DEFAULTS = ("z1", "z2", "wmin")

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES_DIR = os.path.join(ROOT, "build", "tables")
RUNS_DIR = os.path.join(ROOT, "build", "runs", "tables")
MANIFEST = os.path.join(ROOT, "tables", "manifest.json")
RAW_NAME = "tables.raw"
WIDTH_RAW = "width.raw"
JUNCTION_RAW = "junction.raw"


class TablesError(Exception):
    """A table cannot be built or read; the message is one line naming the file."""


class OffGrid(ValueError):
    """A lookup outside the table's grid; the message names the axis and the value."""


# corners

def corners(lib: str | None = None) -> list[str]:
    """The corner sections of cornerMOSlv.lib (mos_tt and its kin, without the mismatch and
    statistical ones)."""
    lib = lib or spice.model_lib()
    try:
        with open(lib) as fh:
            text = fh.read()
    except OSError as e:
        raise TablesError(f"{lib}: cannot read ({e.strerror})") from None
    names = [m.lower() for m in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)]
    found = [n for n in names if not n.endswith(("_mismatch", "_stat"))]
    if not found:
        raise TablesError(f"{lib}: no corner section (.LIB NAME)")
    return found


def job_name(device: str, corner: str) -> str:
    return f"{device}_{corner}"


# the decks

def _instance(device: str, name: str = "xm") -> str:
    return f"@n.{name}.n{device}"


def bias_sources(device: str, vgs=0.0, vds=0.0, vsb=0.0, ac: str | None = None) -> str:
    """Sources vg, vd, vb, vs around a device on nodes g, d, b, s, set by magnitudes. PMOS
    sources point the other way, so every value is a magnitude. ac names the node (g, d, b or s)
    that carries 1 V AC."""
    a = {n: (" ac 1" if ac == n else "") for n in "gdbs"}
    if device.endswith("nmos"):
        return (f"vg g 0 {vgs:g}{a['g']}\nvd d 0 {vds:g}{a['d']}\nvb 0 b {vsb:g}{a['b']}\n"
                f"vs s 0 0{a['s']}")
    return (f"vg 0 g {vgs:g}{a['g']}\nvd 0 d {vds:g}{a['d']}\nvb b 0 {vsb:g}{a['b']}\n"
            f"vs s 0 0{a['s']}")


def _dc(grid) -> str:
    vgs, vds = grid["vgs"][0], grid["vds"][0]
    step = round(vgs[1] - vgs[0], 6)
    return f"dc vd 0 {vds[-1]:g} {step:g} vg 0 {vgs[-1]:g} {step:g}"


def _wrap(device, corner, lib, title, lines, saves, loops):
    body = "\n".join(lines)
    return f"""* regora tables: {device} at {corner}, {title}
.lib {lib} {corner}
{bias_sources(device)}
{body}
.control
set appendwrite
save {" ".join(saves)}
{loops}
quit
.endc
.end
"""


def _vectors(nf):
    # a second finger count is only run for the overlaps
    return RAW_VECTORS if nf == 1 else CAP_VECTORS


def _swept_deck(title, lib, corner, device, instances, grid, raw):
    """Instances (name, finger width um, fingers), all on one set of sources, swept over the
    grid's T, L and VSB in .control loops and over VGS and VDS in a nested DC analysis."""
    lines = [f"{n} d g s b {device} w={fw * nf:g}u l=0.13u ng={nf}" for n, fw, nf in instances]
    saves = ["v(g)", "v(d)", "v(b)", f"{_instance(device, instances[0][0])}[tk]"]
    for n, _, nf in instances:
        saves += [f"{_instance(device, n)}[l]"] + [f"{_instance(device, n)}[{v}]"
                                                   for v in _vectors(nf)]
    alters = "\n".join(f"    alter {_instance(device, n)}[l] = $l" for n, _, _ in instances)
    temps = " ".join(f"{t:g}" for t in grid["t"][0])
    lengths = " ".join(f"{l:g}u" for l in grid["l"][0])
    vsbs = " ".join(f"{v:g}" for v in grid["vsb"][0])
    loops = f"""foreach t {temps}
  option temp=$t
  foreach l {lengths}
{alters}
    foreach vsb {vsbs}
      alter vb dc = $vsb
      {_dc(grid)}
      write {raw}
      destroy all
    end
  end
end"""
    return _wrap(device, corner, lib, title, lines, saves, loops)


def deck(device: str, corner: str, lib: str) -> str:
    return _swept_deck("one 1 um finger", lib, corner, device, [("xm", 1.0, 1)], GRID, RAW_NAME)


def _width_instances():
    """One finger and two fingers of every width. The overlaps of n fingers are not n times
    one finger's (part of them comes once a device), so two counts are needed to tell apart
    the share per finger and the share per device."""
    widths = WIDTH_GRID["fw"][0]
    return ([(f"xw{k}", fw, 1) for k, fw in enumerate(widths)]
            + [(f"xv{k}", fw, 2) for k, fw in enumerate(widths)])


def width_deck(device: str, corner: str, lib: str) -> str:
    return _swept_deck("one and two fingers of each width", lib, corner, device,
                       _width_instances(), WIDTH_GRID, WIDTH_RAW)


def junction_deck(device: str, corner: str, lib: str) -> str:
    """Three devices with their junctions given, swept in reverse bias with the channel off."""
    lines, saves = [], ["v(d)"]
    for k, (area, perimeter) in enumerate(JUNCTION_PROBES):
        lines.append(f"xj{k} d g s b {device} w=1u l=1u ng=1 as={area:g}p ad={area:g}p "
                     f"ps={perimeter:g}u pd={perimeter:g}u")
        saves += [f"{_instance(device, f'xj{k}')}[cjd]", f"{_instance(device, f'xj{k}')}[tk]"]
    vj = JUNCTION_GRID["vj"][0]
    temps = " ".join(f"{t:g}" for t in JUNCTION_GRID["t"][0])
    loops = f"""foreach t {temps}
  option temp=$t
  dc vd 0 {vj[-1]:g} {round(vj[1] - vj[0], 6):g}
  write {JUNCTION_RAW}
  destroy all
end"""
    return _wrap(device, corner, lib, "junctions", lines, saves, loops)


# the kit's junction geometry

def subckt_defaults(device: str, lib: str | None = None) -> dict:
    """z1, z2 and wmin of the kit's subcircuit (um), the lengths its AS, AD, PS and PD are made
    from when a netlist gives no AS."""
    lib = lib or spice.model_lib("sg13g2_moslv_mod.lib")
    try:
        with open(lib) as fh:
            text = fh.read()
    except OSError as e:
        raise TablesError(f"{lib}: cannot read ({e.strerror})") from None
    m = re.search(rf"^\.subckt\s+{device}\b[^\n]*\n((?:\+[^\n]*\n)+)", text, re.I | re.M)
    if not m:
        raise TablesError(f"{lib}: no .subckt {device} with parameters")
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)))
    out = {}
    for name in JUNCTION_DEFAULTS:
        try:
            out[name] = float(params[name]) * 1e6
        except (KeyError, ValueError):
            raise TablesError(f"{lib}: .subckt {device} has no number for {name}") from None
    return out


def _fingers(nf):
    if isinstance(nf, bool) or not isinstance(nf, (int, np.integer)) or nf < 1:
        raise ValueError(f"nf = {nf} must be a whole number of fingers")


def junction_geometry(w: float, nf: int, z: dict) -> dict:
    """AS, AD (um2) and PS, PD (um) that the kit's subcircuit gives a device of total width w in
    nf fingers when the netlist sets no AS. An even count has a drain shared in the middle."""
    _fingers(nf)
    if w <= 0:
        raise ValueError(f"w = {w:g} um must be above 0 um")
    z1, z2 = z["z1"], z["z2"]
    wf = max(w / nf, z["wmin"])
    if nf % 2:
        area = wf * (z1 + (nf - 1) / 2 * z2)
        perimeter = 2 * (wf * ((nf - 1) / 2 + 1) + z1 + (nf - 1) / 2 * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    inner = max(nf - 2, 0) / 2
    return {"as": wf * (2 * z1 + inner * z2), "ad": wf * z2 / 2 * nf,
            "ps": 2 * (wf * (2 + inner) + 2 * z1 + inner * z2), "pd": (wf + z2) * nf}


# reading the raw files

def _trace(plot, name, path, k):
    for ref in (name, f"i({name})", f"v({name})"):
        try:
            return np.asarray(plot.get_trace(ref).get_wave(), dtype=float)
        except IndexError:
            continue
    raise TablesError(f"{path}: sweep {k + 1} has no vector {name}")


def _plots(path: str, n_sweeps: int):
    from spicelib import RawRead
    if not os.path.isfile(path):
        raise TablesError(f"{path}: missing")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as e:  # spicelib raises several kinds on a short or garbled file
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise TablesError(f"{path}: truncated or unreadable ({msg})") from None
    if len(raw.plots) != n_sweeps:
        raise TablesError(f"{path}: {len(raw.plots)} sweeps, expected {n_sweeps}")
    return raw.plots


def _read_swept(path, device, grid, instances):
    """Each instance's RAW_VECTORS shaped as the grid's VGS, VDS, L, VSB, T. Every sweep's own
    L, T, VSB, VGS and VDS are checked against the grid, so a sweep out of order cannot pass."""
    vgs, vds, ls, vsbs, ts = (grid[a][0] for a in AXES)
    nv, nd = len(vgs), len(vds)
    plots = _plots(path, len(ls) * len(vsbs) * len(ts))
    sign = 1.0 if device.endswith("nmos") else -1.0
    vg_mesh, vd_mesh = np.meshgrid(vgs, vds, indexing="ij")
    shape = (nv, nd, len(ls), len(vsbs), len(ts))
    out = {n: {v: np.empty(shape) for v in _vectors(nf)} for n, _, nf in instances}
    k = 0
    for it, t in enumerate(ts):
        for il, l in enumerate(ls):
            for ib, vsb in enumerate(vsbs):
                plot = plots[k]
                if plot.nPoints != nv * nd:
                    raise TablesError(f"{path}: sweep {k + 1} has {plot.nPoints} points, "
                                      f"expected {nv * nd}")
                checks = [("v(g)", sign * vg_mesh.ravel(), 1e-6, "VGS"),
                          ("v(d)", sign * vd_mesh.ravel(), 1e-6, "VDS"),
                          ("v(b)", np.full(nv * nd, -sign * vsb), 1e-6, "VSB"),
                          (f"{_instance(device, instances[0][0])}[tk]", np.full(nv * nd, t + 273.15),
                           1e-3, "T")]
                checks += [(f"{_instance(device, n)}[l]", np.full(nv * nd, l * 1e-6), 1e-12, "L")
                           for n, _, _ in instances]
                for name, want, tol, label in checks:
                    got = _trace(plot, name, path, k)
                    if not np.allclose(got, want, rtol=0, atol=tol):
                        raise TablesError(f"{path}: sweep {k + 1} is not at the grid's {label}")
                for n, _, nf in instances:
                    for v in _vectors(nf):
                        out[n][v][:, :, il, ib, it] = _trace(
                            plot, f"{_instance(device, n)}[{v}]", path, k).reshape(nv, nd)
                k += 1
    return out


def _fields(vectors, path, width=1.0, names=tuple(FIELDS)):
    fields = {}
    for name in names:
        terms = FIELDS[name][1]
        fields[name] = sum(-vectors[v[1:]] if v.startswith("-") else vectors[v]
                           for v in terms) / width
        if not np.all(np.isfinite(fields[name])):
            raise TablesError(f"{path}: {name} holds a value that is not finite")
    return fields


def read_raw(path: str, device: str) -> dict[str, np.ndarray]:
    """The fields of the 1 um finger, per um, each shaped as GRID."""
    return _fields(_read_swept(path, device, GRID, [("xm", 1.0, 1)])["xm"], path)


def read_width(path: str, device: str) -> dict[str, np.ndarray]:
    """Every field per um of one finger of each width, divided by the 1 um finger's, shaped as
    WIDTH_GRID (float32), and for the capacitances the same of two fingers (key name2)."""
    instances = _width_instances()
    vectors = _read_swept(path, device, WIDTH_GRID, instances)
    per_width = {n: _fields(vectors[n], path, fw * nf, FIELDS if nf == 1 else CAPACITANCES)
                 for n, fw, nf in instances}
    one = per_width[f"xw{list(WIDTH_GRID['fw'][0]).index(1.0)}"]
    ratios = {}
    for nf, names in ((1, FIELDS), (2, CAPACITANCES)):
        for name in names:
            stack = np.stack([per_width[n][name] for n, _, k in instances if k == nf])
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = stack / one[name]
            if name in ZERO_AT_VDS0:
                ratio[:, :, 0] = ratio[:, :, 1]
            if not np.all(np.isfinite(ratio)):
                raise TablesError(f"{path}: the width ratio of {name} holds a value that is "
                                  "not finite")
            ratios[name if nf == 1 else f"{name}2"] = ratio.astype(np.float32)
    return ratios


def read_junction(path: str, device: str) -> dict[str, np.ndarray]:
    """The junction coefficients of JUNCTION, shaped as JUNCTION_GRID."""
    vj, ts = JUNCTION_GRID["vj"][0], JUNCTION_GRID["t"][0]
    plots = _plots(path, len(ts))
    sign = 1.0 if device.endswith("nmos") else -1.0
    c = np.empty((len(JUNCTION_PROBES), len(vj), len(ts)))
    for k, t in enumerate(ts):
        plot = plots[k]
        if plot.nPoints != len(vj):
            raise TablesError(f"{path}: sweep {k + 1} has {plot.nPoints} points, expected {len(vj)}")
        if not np.allclose(_trace(plot, "v(d)", path, k), sign * vj, rtol=0, atol=1e-6):
            raise TablesError(f"{path}: sweep {k + 1} is not at the grid's junction voltage")
        for j in range(len(JUNCTION_PROBES)):
            inst = _instance(device, f"xj{j}")
            if not np.allclose(_trace(plot, f"{inst}[tk]", path, k), t + 273.15, rtol=0, atol=1e-3):
                raise TablesError(f"{path}: sweep {k + 1} is not at the grid's T")
            c[j, :, k] = _trace(plot, f"{inst}[cjd]", path, k)
    (a0, p0), (a1, _), (_, p2) = JUNCTION_PROBES
    area = (c[1] - c[0]) / (a1 - a0)
    perimeter = (c[2] - c[0]) / (p2 - p0)
    gate_edge = c[0] - area * a0 - perimeter * (p0 - 1.0)
    out = {"area": area, "perimeter": perimeter, "gate_edge": gate_edge}
    for name, value in out.items():
        if not np.all(np.isfinite(value)):
            raise TablesError(f"{path}: junction {name} holds a value that is not finite")
    return out


# the manifest

def _sha256(path):
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def kit_version() -> dict:
    """What identifies the kit's models: its change log's newest heading and the model files'
    hashes."""
    kit = spice.kit_root()
    changelog = os.path.join(kit, "CHANGELOG.md")
    heading = None
    try:
        with open(changelog) as fh:
            for line in fh:
                if line.startswith("## "):
                    heading = line[3:].strip()
                    break
    except OSError:
        pass
    if heading is None:
        raise TablesError(f"{changelog}: no release heading (## ...)")
    files = ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
    hashes = {f: _sha256(spice.model_lib(f)) for f in files}
    hashes["psp103.osdi"] = _sha256(os.path.join(kit, "libs.tech", "ngspice", "osdi", "psp103.osdi"))
    return {"changelog": heading, "sha256": hashes}


def _grid_json(grid):
    return {a: {"values": [float(x) for x in v], "unit": u} for a, (v, u) in grid.items()}


def manifest(devices, corner_list, ngspice_version, kit, defaults) -> dict:
    return {
        "command": "regora tables",
        "devices": list(devices),
        "corners": list(corner_list),
        "w_um": 1.0,
        "grid": _grid_json(GRID),
        "width_grid": _grid_json(WIDTH_GRID),
        "junction_grid": _grid_json(JUNCTION_GRID),
        "fields": {f: {"unit": u, "sum_of": list(terms)} for f, (u, terms) in FIELDS.items()},
        "junction": dict(JUNCTION),
        "junction_defaults_um": {d: defaults[d] for d in devices},
        "kit": kit,
        "ngspice": ngspice_version,
    }


# building

def _one(device, corner, lib, rundir, reuse):
    steps = ((deck, "sweep.sp", RAW_NAME, read_raw), (width_deck, "width.sp", WIDTH_RAW, read_width),
             (junction_deck, "junction.sp", JUNCTION_RAW, read_junction))
    out = []
    for make, name, raw_name, read in steps:
        raw = os.path.join(rundir, raw_name)
        if not reuse:
            os.makedirs(rundir, exist_ok=True)
            if os.path.exists(raw):
                os.remove(raw)      # the decks append, so an old file would be read first
            path = os.path.join(rundir, name)
            with open(path, "w") as fh:
                fh.write(make(device, corner, lib))
            try:
                spice.run(path)
            except spice.SpiceError as e:
                raise TablesError(str(e)) from None
        out.append(read(raw, device))
    return out


def build(devices=DEVICES, corner_list=None, out=TABLES_DIR, runs=RUNS_DIR, manifest_path=MANIFEST,
          jobs=None, reuse=False, progress=sys.stderr) -> list[str]:
    """Run (or with reuse, only read) every device and corner, then write one npz each and the
    manifest. Nothing is written unless every run reads back whole."""
    lib = spice.model_lib()
    known = corners(lib)
    corner_list = list(corner_list or known)
    for c in corner_list:
        if c not in known:
            raise TablesError(f"{lib}: no corner {c} (sections: {', '.join(known)})")
    for d in devices:
        if d not in DEVICES:
            raise TablesError(f"tables: no device {d} (known: {', '.join(DEVICES)})")
    kit = kit_version()
    defaults = {d: subckt_defaults(d) for d in devices}
    ngspice_version = spice.version()
    plan = [(d, c) for d in devices for c in corner_list]
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(plan)))

    results, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_one, d, c, lib, os.path.join(runs, job_name(d, c)), reuse): (d, c)
                   for d, c in plan}
        for n, fut in enumerate(concurrent.futures.as_completed(futures), 1):
            try:
                results[futures[fut]] = fut.result()
            except TablesError as e:
                errors.append(str(e))
            if progress:
                print(f"regora tables: runs done {n} of {len(plan)}", file=progress, flush=True)
    if errors:
        raise TablesError(sorted(errors)[0])

    written = []
    os.makedirs(out, exist_ok=True)
    for d, c in plan:
        path = os.path.join(out, job_name(d, c) + ".npz")
        base, width, junction = results[(d, c)]
        arrays = {**base,
                  **{f"width_{f}": v for f, v in width.items()},
                  **{f"junction_{f}": v for f, v in junction.items()},
                  **{f"axis_{a}": GRID[a][0] for a in AXES},
                  **{f"width_axis_{a}": WIDTH_GRID[a][0] for a in WIDTH_AXES},
                  **{f"junction_axis_{a}": JUNCTION_GRID[a][0] for a in JUNCTION_AXES},
                  **{f"default_{k}": np.float64(v) for k, v in defaults[d].items()},
                  "device": np.str_(d), "corner": np.str_(c), "ngspice": np.str_(ngspice_version),
                  "kit": np.str_(json.dumps(kit, sort_keys=True))}
        design.write_atomic(path, lambda tmp, arrays=arrays: np.savez(tmp, **arrays))
        written.append(path)
    text = json.dumps(manifest(devices, corner_list, ngspice_version, kit, defaults), indent=1) + "\n"
    design.write_atomic(manifest_path, text)
    written.append(manifest_path)
    return written


# lookups

def _check(where, grid, axes, point):
    for a, x in zip(axes, point):
        values, unit = grid[a]
        lo, hi = values[0], values[-1]
        xs = np.atleast_1d(np.asarray(x, dtype=float))
        bad = xs[~((xs >= lo - 1e-9) & (xs <= hi + 1e-9))]
        if bad.size:
            raise OffGrid(f"{where}: {a} = {bad[0]:g} {unit} is off the table grid "
                          f"({lo:g} to {hi:g} {unit})")


def _clip(grid, axes, point):
    return [np.clip(np.asarray(x, dtype=float), grid[a][0][0], grid[a][0][-1])
            for a, x in zip(axes, point)]


def _interpolator(axes, data, inverse):
    """Linear interpolation with each axis index in inverse read as 1/x."""
    from scipy.interpolate import RegularGridInterpolator
    axes = list(axes)
    for i in inverse:
        axes[i] = 1.0 / axes[i][::-1]
        data = np.flip(data, axis=i)
    return RegularGridInterpolator(tuple(axes), data, bounds_error=True)


def _evaluate(interp, point, inverse):
    point = list(point)
    for i in inverse:
        point[i] = 1.0 / point[i]
    b = np.broadcast_arrays(*point)
    return interp(np.stack([x.ravel() for x in b], axis=-1)).reshape(b[0].shape)


class Table:
    """One device at one corner, read from build/tables. Lengths and widths in um, T in C,
    voltages as magnitudes; fields per um of drawn width, at the finger width fw."""

    def __init__(self, device: str, corner: str, folder: str = TABLES_DIR):
        self.device, self.corner = device, corner
        self.where = f"{device} {corner}"
        self.path = os.path.join(folder, job_name(device, corner) + ".npz")
        if not os.path.isfile(self.path):
            raise TablesError(f"{self.path}: missing; `regora tables` builds it")
        wanted = ([(f"axis_{a}", GRID[a][0], a) for a in AXES]
                  + [(f"width_axis_{a}", WIDTH_GRID[a][0], f"width {a}") for a in WIDTH_AXES]
                  + [(f"junction_axis_{a}", JUNCTION_GRID[a][0], f"junction {a}")
                     for a in JUNCTION_AXES])
        with self._open() as z:
            for key, values, label in wanted:
                if key not in z.files:
                    raise TablesError(f"{self.path}: has no {label} axis, so it is older than "
                                      "this version; rebuild with `regora tables`")
                got = self._read(z, key)
                if got.shape != values.shape or not np.allclose(got, values):
                    raise TablesError(f"{self.path}: its {label} axis is not the grid of this "
                                      "version; rebuild with `regora tables`")
            self.defaults = {k: float(self._read(z, f"default_{k}")) for k in JUNCTION_DEFAULTS}
            self.junction_data = {k: self._read(z, f"junction_{k}") for k in JUNCTION}
        self._interp = {}
        self._slice_data = {}

    def _open(self):
        try:
            return np.load(self.path, allow_pickle=False)
        except Exception as e:  # a garbled file raises zipfile's, numpy's or the OS's errors
            raise TablesError(f"{self.path}: unreadable ({e}); rebuild with `regora tables`") from None

    def _read(self, z, key):
        try:
            return z[key]
        except KeyError:
            raise TablesError(f"{self.path}: has no {key}; rebuild with `regora tables`") from None
        except Exception as e:
            raise TablesError(f"{self.path}: unreadable {key} ({e}); rebuild with "
                              "`regora tables`") from None

    def _interpolators(self, field):
        # Currents and conductances are interpolated in 1/L, where they are close to straight
        # lines (linear in L was up to 9 % off an operating point between grid lengths, 1/L
        # about 3 %). Capacitances grow with L and stay linear in L. Width ratios go in 1/fw.
        if field not in self._interp:
            by_inverse = field not in CAPACITANCES
            keys = [f"width_{field}"] + ([f"width_{field}2"] if field in CAPACITANCES else [])
            with self._open() as z:
                base, ratios = self._read(z, field), [self._read(z, k) for k in keys]
            self._interp[field] = (
                _interpolator([GRID[a][0] for a in AXES], base, (2,) if by_inverse else ()),
                [_interpolator([WIDTH_GRID[a][0] for a in WIDTH_AXES], r,
                               (0, 3) if by_inverse else (0,)) for r in ratios],
                by_inverse)
        return self._interp[field]

    def lookup(self, field: str, vgs, vds, l, vsb=0.0, t=27.0, fw=1.0, nf=1):
        """A field of FIELDS per um of a device of nf fingers of width fw, interpolated
        linearly; off the grid raises OffGrid."""
        if field not in FIELDS:
            raise KeyError(f"no field {field} (known: {', '.join(FIELDS)})")
        _fingers(nf)
        point = (vgs, vds, l, vsb, t)
        _check(self.where, GRID, AXES, point)
        _check(self.where, WIDTH_GRID, ("fw",), (fw,))
        base, ratios, by_inverse = self._interpolators(field)
        value = _evaluate(base, _clip(GRID, AXES, point), (2,) if by_inverse else ())
        wpoint = _clip(WIDTH_GRID, WIDTH_AXES, (fw, vgs, vds, l, vsb, t))
        one = _evaluate(ratios[0], wpoint, (0, 3) if by_inverse else (0,))
        if len(ratios) == 1 or nf == 1:
            value = value * one
        else:
            # per finger, a capacitance is a + b/nf (b the share that comes once a device)
            two = _evaluate(ratios[1], wpoint, (0,))
            value = value * (two * (2 - 2 / nf) + one * (2 / nf - 1))
        return value[()] if value.ndim == 0 else value

    def id_w(self, vgs, vds, l, vsb=0.0, t=27.0, fw=1.0):
        return self.lookup("id", vgs, vds, l, vsb, t, fw)

    def gm_id(self, vgs, vds, l, vsb=0.0, t=27.0, fw=1.0):
        """gm/ID in 1/V; at VDS = 0 no current flows and the ratio is not defined (nan)."""
        gm = self.lookup("gm", vgs, vds, l, vsb, t, fw)
        i = self.lookup("id", vgs, vds, l, vsb, t, fw)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(i > 0, gm / np.where(i > 0, i, 1.0), np.nan)[()]

    def cgate_w(self, vgs, vds, l, vsb=0.0, t=27.0, fw=1.0):
        return self.lookup("cgate", vgs, vds, l, vsb, t, fw)

    def junction(self, vj, area, perimeter, w, t=27.0):
        """Junction capacitance (F) of a diffusion of area um2 and perimeter um beside a gate
        edge w um long, at reverse bias vj."""
        _check(self.where, JUNCTION_GRID, JUNCTION_AXES, (vj, t))
        from scipy.interpolate import RegularGridInterpolator
        axes = tuple(JUNCTION_GRID[a][0] for a in JUNCTION_AXES)
        point = _clip(JUNCTION_GRID, JUNCTION_AXES, (vj, t))
        k = {name: _evaluate(RegularGridInterpolator(axes, data), point, ())
             for name, data in self.junction_data.items()}
        value = (k["area"] * area + k["perimeter"] * np.maximum(perimeter - w, 0.0)
                 + k["gate_edge"] * w)
        return value[()] if value.ndim == 0 else value

    def sized(self, field: str, w: float, nf: int, vgs, vds, l, vsb=0.0, t=27.0):
        """A field of one device of total width w (um) in nf fingers, drawn as the kit's
        subcircuit draws it when the netlist gives no AS: id, gm, gds, gmb in A or S, and the
        whole terminal capacitances cgate, cdrain and csource in F. cdiode is the node of a
        device whose gate and drain are joined, read at VGS = VDS = vgs (vds is not used)."""
        geometry = junction_geometry(w, nf, self.defaults)
        fw = w / nf
        if field in ("id", "gm", "gds", "gmb", "cgate"):
            return w * self.lookup(field, vgs, vds, l, vsb, t, fw, nf)
        if field == "cdrain":
            return (w * self.lookup("cdrain_ch", vgs, vds, l, vsb, t, fw, nf)
                    + self.junction(np.asarray(vds) + vsb, geometry["ad"], geometry["pd"], w, t))
        if field == "cdiode":
            return (w * self.lookup("cdiode_ch", vgs, vgs, l, vsb, t, fw, nf)
                    + self.junction(np.asarray(vgs) + vsb, geometry["ad"], geometry["pd"], w, t))
        if field == "csource":
            return (w * self.lookup("csource_ch", vgs, vds, l, vsb, t, fw, nf)
                    + self.junction(vsb, geometry["as"], geometry["ps"], w, t))
        raise KeyError(f"no device field {field} (known: id, gm, gds, gmb, cgate, cdrain, "
                       "csource, cdiode)")

    def slice(self, field: str, w: float, nf: int, l: float, t: float = 27.0) -> "Slice":
        """A sized field of one device at a fixed L and T over VGS, VDS and VSB, for many
        calls. It gives what sized gives, to rounding."""
        return Slice(self, field, w, nf, l, t)

    def _sliceable(self, field):
        # Each field is kept again with L and T (and fw) as the leading axes, so a slice adds
        # up contiguous blocks. lookup keeps its own copy, so a table used both ways holds
        # each field it reads twice (11 MB for a base field).
        if field not in self._slice_data:
            keys = [f"width_{field}"] + ([f"width_{field}2"] if field in CAPACITANCES else [])
            with self._open() as z:
                base, ratios = self._read(z, field), [self._read(z, k) for k in keys]
            shape = tuple(len(GRID[a][0]) for a in AXES)
            width_shape = tuple(len(WIDTH_GRID[a][0]) for a in WIDTH_AXES)
            for key, array, want in zip([field] + keys, [base] + ratios,
                                        [shape] + [width_shape] * len(ratios)):
                if array.shape != want:
                    raise TablesError(f"{self.path}: {key} has shape {array.shape}, the grid "
                                      f"{want}; rebuild with `regora tables`")
            base = np.ascontiguousarray(base.transpose(2, 4, 0, 1, 3), dtype=float)
            ratios = [np.ascontiguousarray(r.transpose(0, 3, 5, 1, 2, 4)) for r in ratios]
            self._slice_data[field] = (base.reshape(base.shape[:2] + (-1,)),
                                       [r.reshape(r.shape[:3] + (-1,)) for r in ratios])
        return self._slice_data[field]


# sliced lookups

# Slice calls and slices built since reset_slice_counts(), for the model's bound on its
# interpolator calls a design point. Read them as tables.SLICE_CALLS, because a name imported
# from here is a copy that does not count.
SLICE_CALLS = 0
SLICES_BUILT = 0

SIZED_FIELDS = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgate": "cgate",
                "cdrain": "cdrain_ch", "csource": "csource_ch", "cdiode": "cdiode_ch"}
SLICE_AXES = ("vgs", "vds", "vsb")


def reset_slice_counts():
    global SLICE_CALLS, SLICES_BUILT
    SLICE_CALLS = SLICES_BUILT = 0


def _even(grid, axes):
    """First value, step and count of each axis, which must be evenly spaced."""
    out = []
    for a in axes:
        values = grid[a][0]
        step = (values[-1] - values[0]) / (len(values) - 1)
        if not np.allclose(np.diff(values), step, rtol=1e-9, atol=0):
            raise TablesError(f"tables: the {a} axis is not evenly spaced")
        out.append((values[0], step, len(values)))
    return np.array(out)


# the base (column 0) and the width ratio (column 1) over VGS, VDS and VSB (rows); the call
# indexes by arithmetic, so both grids must be even and span the same ranges
_COUNT = np.stack([_even(GRID, SLICE_AXES)[:, 2], _even(WIDTH_GRID, SLICE_AXES)[:, 2]],
                  axis=1).astype(np.intp)
if not all(np.array_equal(WIDTH_GRID[a][0][[0, -1]], GRID[a][0][[0, -1]]) for a in SLICE_AXES):
    raise TablesError("tables: the width grid does not span the grid in VGS, VDS and VSB")
_LOW = np.array([[GRID[a][0][0]] for a in SLICE_AXES])
_HIGH = np.array([[GRID[a][0][-1]] for a in SLICE_AXES])
_CELLS = (_COUNT - 1)[:, :, None].astype(float)
_TOP = _COUNT[:, :, None] - 2
_STRIDES = np.stack([_COUNT[1] * _COUNT[2], _COUNT[2], np.ones(2, np.intp)])[:, :, None]
_BASE_SIZE = int(np.prod(_COUNT[:, 0]))
_START = np.array([[0], [_BASE_SIZE]])
_OFFSETS = np.array([[0, 1, nb, nb + 1, nd * nb, nd * nb + 1, (nd + 1) * nb, (nd + 1) * nb + 1]
                     for nd, nb in _COUNT[1:].T])[:, :, None]

# The junction axis reaches the top VDS plus the top VSB, so a bias on the grid is always on it.
(_VJ_FIRST, _VJ_STEP, _VJ_COUNT), = _even(JUNCTION_GRID, ("vj",))
if _VJ_FIRST > 0 or _VJ_FIRST + _VJ_STEP * (_VJ_COUNT - 1) < _HIGH[1, 0] + _HIGH[2, 0] - 1e-9:
    raise TablesError("tables: the junction grid does not reach the top VDS plus the top VSB")
_VJ_COUNT = int(_VJ_COUNT)
_PAIR = np.array([[0], [1]])


def _neighbours(values, x, inverse=False):
    """The two grid indices around x and their linear weights (in 1/x when inverse)."""
    x = min(max(x, values[0]), values[-1])
    i = min(int(np.searchsorted(values, x, side="right")) - 1, len(values) - 2)
    a, b = values[i], values[i + 1]
    if inverse:
        a, b, x = 1.0 / a, 1.0 / b, 1.0 / x
    u = (x - a) / (b - a)
    return (i, 1.0 - u), (i + 1, u)


def _blend(data, corners, out):
    """Writes into out the blocks of data at the corners of its leading axes, weighted."""
    first = True
    for pick in itertools.product(*corners):
        weight = np.float64(math.prod(u for _, u in pick))
        if not weight:
            continue
        block = data[tuple(i for i, _ in pick)]
        if first:
            np.multiply(block, weight, out=out)
            first = False
        else:
            out += weight * block
    return out


class Slice:
    """One field of Table.sized for one device of width w (um) in nf fingers at L (um) and
    T (C), over VGS, VDS and VSB. The base is cut at L and T and the width ratio at the finger
    width, L and T once, so a call costs two trilinear interpolations, done together, and a
    linear one in the reverse bias for a terminal with a junction."""

    def __init__(self, table: Table, field: str, w: float, nf: int, l: float, t: float = 27.0):
        global SLICES_BUILT
        if field not in SIZED_FIELDS:
            raise KeyError(f"no device field {field} (known: {', '.join(SIZED_FIELDS)})")
        geometry = junction_geometry(w, nf, table.defaults)
        fw, l, t = w / nf, float(l), float(t)
        _check(table.where, GRID, ("l", "t"), (l, t))
        _check(table.where, WIDTH_GRID, ("fw",), (fw,))
        self.where, self.field, self.w, self.nf, self.l, self.t = table.where, field, w, nf, l, t

        # base at L and T, width ratio at fw, L and T, in one flat array
        channel = SIZED_FIELDS[field]
        base, ratios = table._sliceable(channel)
        by_inverse = channel not in CAPACITANCES
        at_l = _neighbours(GRID["l"][0], l, by_inverse)
        at_t = _neighbours(GRID["t"][0], t)
        at_fw = _neighbours(WIDTH_GRID["fw"][0], fw, True)
        self.flat = np.empty(base.shape[-1] + ratios[0].shape[-1])
        _blend(base, (at_l, at_t), self.flat[:_BASE_SIZE])
        ratio = self.flat[_BASE_SIZE:]
        _blend(ratios[0], (at_fw, at_l, at_t), ratio)
        if len(ratios) == 2 and nf > 1:
            # per finger, a capacitance is a + b/nf, as in lookup
            two = _blend(ratios[1], (at_fw, at_l, at_t), np.empty_like(ratio))
            ratio *= 2 / nf - 1
            ratio += two * (2 - 2 / nf)

        # junction coefficients at T, summed over this terminal's diffusion
        self.junction = None
        if field in ("cdrain", "cdiode", "csource"):
            side = "s" if field == "csource" else "d"
            k = {name: _blend(data.T, (at_t,), np.empty(len(data)))
                 for name, data in table.junction_data.items()}
            self.junction = (k["area"] * geometry[f"a{side}"]
                             + k["perimeter"] * max(geometry[f"p{side}"] - w, 0.0)
                             + k["gate_edge"] * w)
        SLICES_BUILT += 1

    def __call__(self, vgs, vds, vsb=0.0):
        """The field at these biases (magnitudes, broadcast together). cdiode reads VDS = VGS
        and leaves vds unused, as sized does."""
        global SLICE_CALLS
        SLICE_CALLS += 1
        vgs = np.asarray(vgs, dtype=float)
        vds = vgs if self.field == "cdiode" else np.asarray(vds, dtype=float)
        shape = np.broadcast_shapes(vgs.shape, vds.shape, np.shape(vsb))
        point = np.empty((3,) + shape)
        point[0], point[1], point[2] = vgs, vds, vsb
        point = point.reshape(3, -1)

        # on the grid, as a fraction of each axis; _check only for its message
        z = (point - _LOW) / (_HIGH - _LOW)
        if z.size and not (z.min() >= 0.0 and z.max() <= 1.0):
            _check(self.where, GRID, SLICE_AXES, point)
            point = np.clip(point, _LOW, _HIGH)
            z = (point - _LOW) / (_HIGH - _LOW)

        # base and ratio together, as (axis, grid, point)
        s = z[:, None, :] * _CELLS
        i = np.minimum(s.astype(np.intp), _TOP)
        u = s - i
        k = (i * _STRIDES).sum(axis=0) + _START
        v = self.flat.take(k[:, None, :] + _OFFSETS).reshape((2, 2, 2, 2, -1))
        v = v[:, :, :, 0] + u[2, :, None, None] * (v[:, :, :, 1] - v[:, :, :, 0])
        v = v[:, :, 0] + u[1, :, None] * (v[:, :, 1] - v[:, :, 0])
        v = v[:, 0] + u[0] * (v[:, 1] - v[:, 0])
        value = self.w * (v[0] * v[1])

        if self.junction is not None:
            vj = point[2] if self.field == "csource" else point[1] + point[2]
            s = (vj - _VJ_FIRST) / _VJ_STEP
            i = np.minimum(s.astype(np.intp), _VJ_COUNT - 2)
            j = self.junction.take(i + _PAIR)
            value = value + (j[0] + (s - i) * (j[1] - j[0]))
        value = value.reshape(shape)
        return value[()] if value.ndim == 0 else value


def triode_conductance(pmos: Table, vsg, swing, l, t=27.0, fw=1.0):
    """Large-signal conductance I/VSD per um of the PMOS load at VSD = swing, source and well at
    VDD (VSG = VDD - vg)."""
    if not pmos.device.endswith("pmos"):
        raise ValueError(f"triode_conductance needs a PMOS table, got {pmos.device}")
    swing = np.asarray(swing, dtype=float)
    if np.any(swing <= 0):
        raise OffGrid(f"{pmos.device} {pmos.corner}: swing = {np.min(swing):g} V must be above 0 V")
    return pmos.lookup("id", vsg, swing, l, 0.0, t, fw) / swing


# command line

def main(args) -> list[str]:
    return build(devices=args.devices or DEVICES, corner_list=args.corners, out=args.out,
                 runs=args.runs, manifest_path=args.manifest, jobs=args.jobs, reuse=args.reuse)
