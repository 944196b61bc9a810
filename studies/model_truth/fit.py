#!/usr/bin/env python3
"""Fit the ring model's three constants on tests/cases/calibration alone."""
from __future__ import annotations

import argparse
import itertools
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "src"))

from regora import model  # noqa: E402
from studies.model_truth import compare  # noqa: E402

GRID = {
    "TRIGGER": (3.0, 4.0, 5.0, 6.0, 8.0),
    "STEER_SHARE": (0.02, 0.05, 0.1),
    "RC_FACTOR": (0.8, 0.85, 0.9, 0.95, 1.0),
}


def score(values):
    """Live points of the calibration set with f within the limit, then with the current."""
    for name, v in values.items():
        setattr(model, name, v)
    s = compare.summary(compare.predictions("calibration"))
    return s["f_within"], s["current_within"], s


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    best = None
    for combo in itertools.product(*GRID.values()):
        values = dict(zip(GRID, combo))
        f_in, i_in, s = score(values)
        print(" ".join(f"{k} {v:g}" for k, v in values.items()),
              f"f within {f_in} of {s['live']}, current {i_in}, agree {s['agree']}", flush=True)
        if best is None or (f_in, i_in) > best[:2]:
            best = (f_in, i_in, values)
    print("best:", " ".join(f"{k} {v:g}" for k, v in best[2].items()),
          f"(f within {best[0]}, current within {best[1]})")


if __name__ == "__main__":
    main()
