#!/usr/bin/env python3
"""Extracted wiring of the ring nodes at each design point, through the project's own flow."""
from __future__ import annotations

import argparse
import glob
import json
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for p in (ROOT, os.path.join(ROOT, "src")):
    if p not in sys.path:
        sys.path.insert(0, p)

from checks import netcap  # noqa: E402
from layout.cells import ring  # noqa: E402
from regora import design  # noqa: E402

BIN = os.path.join(ROOT, ".venv", "bin")
RUNS = os.path.join(ROOT, "build", "runs", "wiring")
# A signoff run keeps about two cores busy, so one case runs at a time unless asked.
JOBS_MAX = 2
# generated points are fitted; the layout sweep's cases and the two design points are not
SETS = {
    "generated": os.path.join(ROOT, "tests", "cases", "wiring", "*.yaml"),
    "layout_sweep": os.path.join(ROOT, "studies", "layout_sweep", "cases", "*.yaml"),
    "design": os.path.join(ROOT, "designs", "vco.yaml"),
    "control_path": os.path.join(ROOT, "tests", "cases", "designs", "control_path.yaml"),
}
NODES = [net for k in range(1, 6) for net in ring.outputs(k)]
EXTRACTED = os.path.join("build", "signoff", "vco", "netlists", "ring.spice")
CHECKS = ("drc", "lvs", "pex")


class RunError(Exception):
    """A case whose flow or extraction could not be read: str() is the one line shown."""


def cases():
    out = []
    for set_name, pattern in SETS.items():
        for path in sorted(glob.glob(pattern)):
            out.append((os.path.splitext(os.path.basename(path))[0], set_name, path))
    names = [c[0] for c in out]
    if len(set(names)) != len(names):
        raise RunError("two cases share a name")
    return out


def copy_tree(dest):
    """The committed tree at HEAD: other work in progress in the working tree stays out of the runs."""
    archive = subprocess.run(["git", "archive", "--format=tar", "HEAD"], cwd=ROOT, check=True,
                             capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", dest], input=archive, check=True)


def sizes(d):
    return {g: {"w": d.groups[g].w, "l": d.groups[g].l, "nf": d.groups[g].nf}
            for g in ("pair", "load", "tail")}


def drawn(gds):
    """Width and height in um of the top cell's bounding box."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    b = ly.top_cell().bbox()
    return b.width() * ly.dbu, b.height() * ly.dbu


def read_nodes(path):
    per_net, total = netcap.read(path)
    missing = [n for n in NODES if n not in per_net]
    if missing:
        raise RunError(f"{path}: no wiring on ring node(s) {', '.join(missing)}")
    return {n: per_net[n] for n in NODES}, total


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def one(job, name, set_name, path):
    folder = os.path.join(RUNS, job, name)
    tree = os.path.join(folder, "tree")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(tree)
    start, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    result = {"case": name, "set": set_name, "path": os.path.relpath(path, ROOT), "commit": head()}
    try:
        d = design.load(path)
        result["sizes"] = sizes(d)
        copy_tree(tree)
        shutil.copy(path, os.path.join(tree, "designs", "vco.yaml"))
        env = dict(os.environ, OMP_NUM_THREADS="1",
                   PYTHONPATH=os.pathsep.join([os.path.join(tree, "src"), tree]))
        os.makedirs(os.path.join(env.get("HOME", "/tmp"), ".xschem"), exist_ok=True)
        steps = [
            [f"{BIN}/regora", "annotate", "designs/vco.yaml", "--xschem", "xschem"],
            ["bash", "xschem/netlist.sh", "dcell"],
            ["bash", "xschem/netlist.sh", "ring"],
            [f"{BIN}/regora", "layout", "designs/vco.yaml", "--out", "build/gds", "--cells", "dcell", "ring"],
            ["signoff", "run", "signoff/vco.toml", "--only", ",".join(CHECKS)],
        ]
        with open(os.path.join(folder, "flow.log"), "w") as log:
            for cmd in steps:
                log.write(f"$ {' '.join(cmd)}\n")
                log.flush()
                r = subprocess.run(cmd, cwd=tree, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
                log.write(r.stdout)
                if cmd[0] == "signoff":
                    with open(os.path.join(folder, "signoff.out"), "w") as fh:
                        fh.write(r.stdout)
                    verdicts = {}
                    for verdict, check in re.findall(r"^(PASS|FAIL) +(\w+) ", r.stdout, re.M):
                        verdicts[check] = "FAIL" if verdicts.get(check) == "FAIL" else verdict
                    result["checks"] = {c: verdicts.get(c, "missing") for c in CHECKS}
                    bad = [c for c in CHECKS if verdicts.get(c) != "PASS"]
                    if bad:
                        raise RunError(f"signoff did not pass {', '.join(bad)} "
                                       f"(see {folder}/signoff.out)")
                elif r.returncode:
                    raise RunError(f"{cmd[0]} {cmd[1]} stopped with exit {r.returncode} "
                                   f"(see {folder}/flow.log)")
        nodes, total = read_nodes(os.path.join(tree, EXTRACTED))
        values = list(nodes.values())
        result.update({
            "nodes_f": nodes,
            "mean_f": sum(values) / len(values),
            "min_f": min(values),
            "max_f": max(values),
            "ring_total_f": total,
        })
        result["dcell_um"] = drawn(os.path.join(tree, "build", "gds", "dcell.gds"))
        result["ring_um"] = drawn(os.path.join(tree, "build", "gds", "ring.gds"))
        result["ok"] = True
    except (RunError, design.DesignError, netcap.InputError, OSError, subprocess.SubprocessError) as e:
        result["ok"] = False
        result["error"] = str(e)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    result["wall_s"] = time.time() - wall
    with open(os.path.join(folder, "result.json"), "w") as fh:
        json.dump(result, fh, indent=1)
    if result["ok"]:
        shutil.rmtree(tree, ignore_errors=True)
    return result


def _one(args):
    return one(*args)


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__)
    a.add_argument("--job", default="main", help="folder under build/runs/wiring")
    a.add_argument("--only", nargs="*", help="case names to run again; the others keep their results")
    a.add_argument("--jobs", type=int, default=1)
    args = a.parse_args(argv)
    if not 1 <= args.jobs <= JOBS_MAX:
        a.error(f"--jobs: 1 to {JOBS_MAX}")
    todo = cases()
    if args.only:
        unknown = set(args.only) - {c[0] for c in todo}
        if unknown:
            a.error(f"no such case: {', '.join(sorted(unknown))}")
        todo = [c for c in todo if c[0] in args.only]
    wall = time.time()
    with multiprocessing.Pool(args.jobs) as pool:
        for r in pool.imap_unordered(_one, [(args.job, *c) for c in todo]):
            if r["ok"]:
                print(f"{r['case']:15} {r['set']:12} mean {r['mean_f'] * 1e15:6.2f} fF, "
                      f"{r['min_f'] * 1e15:6.2f} to {r['max_f'] * 1e15:6.2f} fF, "
                      f"dcell {r['dcell_um'][0]:.2f} x {r['dcell_um'][1]:.2f} um, "
                      f"{r['cpu_s']:.0f} s CPU", flush=True)
            else:
                print(f"{r['case']:15} {r['set']:12} FAILED: {r['error']}", flush=True)
    folder = os.path.join(RUNS, args.job)
    runs = []
    for name, _set, _path in cases():
        f = os.path.join(folder, name, "result.json")
        if os.path.isfile(f):
            with open(f) as fh:
                runs.append(json.load(fh))
    # cases kept from an earlier run keep the commit they ran at
    commits = sorted({r.get("commit", "unknown") for r in runs})
    summary = {"commit": ", ".join(commits),
               "command": "studies/wiring/run.py " + " ".join(argv or sys.argv[1:]),
               "wall_s": time.time() - wall, "jobs": args.jobs, "cases": runs}
    with open(os.path.join(folder, "results.json"), "w") as fh:
        json.dump(summary, fh, indent=1)
    print(f"{sum(r['ok'] for r in runs)} of {len(runs)} cases read, "
          f"{sum(r['cpu_s'] for r in runs) / 60:.1f} CPU min, {time.time() - wall:.0f} s wall; "
          f"{os.path.relpath(folder, ROOT)}/results.json")
    return 0 if all(r["ok"] for r in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
