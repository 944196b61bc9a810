"""The reference current's spread over PVT, as a ratio to its value at tt 1.20 V 27 C."""
from __future__ import annotations

import math
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLE = os.path.join(ROOT, "tables", "reference_spread.csv")
COLUMNS = ("corner", "vdd", "temp", "current_ua", "ratio")

# the grid of the table
CORNERS = ("tt", "ss", "ff")
VDDS = (1.08, 1.20, 1.32)
TEMPS = (-40.0, 27.0, 125.0)
NOMINAL = ("tt", 1.20, 27.0)
POINTS = tuple((c, v, t) for c in CORNERS for t in TEMPS for v in VDDS)

# matching a requested point to the grid
VDD_TOLERANCE = 1e-3     # V
TEMP_TOLERANCE = 0.01    # C

# The nominal ratio is written as 1.00000, and every ratio must agree with its current over the
# nominal current within the rounding of the two columns.
NOMINAL_TOLERANCE = 1e-6
AGREEMENT = 1e-4


class SpreadError(ValueError):
    """A point that the table does not hold, or a table that cannot be read.

    This shadows the builtin of the same name (raised only by weak proxies), so import it from
    here wherever it is caught.
    """


def label(point):
    corner, vdd, t = point
    return f"{corner} {vdd:.2f} V {t:g} C"


def on_grid(corner, vdd, t):
    """The table's point for a corner (tt or mos_tt), VDD (V) and T (C), or None."""
    name = corner[4:] if isinstance(corner, str) and corner.startswith("mos_") else corner
    if name not in CORNERS:
        return None
    vdds = [v for v in VDDS if abs(vdd - v) <= VDD_TOLERANCE]
    temps = [x for x in TEMPS if abs(t - x) <= TEMP_TOLERANCE]
    if not vdds or not temps:
        return None
    return name, vdds[0], temps[0]


class Spread:
    """Ratio of the reference current at each of the 27 PVT points to its nominal value."""

    def __init__(self, ratios, source, currents_ua=None):
        self.source = source
        self.currents_ua = dict(currents_ua) if currents_ua else None
        self._ratios = {}

        for key, ratio in ratios.items():
            point = on_grid(*key)
            if point is None:
                raise SpreadError(f"{source}: point {key} is not on the grid of the table")
            if point in self._ratios:
                raise SpreadError(f"{source}: {label(point)} twice")
            try:
                value = float(ratio)
            except (TypeError, ValueError):
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise SpreadError(f"{source}: ratio {ratio!r} at {label(point)} is not positive")
            self._ratios[point] = value

        missing = [p for p in POINTS if p not in self._ratios]
        if missing:
            more = f" and {len(missing) - 1} more points" if len(missing) > 1 else ""
            raise SpreadError(f"{source}: no ratio at {label(missing[0])}{more}")
        if abs(self._ratios[NOMINAL] - 1.0) > NOMINAL_TOLERANCE:
            raise SpreadError(f"{source}: ratio {self._ratios[NOMINAL]} at {label(NOMINAL)}, "
                                 "expected 1")

    @classmethod
    def load(cls, path=TABLE):
        """Read a table in the columns corner, vdd, temp, current_ua, ratio."""
        try:
            with open(path, newline="") as f:
                lines = f.read().splitlines()
        except OSError as e:
            raise SpreadError(f"{path}: cannot read ({e.strerror})") from None

        rows = [(n, line) for n, line in enumerate(lines, 1)
                if line.strip() and not line.startswith("#")]
        if not rows:
            raise SpreadError(f"{path}: no header and no rows")
        n, header = rows[0]
        if tuple(c.strip() for c in header.split(",")) != COLUMNS:
            raise SpreadError(f"{path} line {n}: header {header!r}, expected "
                                 f"{','.join(COLUMNS)}")

        ratios, currents, line_of = {}, {}, {}
        for n, line in rows[1:]:
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise SpreadError(f"{path} line {n}: {len(fields)} fields, expected "
                                     f"{len(COLUMNS)}")
            corner = fields[0].strip()
            vdd, t, current, ratio = (_number(path, n, name, text)
                                      for name, text in zip(COLUMNS[1:], fields[1:]))
            point = on_grid(corner, vdd, t)
            if point is None:
                raise SpreadError(f"{path} line {n}: {corner} {vdd} V {t} C is not on the grid "
                                     "of the table")
            if point in line_of:
                raise SpreadError(f"{path} line {n}: {label(point)} again (first on line "
                                     f"{line_of[point]})")
            if ratio <= 0:
                raise SpreadError(f"{path} line {n}: ratio {ratio} at {label(point)} is not "
                                     "positive")
            if current <= 0:
                raise SpreadError(f"{path} line {n}: current_ua {current} at {label(point)} is "
                                     "not positive")
            line_of[point] = n
            ratios[point] = ratio
            currents[point] = current

        spread = cls(ratios, path, currents)

        # each ratio against its own current
        nominal = currents[NOMINAL]
        for point, current in currents.items():
            if abs(ratios[point] - current / nominal) > AGREEMENT * ratios[point]:
                raise SpreadError(f"{path} line {line_of[point]}: ratio {ratios[point]} at "
                                     f"{label(point)} is not current_ua over the nominal "
                                     f"current_ua ({current / nominal:.5f})")
        return spread

    @classmethod
    def ideal(cls):
        """The ideal reference of the benches: every ratio is 1."""
        return cls({p: 1.0 for p in POINTS}, "the ideal reference")

    @classmethod
    def from_dict(cls, ratios, fill=None):
        """A spread from {(corner, vdd, t): ratio}, for tests. Points left out take fill, if given."""
        source = "a table from a dict"
        given = {}
        for key, ratio in ratios.items():
            point = on_grid(*key)
            if point is None:
                raise SpreadError(f"{source}: point {key} is not on the grid of the table")
            if point in given:
                raise SpreadError(f"{source}: {label(point)} twice")
            given[point] = ratio
        full = {} if fill is None else {p: fill for p in POINTS}
        return cls({**full, **given}, source)

    def ratio(self, corner, vdd, t) -> float:
        """The ratio at a corner (tt or mos_tt), VDD (V) and T (C) of the grid; nothing between."""
        point = on_grid(corner, vdd, t)
        if point is None:
            raise SpreadError(f"{self.source}: no point {corner} {vdd:g} V {t:g} C (the table "
                                 f"holds {'/'.join(CORNERS)} at "
                                 f"{', '.join(f'{v:.2f}' for v in VDDS)} V and "
                                 f"{', '.join(f'{x:g}' for x in TEMPS)} C)")
        return self._ratios[point]

    def points(self):
        """{(corner, vdd, t): ratio} at the 27 points."""
        return dict(self._ratios)


def _number(path, n, name, text):
    try:
        x = float(text)
    except ValueError:
        raise SpreadError(f"{path} line {n}: {name} {text.strip()!r} is not a number") from None
    if not math.isfinite(x):
        raise SpreadError(f"{path} line {n}: {name} {text.strip()!r} is not finite")
    return x
