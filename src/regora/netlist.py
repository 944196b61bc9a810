"""regora netlist DESIGN: the cells of a design point as SPICE, from jinja2 templates.

The templates hold the drawings' connectivity with xschem's instance and net names, and the sizes
come from the design point in the form `regora annotate` writes them into the drawings, so the
writer's netlists and xschem's agree device by device (compare()).
"""
from __future__ import annotations

import os
import re

from regora import annotate, design

CELLS = ("dcell", "ring", "ctrl")
TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "templates")
# subcircuits of the kit that a cell's devices call
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
# what compare() holds equal besides the nets and the model
SIZE_KEYS = ("w", "l", "ng")


class NetlistError(design.DesignError):
    """A netlist cannot be written or read: str() is one line naming the file and the place."""


def _env():
    import jinja2
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _attributes(values: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in values.items())


def render(d: design.Design, cell: str, command: str) -> str:
    """The netlist of one cell of d as text."""
    if cell not in CELLS:
        raise NetlistError(f"{d.path}: cell: {cell} has no template (cells: {', '.join(CELLS)})")
    if d.has_diode:
        raise NetlistError(f"{d.path}: dcell.diode: the delay cell's template has no diode loads "
                           f"(MP3, MP4), as its drawing has none")
    if cell == "ctrl" and not d.has_ctrl:
        raise NetlistError(f"{d.path}: ctrl: the design point has no control path")
    values = annotate.ctrl_sizes(d) if cell == "ctrl" else annotate.sizes(d)

    def lookup(name):
        if name not in values:
            raise NetlistError(f"{d.path}: {cell}: no size for instance {name}")
        return values[name]

    body = _env().get_template(f"{cell}.spice.j2").render(
        mos=lambda name: _attributes(lookup(name)), attrs=lambda name: _attributes(lookup(name)))
    head = (f"* {cell}: written by `{command}` from {d.path}; do not edit.\n"
            f"* Same instances and nets as xschem/{cell}.sch.\n")
    return head + body


def write(d: design.Design, out_dir: str, command: str, cells=CELLS) -> list[str]:
    """Render every cell first, then write each atomically; returns the paths written."""
    cells = [c for c in cells if c != "ctrl" or d.has_ctrl]
    texts = [(os.path.join(out_dir, f"{c}.spice"), render(d, c, command)) for c in cells]
    for path, text in texts:
        design.write_atomic(path, text)
    return [path for path, _text in texts]


# reading netlists back, for the comparison and the scan

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def value(text: str, where: str) -> float:
    """A SPICE number with its scale suffix: '4.8u' and '4.8e-6' are one value."""
    m = _NUMBER.match(text)
    if not m:
        raise NetlistError(f"{where}: {text!r} is not a number")
    suffix = m.group(2).lower()
    scale = next((_SCALE[s] for s in sorted(_SCALE, key=len, reverse=True)
                  if s and suffix.startswith(s)), None if suffix else 1.0)
    if scale is None:
        raise NetlistError(f"{where}: {text!r} has an unknown scale")
    return float(m.group(1)) * scale


_SPACED_EQUALS = re.compile(r"\s*=\s*")


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(line number, text) of each SPICE line with '+' continuations joined, comments dropped,
    and spaces around '=' taken out, as ngspice reads 'm = 2' as 'm=2'."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            out[-1] = (out[-1][0], f"{out[-1][1]} {line[1:].strip()}")
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append((number, line.strip()))
    return [(number, _SPACED_EQUALS.sub("=", line)) for number, line in out]


def subcircuits(path: str) -> dict:
    """Subcircuit name -> {instance: (nets, model, {key: value})} of the X lines in a file."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such netlist")
    with open(path) as fh:
        lines = logical_lines(fh.read())
    found, current = {}, None
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = words[1]
            if current in found:
                raise NetlistError(f"{where}: .subckt {current} defined twice")
            found[current] = {}
        elif key == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            current = None
        elif key[0] == "x":
            if current is None:
                raise NetlistError(f"{where}: {words[0]} outside any .subckt")
            plain = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if len(plain) < 2:
                raise NetlistError(f"{where}: {words[0]} has no nets or no model")
            sizes = {}
            for p in params:
                k, _, v = p.partition("=")
                if not k or not v:
                    raise NetlistError(f"{where}: {words[0]}: unreadable parameter {p!r}")
                sizes[k.lower()] = value(v, f"{where}: {words[0]}.{k}")
            if words[0] in found[current]:
                raise NetlistError(f"{where}: {words[0]} twice in .subckt {current}")
            found[current][words[0]] = (tuple(plain[:-1]), plain[-1], sizes)
        elif key.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: {words[0]}: only X instances are expected in a cell")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return found


def compare(ours: str, theirs: str) -> list[str]:
    """Every difference between two netlists' subcircuits, device by device: the instance, its
    nets, its model and its w, l and ng (within 1e-9 of a relative part). Empty when they agree."""
    a, b = subcircuits(ours), subcircuits(theirs)
    diffs = []
    for sub in sorted(set(a) | set(b)):
        if sub not in a or sub not in b:
            diffs.append(f".subckt {sub}: only in {ours if sub in a else theirs}")
            continue
        for name in sorted(set(a[sub]) | set(b[sub])):
            if name not in a[sub] or name not in b[sub]:
                diffs.append(f"{sub}.{name}: only in {ours if name in a[sub] else theirs}")
                continue
            (nets_a, model_a, size_a), (nets_b, model_b, size_b) = a[sub][name], b[sub][name]
            if nets_a != nets_b:
                diffs.append(f"{sub}.{name}: nets {' '.join(nets_a)} against {' '.join(nets_b)}")
            if model_a != model_b:
                diffs.append(f"{sub}.{name}: model {model_a} against {model_b}")
            for k in SIZE_KEYS:
                x, y = size_a.get(k), size_b.get(k)
                if (x is None) != (y is None) or (x is not None and abs(x - y) > 1e-9 * max(abs(x), abs(y))):
                    diffs.append(f"{sub}.{name}: {k} {x} against {y}")
    return diffs


def own_multipliers(text: str, where: str, own=()) -> list[str]:
    """X lines that put m= on a subcircuit of the project's own (one defined in the text, or
    named in own): ngspice can drop such an m= silently, so the instance is repeated instead."""
    lines = logical_lines(text)
    defined = {line.split()[1].lower() for _n, line in lines
               if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    defined |= {o.lower() for o in own}
    hits = []
    for number, line in lines:
        words = line.split()
        if words[0][0] not in "xX":
            continue
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1].lower() if plain else ""
        if model in defined and any(w.lower().startswith("m=") for w in words[1:]):
            hits.append(f"{where}:{number}: {words[0]} calls {plain[-1]} with an m=")
    return hits


# the tune bench's wrapper: ring and ctrl at one step of the control range

STEPS = 9
EN_NS = 20.0
STEP_PS = 20
RING_NODES = ("outp", "outn", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "n4p", "n4n")


def pairing(corner: str, vdd: float, temp: float, res: str):
    """The design file's prediction key of a PVT point and resistor corner, or None."""
    if res != "typ":
        key = f"{res}_{corner}_{vdd:.2f}V_{temp:g}C"
        return key if (corner, res) in (("ss", "wcs"), ("ff", "bcs")) else None
    if corner == "tt":
        return f"tt_{vdd:.2f}V_{temp:g}C"
    # the slow-end pairings: the model's f is the same at both ends' keys
    return f"lo_{corner}_{vdd:.2f}V_{temp:g}C"


def kit_models(corner: str, res: str) -> str:
    root = os.environ.get("PDK_ROOT", "")
    lib = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not root or not os.path.isdir(lib):
        raise NetlistError(f"PDK_ROOT: no ihp-sg13g2 models under {root or '(unset)'}")
    return "\n".join([f".lib {lib}/cornerMOSlv.lib mos_{corner}", f".lib {lib}/cornerRES.lib res_{res}",
                      f".lib {lib}/cornerCAP.lib cap_typ"])


def bench(d: design.Design, corner: str, vdd: float, temp: float, step: int, command: str,
          res: str = "typ", tstop_ns: float = 400.0, data: str = "tune.dat",
          ring_file: str = "ring.spice", ctrl_file: str = "ctrl.spice") -> str:
    """The tune bench at step (1 to STEPS, slow end first) of d's control range. Its targets, the
    model's f at that point and the duty frequencies, are the design file's."""
    if not d.has_ctrl:
        raise NetlistError(f"{d.path}: ctrl: the tune bench needs the control path")
    if not 1 <= step <= STEPS:
        raise NetlistError(f"step {step}: want 1 to {STEPS}")
    if d.sized is None or "wiring_ff" not in d.sized:
        raise NetlistError(f"{d.path}: sized.wiring_ff: missing (the wiring of a ring node)")
    vctrl = d.vctrl_lo + (d.vctrl_hi - d.vctrl_lo) * (step - 1) / (STEPS - 1)
    key = pairing(corner, vdd, temp, res)
    row = (d.prediction or {}).get(key) if key else None
    f = row["f"][step - 1] if row else None
    predicted = "not predicted" if row is None else ("dead" if f is None else f"{f:g}")
    tail = annotate.sizes(d)["MN0"]
    return _env().get_template("tune.spice.j2").render(
        name=d.name, path=d.path, command=command, corner=corner, vdd=f"{vdd:g}",
        temp=f"{temp:g}", res=res, step=step, steps=STEPS, vctrl=f"{vctrl:.4f}",
        predicted=predicted, pairing=key or "no pairing", f_lo=f"{d.sized['f_lo_mhz']:g}",
        f_hi=f"{d.sized['f_hi_mhz']:g}", models=kit_models(corner, res), ring_file=ring_file,
        ctrl_file=ctrl_file, en_ns=EN_NS, itail=f"{d.itail_ua:g}", tail=_attributes(tail),
        nodes=RING_NODES, wiring_ff=f"{d.sized['wiring_ff']:g}", step_ps=STEP_PS,
        tstop_ns=f"{tstop_ns:g}", data=data)
