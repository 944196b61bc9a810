"""Rule-constant draw: cut tech.py constants by about a quarter, one at a time, and see what catches it.

    .venv/bin/python studies/rule_draw/draw.py SEED [--count 14] [--all] [--cut NAME=NM ...] [--jobs 3]

Each cut runs in its own copy of the project under build/runs/rule_draw/SEED/NAME: every cell of
signoff/vco.toml is drawn for designs/vco.yaml and the kit-minimum case, `signoff run
signoff/vco.toml --only drc,lvs` runs on the first, and checks/geometry.py on both. A cut is caught
by the generator (a drawing step stops), by drc, by lvs, or by the geometry check (a constant fails
that does not fail on the unchanged tree). It gates nothing.
"""
from __future__ import annotations

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TECH = "layout/primitives/tech.py"
KIT_MINIMUM = "tests/cases/designs/kit_minimum.yaml"
SIGNOFF = "signoff/vco.toml"
NOT_DRAWN = ("DBU_UM", "GRID")
ASSIGNMENT = re.compile(r"^([A-Z][A-Z0-9_]*) = ([A-Z0-9_ +*/().-]+?)(\s*#.*)?$", re.M)


def drawable(text):
    """Names of the constants a draw may cut: every upper-case number or sum of numbers but the
    units."""
    names = [m.group(1) for m in ASSIGNMENT.finditer(text)]
    return [n for n in names if n not in NOT_DRAWN]


def cut_value(value, grid=5):
    """About three quarters of value, on the grid and at least one grid step lower."""
    cut = int(round(0.75 * value / grid)) * grid
    return min(cut, value - grid)


def cut_text(text, name, value):
    """tech.py with name's right-hand side replaced by value; its comment is kept."""
    pattern = re.compile(rf"^{name} = [^#\n]+?(\s*#.*)?$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"{TECH}: expected one assignment of {name}")
    return pattern.sub(lambda m: f"{name} = {value}{m.group(1) or ''}", text)


def signed_off_cells(path):
    """The cells that a sign-off file's [library] names, in its order."""
    try:
        with open(path, "rb") as fh:
            config = tomllib.load(fh)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{path}: not valid TOML ({e})")
    cells = config.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) and c.isidentifier() for c in cells):
        raise ValueError(f"{path}: [library] cells is not a list of cell names: {cells!r}")
    return cells


def check_verdict(signoff_out, check):
    """PASS or FAIL of one check in signoff's output, whatever the number of cells. Raises on an
    ERROR (the check could not run) or when the check printed no verdict."""
    m = re.search(rf"^(PASS|FAIL|ERROR)\s+{check}\s.*\n((?:[ \t]+.*\n?)*)", signoff_out, re.M)
    if not m:
        raise ValueError(f"signoff printed no verdict for {check}")
    if m.group(1) == "ERROR":
        errors = [line.strip() for line in m.group(2).splitlines() if line.strip().startswith("error")]
        raise ValueError(f"signoff could not run {check}: {'; '.join(errors) or 'no reason printed'}")
    return m.group(1)


def verdict(layout_ok, signoff_out, geometry_failed, baseline_failed):
    """What caught a cut: a list of 'generator', 'drc', 'lvs', 'geometry', empty when it
    survived. Raises when signoff did not judge both drc and lvs."""
    if not layout_ok:
        return ["generator"]
    caught = [check for check in ("drc", "lvs") if check_verdict(signoff_out, check) == "FAIL"]
    if set(geometry_failed) - set(baseline_failed):
        caught.append("geometry")
    return caught


def geometry_failures(output):
    """Constants the geometry check's last line names as not drawn exactly."""
    last = output.strip().splitlines()[-1] if output.strip() else ""
    m = re.match(r"geometry: (\d+) of (\d+) constants drawn at exactly their value(?:; not: (.*))?$", last)
    if not m:
        raise ValueError(f"geometry check's last line not understood: {last!r}")
    return [n.strip() for n in m.group(3).split(",")] if m.group(3) else []


def copy_tree(dest):
    if os.path.exists(dest):
        shutil.rmtree(dest)
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for f in files:
        if os.path.isfile(os.path.join(ROOT, f)):
            os.makedirs(os.path.join(dest, os.path.dirname(f)), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, f), os.path.join(dest, f))


def run(cmd, cwd):
    # an unresolved PYTHONPATH would fall back to the installed tree and draw the uncut constants
    cwd = os.path.abspath(cwd)
    env = dict(os.environ, PYTHONPATH=f"{cwd}/src:{cwd}", OMP_NUM_THREADS="1")
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, env=env)


def build_and_check(folder, cells):
    """(layout_ok, signoff output, geometry output) of one copy."""
    python = os.path.join(ROOT, ".venv", "bin", "python")
    outs = {"designs/vco.yaml": "build/gds", KIT_MINIMUM: "build/kit_minimum"}
    for point, out in outs.items():
        step = [python, "-m", "regora.cli", "layout", point, "--out", out, "--cells", *cells]
        if run(step, folder).returncode != 0:
            return False, "", ""
    signoff = run(["signoff", "run", SIGNOFF, "--only", "drc,lvs"], folder)
    gds = [f"{out}/{cell}.gds" for out in reversed(list(outs.values())) for cell in cells]
    geometry = run([python, "checks/geometry.py", *gds], folder)
    return True, signoff.stdout + signoff.stderr, geometry.stdout


def one(base, cells, name, value, cut, baseline):
    folder = os.path.join(base, name)
    copy_tree(folder)
    path = os.path.join(folder, TECH)
    with open(path) as fh:
        text = fh.read()
    with open(path, "w") as fh:
        fh.write(cut_text(text, name, cut))
    layout_ok, signoff_out, geometry_out = build_and_check(folder, cells)
    failed = geometry_failures(geometry_out) if layout_ok else []
    return name, value, cut, verdict(layout_ok, signoff_out, failed, baseline)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("seed", type=int)
    p.add_argument("--count", type=int, default=14)
    p.add_argument("--all", action="store_true", help="cut every drawable constant, not a draw")
    p.add_argument("--cut", action="append", default=[], metavar="NAME=NM",
                   help="cut NAME to NM instead of a draw (repeatable)")
    p.add_argument("--jobs", type=int, default=3)
    args = p.parse_args(argv)

    sys.path.insert(0, ROOT)
    from layout.primitives import tech
    with open(os.path.join(ROOT, TECH)) as fh:
        names = drawable(fh.read())
    given = {}
    for item in args.cut:
        name, _, value = item.partition("=")
        if name not in names or not value.isdigit():
            sys.exit(f"rule_draw: --cut {item}: expected NAME=NM with NAME one of {', '.join(names)}")
        given[name] = int(value)
    if given:
        chosen, label = list(given), "given"
    elif args.all:
        chosen, label = names, "all"
    else:
        chosen, label = random.Random(args.seed).sample(names, args.count), str(args.seed)
    base = os.path.join(ROOT, "build", "runs", "rule_draw", label)
    cells = signed_off_cells(os.path.join(ROOT, SIGNOFF))

    # the unchanged tree first: its geometry misses are not catches
    copy_tree(os.path.join(base, "unchanged"))
    ok, signoff_out, geometry_out = build_and_check(os.path.join(base, "unchanged"), cells)
    if not ok:
        sys.exit("rule_draw: the unchanged tree does not draw")
    try:
        caught = verdict(ok, signoff_out, [], [])
    except ValueError as e:
        sys.exit(f"rule_draw: unchanged tree: {e}")
    if caught:
        sys.exit(f"rule_draw: the unchanged tree fails {', '.join(caught)}")
    baseline = geometry_failures(geometry_out)

    jobs = [(name, getattr(tech, name), given.get(name, cut_value(getattr(tech, name)))) for name in chosen]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda j: one(base, cells, *j, baseline), jobs))
    lines = ["| constant | value (nm) | cut to (nm) | caught by |", "|---|---|---|---|"]
    for name, value, cut, caught in results:
        lines.append(f"| {name} | {value} | {cut} | {', '.join(caught) or 'survived'} |")
    survived = [r[0] for r in results if not r[3]]
    lines.append("")
    what = {"given": "given cuts", "all": "every constant"}.get(label, f"draw of seed {args.seed}")
    lines.append(f"{what} on {', '.join(cells)}: {len(results)} cut, {len(results) - len(survived)} caught"
                 + (f"; survived: {', '.join(survived)}" if survived else "")
                 + f"; misses of the unchanged tree: {', '.join(baseline) or 'none'}")
    table = "\n".join(lines)
    with open(os.path.join(base, "table.md"), "w") as fh:
        fh.write(table + "\n")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
