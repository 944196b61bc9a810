"""Sign-off files of a spec: signoff/NAME.limits.toml and signoff/NAME.toml, from templates.

The limits carry the locked VCO specification's rows, corners, points and samples with the spec's
own range, budget and area. A file that the writer did not write (the locked limits of the
default spec) is never overwritten: it must hold the same rows, or the sizer stops.
"""
from __future__ import annotations

import os
import tomllib

from regora import design

DEFAULT = "vco"              # the default spec, whose layout and netlists sit at the top folders
MARK = "written by `regora size "
DUTY_TOL = 0.02              # the duty search lands within 2 % of its frequency


class SignoffFileError(design.DesignError):
    """A sign-off file cannot be written: str() is one line naming the file and the row."""


def _num(x: float) -> str:
    return f"{round(float(x), 4):g}"


def _tag(f_mhz: float) -> str:
    return _num(f_mhz).replace(".", "p")


def paths(spec) -> dict:
    """Where a spec's cells are built and netlisted, and the make command that builds them."""
    if spec.name == DEFAULT:
        return {"gds": "build/gds", "netlists": "netlist", "make": "make",
                "netlist_source": "xschem/{cell}.sch"}
    return {"gds": f"build/{spec.name}/gds", "netlists": f"netlist/{spec.name}",
            "make": f"make SPEC={spec.path}",
            "netlist_source": f"designs/{spec.name}.yaml (regora netlist)"}


def render(spec, command: str) -> dict:
    """File name -> text of the spec's two sign-off files."""
    import jinja2

    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(os.path.join(os.path.dirname(__file__), "templates")),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    title = "the VCO" if spec.name == DEFAULT else f"the VCO variant {spec.name}"
    duty = [{"f": _num(f), "tag": _tag(f), "low": _num(f * (1 - DUTY_TOL)),
             "high": _num(f * (1 + DUTY_TOL))} for f in (spec.f_lo_mhz, spec.f_hi_mhz)]
    common = dict(title=title, command=command, spec_path=spec.path, name=spec.name)
    limits = env.get_template("limits.toml.j2").render(
        kit=spec.kit, f_lo=_num(spec.f_lo_mhz), f_hi=_num(spec.f_hi_mhz),
        idd=_num(spec.idd_max_ma), area=_num(spec.area_max_um2), duty=duty, **common)
    config = env.get_template("signoff.toml.j2").render(
        variant=spec.name != DEFAULT, design=f"designs/{spec.name}.yaml", **paths(spec),
        **common)
    return {f"{spec.name}.limits.toml": limits, f"{spec.name}.toml": config}


def rows(text: str, where: str) -> dict:
    """The corners and spec rows of a limits file, by name."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SignoffFileError(f"{where}: file: not valid TOML ({e})") from None
    out = {"kind": data.get("kind"), "kit": data.get("kit")}
    for table, key in (("corner", "corner"), ("spec", "spec")):
        for row in data.get(table, []):
            if "name" not in row:
                raise SignoffFileError(f"{where}: {table}: a row has no name")
            if (key, row["name"]) in out:
                raise SignoffFileError(f"{where}: {table}.{row['name']}: named twice")
            out[(key, row["name"])] = row
    return out


def differences(ours: str, theirs: str, where: str) -> list[str]:
    """Rows of two limits files that differ, key by key; empty when they are equal row by row."""
    a, b = rows(ours, "written limits"), rows(theirs, where)
    diffs = []
    for k in sorted(set(a) | set(b), key=str):
        label = k if isinstance(k, str) else f"{k[0]}.{k[1]}"
        if k not in a or k not in b:
            diffs.append(f"{label}: only in {'the written limits' if k in a else where}")
        elif a[k] != b[k]:
            keys = sorted(set(a[k]) | set(b[k])) if isinstance(a[k], dict) else [None]
            for key in keys:
                x = a[k].get(key) if key else a[k]
                y = b[k].get(key) if key else b[k]
                if x != y:
                    diffs.append(f"{label}{'.' + key if key else ''}: {x!r} written, {y!r} in {where}")
    return diffs


def plan(spec, command: str, folder: str) -> list[tuple[str, str]]:
    """(path, text) of every file to write. A file there that the writer did not write is kept
    when it holds the same rows (limits) or the same text, else the sizer stops."""
    out = []
    for name, text in render(spec, command).items():
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as fh:
                there = fh.read()
            first = there.partition("\n")[0]
            if MARK not in first:
                if name.endswith(".limits.toml"):
                    diffs = differences(text, there, path)
                    if diffs:
                        raise SignoffFileError(f"{path}: {diffs[0]}; the file was not written by "
                                               f"regora size, so it is not overwritten")
                elif text != there:
                    raise SignoffFileError(f"{path}: file: differs from what {spec.path} gives, "
                                           f"and was not written by regora size, so it is not "
                                           f"overwritten")
                continue
        out.append((path, text))
    return out
