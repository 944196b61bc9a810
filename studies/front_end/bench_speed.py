#!/usr/bin/env python3
"""Speed of the control path's front end on one core, fresh over seven pairings and warm."""
from __future__ import annotations

import argparse
import os
import statistics
import sys
import time

# one thread, set before numpy loads its BLAS
os.environ["OMP_NUM_THREADS"] = "1"

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "src"))
sys.path.insert(0, ROOT)
import numpy as np  # noqa: E402

from regora import design, frontend, tables  # noqa: E402
from studies.model_truth.run import git_commit  # noqa: E402

COMMAND = "PDK_ROOT=/opt/pdk .venv/bin/python studies/front_end/bench_speed.py"
# (corner, VDD, T, resistor corner)
PAIRINGS = (
    ("tt", 1.20, 27.0, "typ"),
    ("ss", 1.08, 125.0, "typ"),
    ("ss", 1.08, 125.0, "wcs"),
    ("ss", 1.08, -40.0, "typ"),
    ("ff", 1.32, -40.0, "typ"),
    ("ff", 1.32, 125.0, "typ"),
    ("ff", 1.32, 125.0, "bcs"),
)
STEPS = 9
# the budget: a fresh FrontEnd over every pairing, and one pairing warm (ms)
FRESH_MS = 15.0
WARM_MS = 2.0


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--design", default=os.path.join(ROOT, "designs", "vco.yaml"))
    p.add_argument("--repeat", type=int, default=30, help="timed rounds")
    p.add_argument("--cpu", type=int, help="pin to this core")
    a = p.parse_args(argv)
    if a.repeat < 1:
        p.error("--repeat must be at least 1")
    if a.cpu is not None:
        os.sched_setaffinity(0, {a.cpu})
    d = design.load(a.design)
    if not d.has_ctrl:
        raise SystemExit(f"bench_speed.py: {a.design}: no ctrl section")
    vctrl = np.linspace(d.vctrl_lo, d.vctrl_hi, STEPS)

    # The tables are loaded once and shared through tables_from, as a search shares them
    # between design points. This first round reads each field the front end slices and is
    # not timed.
    shared = {}
    front = frontend.FrontEnd(d, tables_from=shared)
    for corner, vdd, t, res in PAIRINGS:
        front.solve(corner, vdd, t, vctrl, res)

    fresh, warm = [], []
    for _ in range(a.repeat):
        tables.reset_slice_counts()
        start = time.perf_counter()
        front = frontend.FrontEnd(d, tables_from=shared)
        for corner, vdd, t, res in PAIRINGS:
            front.solve(corner, vdd, t, vctrl, res)
        fresh.append(time.perf_counter() - start)
        built, calls = tables.SLICES_BUILT, tables.SLICE_CALLS
        for corner, vdd, t, res in PAIRINGS:
            start = time.perf_counter()
            front.solve(corner, vdd, t, vctrl, res)
            warm.append(time.perf_counter() - start)

    def line(name, times, limit):
        ms = [1e3 * x for x in times]
        return (f"{name}: best {min(ms):.2f} ms, median {statistics.median(ms):.2f} ms "
                f"(budget {limit:g} ms)")

    options = [COMMAND]
    if a.design != p.get_default("design"):
        options.append(f"--design {os.path.relpath(a.design, ROOT)}")
    if a.repeat != p.get_default("repeat"):
        options.append(f"--repeat {a.repeat}")
    if a.cpu is not None:
        options.append(f"--cpu {a.cpu}")
    print("command: " + " ".join(options))
    print(f"commit: {git_commit()}")
    print(f"design: {os.path.relpath(a.design, ROOT)}, "
          f"OMP_NUM_THREADS={os.environ['OMP_NUM_THREADS']}, {a.repeat} rounds, "
          f"load average {os.getloadavg()[0]:.1f} on {os.cpu_count()} cores")
    print(line(f"fresh FrontEnd, {len(PAIRINGS)} pairings x {STEPS} steps", fresh, FRESH_MS))
    print(line(f"warm, one pairing of {STEPS} steps", warm, WARM_MS))
    print(f"slices a fresh FrontEnd builds: {built}, slice calls: {calls}")


if __name__ == "__main__":
    main()
