"""Timing of sliced table lookups (Table.slice) against Table.sized on one core.

    OMP_NUM_THREADS=1 PYTHONPATH=src .venv/bin/python studies/tables/slice_bench.py [--cpu N]

Needs build/tables from `make tables`. Prints a markdown table. Repeated timings are medians,
and the first reads of a field are one run each.
"""
from __future__ import annotations

import os

# one thread, set before numpy loads
os.environ["OMP_NUM_THREADS"] = "1"

import argparse  # noqa: E402
import statistics  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402

import numpy as np  # noqa: E402

from regora import tables  # noqa: E402

DEVICE, CORNER = "sg13_lv_nmos", "mos_tt"
# a finger width, L and T all off their grids, so every slice blends whole corners
W, NF, L, T = 2.3, 2, 0.42, 85.0
FIELDS = ("id", "cdrain")
POINTS = (100, 1000)


def median_us(run, repeats):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        run()
        times.append(time.perf_counter() - start)
    return 1e6 * statistics.median(times)


def once_ms(run):
    start = time.perf_counter()
    run()
    return 1e3 * (time.perf_counter() - start)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cpu", type=int, default=min(os.sched_getaffinity(0)),
                        help="the one CPU to run on (default: the lowest this process may use)")
    cpu = parser.parse_args().cpu
    os.sched_setaffinity(0, {cpu})
    # sized imports scipy on its first call, which is not part of reading a field
    import scipy.interpolate  # noqa: F401

    rng = np.random.default_rng(3)
    table = tables.Table(DEVICE, CORNER)
    rows = []
    for field in FIELDS:
        # first use of a field reads it from the npz
        rows.append((field, "first slice (reads the field)", "",
                     f"{once_ms(lambda: table.slice(field, W, NF, L, T)):.1f} ms"))
        rows.append((field, "first sized (reads the field)", "",
                     f"{once_ms(lambda: table.sized(field, W, NF, 0.6, 0.6, L, 0.0, T)):.1f} ms"))
        build = median_us(lambda: table.slice(field, W, NF, L, T), 200)
        rows.append((field, "slice", "", f"{build:.0f} us"))
        part = table.slice(field, W, NF, L, T)
        for n in POINTS:
            vgs, vds, vsb = rng.uniform(0, 1.32, n), rng.uniform(0, 1.32, n), rng.uniform(0, 1.0, n)
            call = median_us(lambda: part(vgs, vds, vsb), 500)
            full = median_us(lambda: table.sized(field, W, NF, vgs, vds, L, vsb, T), 30)
            rows.append((field, "slice call", n, f"{call:.0f} us"))
            rows.append((field, "sized", n, f"{full:.0f} us"))

    path = f"PYTHONPATH={os.environ['PYTHONPATH']} " if os.environ.get("PYTHONPATH") else ""
    print(f"command: OMP_NUM_THREADS=1 {path}{sys.executable} {' '.join(sys.argv)}")
    print(f"{DEVICE} {CORNER}, w {W} um in {NF} fingers, L {L} um, T {T:g} C, CPU {cpu}, "
          f"numpy {np.__version__}")
    print()
    print("| field | what | points | time |")
    print("|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(str(x) for x in row) + " |")


if __name__ == "__main__":
    main()
