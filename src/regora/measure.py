"""Frequency, live or dead, swing and supply current of a ring tap pair in a transient."""
from __future__ import annotations

import os

import numpy as np

N_COUNT = 10           # cycles that make a point live and that f is taken over
A_MIN_V = 0.1          # differential peak a counted cycle reaches on both sides
DECAY_MIN = 0.8        # last cycle's peak-to-peak against the first of the last N_COUNT
SETTLED = 0.9          # start: every one of the next N_COUNT cycles at this share of the settled swing
DEAD_TAIL = 0.25       # a point without counted cycles: current averaged over this last share
CM_MAX = 0.5           # taps' common-mode peak-to-peak against the differential's, over the last cycles


class MeasureError(ValueError):
    """Data that cannot be measured: never read as a dead point."""


def read_wrdata(path, columns, t_stop_ns=None):
    """Rows of ngspice's wrdata with wr_singlescale: time, then columns values. Raises on a missing
    file, no rows, a blank line between rows, a short or long row, a value that is not a finite
    number, time that does not rise, and (t_stop_ns given) data that ends before the stop time."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no data file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: no data rows")

    # a blank line parts two data sets, which loadtxt would silently join
    blank = next((k for k, x in enumerate(lines, 1) if not x.strip()), None)
    if blank is not None:
        raise MeasureError(f"{path}:{blank}: blank line between rows")
    try:
        a = np.loadtxt(lines, ndmin=2, comments=None)
    except ValueError as e:
        raise MeasureError(f"{path}: not a table of numbers ({str(e).splitlines()[0]})") from None
    if a.shape[1] != columns + 1:
        raise MeasureError(f"{path}: {a.shape[1]} columns, want {columns + 1}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(a[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    if t_stop_ns is not None and a[-1, 0] < t_stop_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{path}: data ends at {a[-1, 0] * 1e9:.3f} ns before the stop at "
                           f"{t_stop_ns:g} ns (truncated)")
    return a


def crossings(t, v):
    """Times of the rising zero crossings of v, linear between samples, and the index of the
    sample before each."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i]), i


def time_mean(t, y, t0, t1):
    """Time mean of the samples y, linear between samples, from t0 to t1 (s) within the data."""
    t = np.asarray(t, float); y = np.asarray(y, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"mean from {t0 * 1e9:.3f} ns to {t1 * 1e9:.3f} ns: outside the data "
                           f"({t[0] * 1e9:.3f} ns to {t[-1] * 1e9:.3f} ns)")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def oscillation(t, vp, vn, idd, t_from_ns=0.0, count=N_COUNT):
    """f, live, start time, swing and supply current of the differential taps vp, vn.

    Cycles run between rising zero crossings of vp - vn after t_from_ns. A cycle counts when the
    differential reaches +A_MIN_V and -A_MIN_V in it. The point is live when the last count
    cycles count, the last one's peak-to-peak is at least DECAY_MIN of the first one's, and the
    taps' common mode (vp + vn) / 2 swings less than CM_MAX of the differential's peak-to-peak over
    those cycles: a ring whose taps move together is not a differential oscillator, even where
    its differential reaches the cycle threshold in short pulses.
    f, the swing of vp and the supply current (idd, positive into the circuit) are taken over
    those last cycles, the current as its time mean between their first and last crossing.
    t_start_ns runs from t_from_ns to the first crossing after which count cycles in a row swing
    at least SETTLED of the settled peak-to-peak (the median of the last count cycles). Without
    count counted cycles, idd_ua is the mean over the last DEAD_TAIL of the data after
    t_from_ns."""
    t = np.asarray(t, float); vp = np.asarray(vp, float); vn = np.asarray(vn, float)
    idd = np.asarray(idd, float)
    if not (len(t) == len(vp) == len(vn) == len(idd)) or len(t) < 3:
        raise MeasureError(f"arrays of unequal or short length: {len(t)}, {len(vp)}, {len(vn)}, "
                           f"{len(idd)}")
    if not all(np.all(np.isfinite(a)) for a in (t, vp, vn, idd)):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    if count < 2:
        raise MeasureError(f"count {count}: want at least 2 cycles")
    m = t >= t_from_ns * 1e-9
    if m.sum() < 3:
        raise MeasureError(f"data ends at {t[-1] * 1e9:.3f} ns, before {t_from_ns:g} ns")
    t, vp, vn, idd = t[m], vp[m], vn[m], idd[m]
    vd = vp - vn

    # cycles between rising crossings, counted back from the last
    xs, xi = crossings(t, vd)
    cycles = [vd[xi[k]:xi[k + 1] + 1] for k in range(len(xi) - 1)]
    pp = np.array([np.ptp(c) for c in cycles])
    counted = np.array([c.max() >= A_MIN_V and c.min() <= -A_MIN_V for c in cycles], bool)
    run = 0
    for c in counted[::-1]:
        if not c:
            break
        run += 1
    res = {"cycles": len(cycles), "counted": run, "live": False}
    if run >= 2:
        res["period_ns"] = float((xs[-1] - xs[-1 - run]) / run * 1e9)
    if run < count:
        k = max(int(len(t) * (1 - DEAD_TAIL)), 0)
        k = min(k, len(t) - 2)
        res["idd_ua"] = time_mean(t, idd, t[k], t[-1]) * 1e6
        res["vd_last_v"] = float(abs(vd[-1]))
        return res

    # the last count cycles
    a, b = len(xs) - 1 - count, len(xs) - 1
    window = slice(xi[a] + 1, xi[b] + 1)
    res["decay"] = float(pp[-1] / pp[-count])
    res["cm_ratio"] = float(np.ptp((vp[window] + vn[window]) / 2) / np.ptp(vd[window]))
    res["live"] = res["decay"] >= DECAY_MIN and res["cm_ratio"] < CM_MAX
    res["f_mhz"] = float(count / (xs[b] - xs[a]) / 1e6)
    res["idd_ua"] = time_mean(t, idd, xs[a], xs[b]) * 1e6
    res["vp_min_v"] = float(vp[window].min())
    res["vp_max_v"] = float(vp[window].max())
    res["swing_v"] = res["vp_max_v"] - res["vp_min_v"]
    res["vd_pp_v"] = float(np.median(pp[-count:]))

    # start: the first of count settled cycles in a row
    good = pp >= SETTLED * res["vd_pp_v"]
    for k in range(len(good) - count + 1):
        if good[k:k + count].all():
            res["t_start_ns"] = float(xs[k] * 1e9 - t_from_ns)
            break
    return res
