#!/usr/bin/env python3
"""Time one design point at the search's pairings and steps on one core (a benchmark, not a test)."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time

os.environ["OMP_NUM_THREADS"] = "1"
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "src"))

from regora import design, model, tables  # noqa: E402


def main(argv=None):
    a = argparse.ArgumentParser(description=__doc__)
    a.add_argument("design", nargs="?", default=os.path.join(ROOT, "designs", "vco.yaml"))
    a.add_argument("--repeat", type=int, default=20)
    a.add_argument("--cpu", type=int, help="pin to this core")
    args = a.parse_args(argv)
    if args.cpu is not None:
        os.sched_setaffinity(0, {args.cpu})
    d = design.load(args.design)
    model.Model(d).design_point()                  # reads the tables once
    times = []
    for _ in range(args.repeat):
        tables.reset_slice_counts()
        t0 = time.process_time()
        points = model.Model(d).design_point()
        times.append(time.process_time() - t0)
    count = sum(len(v) for v in points.values())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"{os.path.relpath(args.design, ROOT)}: {len(points)} pairings, {count} predictions, "
          f"a fresh model each time; CPU s least {min(times):.4f}, median "
          f"{sorted(times)[len(times) // 2]:.4f}, most {max(times):.4f} over {args.repeat}; "
          f"{tables.SLICE_CALLS} slice calls, {tables.SLICES_BUILT} slices; commit {commit}")


if __name__ == "__main__":
    main()
