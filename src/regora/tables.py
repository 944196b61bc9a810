"""Device tables of sg13_lv_nmos and sg13_lv_pmos per cornerMOSlv corner, and their lookups.

Each table holds id, gm, gds, gmb and the whole terminal capacitances of a W = 1 um device on a
grid of VGS, VDS, L, VSB and T, built by one ngspice run per device and corner. PMOS voltages are
magnitudes (VSG, VSD, and VBS for the well above the source), so both devices read alike.
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import json
import os
import re
import sys

import numpy as np

from regora import design, spice

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# axis name -> (values, unit); VGS and VDS 0 to 1.32 V in 20 mV, VSB 0 to 0.6 V in 0.1 V
GRID = {
    "vgs": (np.round(np.linspace(0.0, 1.32, 67), 6), "V"),
    "vds": (np.round(np.linspace(0.0, 1.32, 67), 6), "V"),
    "l": (np.array([0.13, 0.2, 0.3, 0.5, 1.0]), "um"),
    "vsb": (np.round(np.linspace(0.0, 0.6, 7), 6), "V"),
    "t": (np.array([-40.0, 27.0, 125.0]), "C"),
}
AXES = tuple(GRID)

# the PSP operating-point values read from every sweep
RAW_VECTORS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs")
FIELDS = {
    "id": ("A/um", ("ids",)),
    "gm": ("S/um", ("gm",)),
    "gds": ("S/um", ("gds",)),
    "gmb": ("S/um", ("gmb",)),
    "cgate": ("F/um", ("cgg", "cgsol", "cgdol")),
    "cdrain": ("F/um", ("cdd", "cgdol", "cjd")),
    "csource": ("F/um", ("css", "cgsol", "cjs")),
}

CAPACITANCES = ("cgate", "cdrain", "csource")

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES_DIR = os.path.join(ROOT, "build", "tables")
RUNS_DIR = os.path.join(ROOT, "build", "runs", "tables")
MANIFEST = os.path.join(ROOT, "tables", "manifest.json")
RAW_NAME = "tables.raw"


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


# the sweep deck

def _instance(device: str) -> str:
    return f"@n.xm.n{device}"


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


def deck(device: str, corner: str, lib: str) -> str:
    inst = _instance(device)
    vgs, vds = GRID["vgs"][0], GRID["vds"][0]
    step = vgs[1] - vgs[0]
    sweep = f"dc vd 0 {vds[-1]:g} {step:g} vg 0 {vgs[-1]:g} {step:g}"
    saves = " ".join(["v(g)", "v(d)", "v(b)", f"{inst}[l]", f"{inst}[tk]"]
                     + [f"{inst}[{v}]" for v in RAW_VECTORS])
    temps = " ".join(f"{t:g}" for t in GRID["t"][0])
    lengths = " ".join(f"{l:g}u" for l in GRID["l"][0])
    vsbs = " ".join(f"{v:g}" for v in GRID["vsb"][0])
    return f"""* regora tables: {device} at {corner}, W = 1 um
.lib {lib} {corner}
{bias_sources(device)}
xm d g s b {device} w=1u l=0.13u ng=1
.control
set appendwrite
save {saves}
foreach t {temps}
  option temp=$t
  foreach l {lengths}
    alter {inst}[l] = $l
    foreach vsb {vsbs}
      alter vb dc = $vsb
      {sweep}
      write {RAW_NAME}
      destroy all
    end
  end
end
quit
.endc
.end
"""


# reading the raw file

def _trace(plot, name, path, k):
    for ref in (name, f"i({name})", f"v({name})"):
        try:
            return np.asarray(plot.get_trace(ref).get_wave(), dtype=float)
        except IndexError:
            continue
    raise TablesError(f"{path}: sweep {k + 1} has no vector {name}")


def read_raw(path: str, device: str) -> dict[str, np.ndarray]:
    """The fields of one run's raw file, each shaped as the grid. Every sweep's own L, T, VSB,
    VGS and VDS are checked against the grid, so a sweep out of order cannot pass."""
    from spicelib import RawRead
    if not os.path.isfile(path):
        raise TablesError(f"{path}: missing")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as e:  # spicelib raises several kinds on a short or garbled file
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise TablesError(f"{path}: truncated or unreadable ({msg})") from None
    shape = tuple(len(GRID[a][0]) for a in AXES)
    n_sweeps = shape[2] * shape[3] * shape[4]
    if len(raw.plots) != n_sweeps:
        raise TablesError(f"{path}: {len(raw.plots)} sweeps, expected {n_sweeps}")
    nv, nd = shape[0], shape[1]
    sign = 1.0 if device.endswith("nmos") else -1.0
    vg_mesh, vd_mesh = np.meshgrid(GRID["vgs"][0], GRID["vds"][0], indexing="ij")
    inst = _instance(device)
    out = {v: np.empty(shape) for v in RAW_VECTORS}
    k = 0
    for it, t in enumerate(GRID["t"][0]):
        for il, l in enumerate(GRID["l"][0]):
            for ib, vsb in enumerate(GRID["vsb"][0]):
                plot = raw.plots[k]
                if plot.nPoints != nv * nd:
                    raise TablesError(f"{path}: sweep {k + 1} has {plot.nPoints} points, "
                                      f"expected {nv * nd}")
                checks = (("v(g)", sign * vg_mesh.ravel(), 1e-6, "VGS"),
                          ("v(d)", sign * vd_mesh.ravel(), 1e-6, "VDS"),
                          ("v(b)", np.full(nv * nd, -sign * vsb), 1e-6, "VSB"),
                          (f"{inst}[l]", np.full(nv * nd, l * 1e-6), 1e-12, "L"),
                          (f"{inst}[tk]", np.full(nv * nd, t + 273.15), 1e-3, "T"))
                for name, want, tol, label in checks:
                    got = _trace(plot, name, path, k)
                    if not np.allclose(got, want, rtol=0, atol=tol):
                        raise TablesError(f"{path}: sweep {k + 1} is not at the grid's {label}")
                for v in RAW_VECTORS:
                    out[v][:, :, il, ib, it] = _trace(plot, f"{inst}[{v}]", path, k).reshape(nv, nd)
                k += 1
    fields = {}
    for name, (_, terms) in FIELDS.items():
        fields[name] = sum(out[v] for v in terms)
        if not np.all(np.isfinite(fields[name])):
            raise TablesError(f"{path}: {name} holds a value that is not finite")
    return fields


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


def manifest(devices, corner_list, ngspice_version, kit) -> dict:
    return {
        "command": "regora tables",
        "devices": list(devices),
        "corners": list(corner_list),
        "w_um": 1.0,
        "grid": {a: {"values": [float(x) for x in GRID[a][0]], "unit": GRID[a][1]} for a in AXES},
        "fields": {f: {"unit": u, "sum_of": list(terms)} for f, (u, terms) in FIELDS.items()},
        "kit": kit,
        "ngspice": ngspice_version,
    }


# building

def _one(device, corner, lib, rundir, reuse):
    raw = os.path.join(rundir, RAW_NAME)
    if not reuse:
        os.makedirs(rundir, exist_ok=True)
        if os.path.exists(raw):
            os.remove(raw)      # the deck appends, so an old file would be read first
        path = os.path.join(rundir, "sweep.sp")
        with open(path, "w") as fh:
            fh.write(deck(device, corner, lib))
        try:
            spice.run(path)
        except spice.SpiceError as e:
            raise TablesError(str(e)) from None
    return read_raw(raw, device)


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
        axes = {f"axis_{a}": GRID[a][0] for a in AXES}
        meta = {"device": np.str_(d), "corner": np.str_(c), "ngspice": np.str_(ngspice_version),
                "kit": np.str_(json.dumps(kit, sort_keys=True))}
        arrays = {**results[(d, c)], **axes, **meta}
        design.write_atomic(path, lambda tmp, arrays=arrays: np.savez(tmp, **arrays))
        written.append(path)
    text = json.dumps(manifest(devices, corner_list, ngspice_version, kit), indent=1) + "\n"
    design.write_atomic(manifest_path, text)
    written.append(manifest_path)
    return written


# lookups

class Table:
    """One device at one corner, read from build/tables. Lengths in um, T in C, voltages as
    magnitudes; results per um of drawn width."""

    def __init__(self, device: str, corner: str, folder: str = TABLES_DIR):
        self.device, self.corner = device, corner
        self.path = os.path.join(folder, job_name(device, corner) + ".npz")
        if not os.path.isfile(self.path):
            raise TablesError(f"{self.path}: missing; `regora tables` builds it")
        try:
            with np.load(self.path, allow_pickle=False) as z:
                self.data = {f: z[f] for f in FIELDS}
                axes = {a: z[f"axis_{a}"] for a in AXES}
        except (OSError, KeyError, ValueError) as e:
            raise TablesError(f"{self.path}: unreadable ({e})") from None
        for a in AXES:
            if axes[a].shape != GRID[a][0].shape or not np.allclose(axes[a], GRID[a][0]):
                raise TablesError(f"{self.path}: its {a} axis is not the grid of this version; "
                                  "rebuild with `regora tables`")
        self._interp = {}

    def _check(self, point):
        for a, x in zip(AXES, point):
            values, unit = GRID[a]
            lo, hi = values[0], values[-1]
            xs = np.atleast_1d(x)
            bad = xs[~((xs >= lo - 1e-9) & (xs <= hi + 1e-9))]
            if bad.size:
                raise OffGrid(f"{self.device} {self.corner}: {a} = {bad[0]:g} {unit} is off the "
                              f"table grid ({lo:g} to {hi:g} {unit})")

    def lookup(self, field: str, vgs, vds, l, vsb=0.0, t=27.0):
        """A field of FIELDS, interpolated linearly; off the grid raises OffGrid."""
        from scipy.interpolate import RegularGridInterpolator
        if field not in FIELDS:
            raise KeyError(f"no field {field} (known: {', '.join(FIELDS)})")
        point = (vgs, vds, l, vsb, t)
        self._check(point)
        # Currents and conductances are interpolated in 1/L, where they are close to straight
        # lines (linear in L was up to 9 % off an operating point between grid lengths, 1/L
        # about 3 %). Capacitances grow with L and stay linear in L.
        by_inverse = field not in CAPACITANCES
        if field not in self._interp:
            axes = [GRID[a][0] for a in AXES]
            data = self.data[field]
            if by_inverse:
                axes[2], data = 1.0 / axes[2][::-1], data[:, :, ::-1]
            self._interp[field] = RegularGridInterpolator(tuple(axes), data, bounds_error=True)
        clipped = [np.clip(np.asarray(x, dtype=float), GRID[a][0][0], GRID[a][0][-1])
                   for a, x in zip(AXES, point)]
        if by_inverse:
            clipped[2] = np.clip(1.0 / clipped[2], 1.0 / GRID["l"][0][-1], 1.0 / GRID["l"][0][0])
        b = np.broadcast_arrays(*clipped)
        value = self._interp[field](np.stack([x.ravel() for x in b], axis=-1)).reshape(b[0].shape)
        return value[()] if value.ndim == 0 else value

    def id_w(self, vgs, vds, l, vsb=0.0, t=27.0):
        return self.lookup("id", vgs, vds, l, vsb, t)

    def gm_id(self, vgs, vds, l, vsb=0.0, t=27.0):
        """gm/ID in 1/V; at VDS = 0 no current flows and the ratio is not defined (nan)."""
        gm = self.lookup("gm", vgs, vds, l, vsb, t)
        i = self.lookup("id", vgs, vds, l, vsb, t)
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(i > 0, gm / np.where(i > 0, i, 1.0), np.nan)[()]

    def cgate_w(self, vgs, vds, l, vsb=0.0, t=27.0):
        return self.lookup("cgate", vgs, vds, l, vsb, t)

    def cdrain_w(self, vgs, vds, l, vsb=0.0, t=27.0):
        return self.lookup("cdrain", vgs, vds, l, vsb, t)


def triode_conductance(pmos: Table, vsg, swing, l, t=27.0):
    """Large-signal conductance I/VSD per um of the PMOS load at VSD = swing, source and well at
    VDD (VSG = VDD - vg)."""
    if not pmos.device.endswith("pmos"):
        raise ValueError(f"triode_conductance needs a PMOS table, got {pmos.device}")
    swing = np.asarray(swing, dtype=float)
    if np.any(swing <= 0):
        raise OffGrid(f"{pmos.device} {pmos.corner}: swing = {np.min(swing):g} V must be above 0 V")
    return pmos.lookup("id", vsg, swing, l, 0.0, t) / swing


# command line

def main(args) -> list[str]:
    return build(devices=args.devices or DEVICES, corner_list=args.corners, out=args.out,
                 runs=args.runs, manifest_path=args.manifest, jobs=args.jobs, reuse=args.reuse)
