"""ngspice runs through spicelib, one thread and one run folder each."""
from __future__ import annotations

import os
import re
import subprocess

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

PDK = "ihp-sg13g2"

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(Exception):
    """ngspice is missing or a run failed; the message is one line naming the file."""


class Ngspice(NGspiceSimulator):
    # spicelib adds -D ngbehavior=kiltpsa unless told otherwise; the kit's cards are written for
    # ngspice's own mode, which is what its .spiceinit gives
    _compatibility_mode = ""


def kit_root() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, PDK)):
        raise SpiceError(f"PDK_ROOT: no {PDK} kit under {root or '(unset)'}")
    return os.path.join(root, PDK)


def model_lib(name: str = "cornerMOSlv.lib") -> str:
    return os.path.join(kit_root(), "libs.tech", "ngspice", "models", name)


def spiceinit() -> str:
    """The kit's osdi models by full path (a PDK variable of another kit in the environment
    must not pick them), and one thread."""
    osdi = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = [f"osdi '{os.path.join(osdi, name)}'" for name in OSDI]
    return "\n".join(["* models of the kit, one thread"] + lines + ["set num_threads=1", ""])


def run(deck: str) -> None:
    """Run deck (a path) in batch mode in its own folder; its output goes to deck.out."""
    rundir = os.path.dirname(os.path.abspath(deck))
    with open(os.path.join(rundir, ".spiceinit"), "w") as fh:
        fh.write(spiceinit())
    os.environ["OMP_NUM_THREADS"] = "1"
    if not Ngspice.is_available():
        raise SpiceError("ngspice: not found on PATH")
    out = os.path.splitext(deck)[0] + ".out"
    with open(out, "w") as fh:
        rc = Ngspice.run(os.path.basename(deck), cwd=rundir, stdout=fh, stderr=subprocess.STDOUT)
    if rc != 0:
        raise SpiceError(f"{deck}: ngspice exit {rc}; see {out}")


def version() -> str:
    """ngspice's own version line, such as ngspice-45."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise SpiceError("ngspice: not found on PATH") from None
    m = re.search(r"ngspice-\S+", text)
    if m:
        return m.group(0)
    raise SpiceError(f"ngspice -v: no version line in {text[:80]!r}")


def probe(folder: str, title: str, lib: str, corner: str, body: str, analysis: str,
          names: list[str], temp: float = 27.0) -> dict:
    """A short deck in folder: the kit's corner, body (sources and instances) and one analysis;
    returns the first point of each named vector (spicelib's names, such as i(vd), v(g) or
    @n.xm.nsg13_lv_nmos[gm])."""
    from spicelib import RawRead
    os.makedirs(folder, exist_ok=True)
    saves = " ".join(n for n in names if n.startswith("@"))
    deck = os.path.join(folder, "probe.sp")
    with open(deck, "w") as fh:
        fh.write(f"""* {title}
.lib {lib} {corner}
{body}
.control
option temp={temp:g}
save all {saves}
{analysis}
write probe.raw
quit
.endc
.end
""")
    raw_path = os.path.join(folder, "probe.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    run(deck)
    try:
        plot = RawRead(raw_path, traces_to_read="*", dialect="ngspice", verbose=False).plots[0]
    except Exception as e:
        raise SpiceError(f"{raw_path}: unreadable ({str(e).splitlines()[0] if str(e) else e})") from None
    out = {}
    for name in names:
        for ref in (name, f"i({name})", f"v({name})"):
            if ref in plot.get_trace_names():
                out[name] = plot.get_trace(ref).get_wave()[0]
                break
        else:
            raise SpiceError(f"{raw_path}: no vector {name}")
    return out
