"""The table check's own helpers: the worst error and the order of a row's columns."""
from __future__ import annotations

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies", "tables"))

import check  # noqa: E402


def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = (0.5, 0.13, 0.010, 0.0, 0.0), (0.15, 2.0, -0.030, 0.0, 0.0)
    assert check._worst([small, large], 2) == "-3.0 % (0.15/2)"
    assert check._worst([large, small], 2) == "-3.0 % (0.15/2)"


def test_row_follows_the_columns_not_the_measuring_order():
    errors = {"cgate": 1.02, "id_low": 1.08, "id": 0.99, "gm": 1.00}
    assert check.row("nmos | 0.14", errors, check.LENGTH_COLUMNS) == \
        "| nmos | 0.14 | -1.0 % | +0.0 % | +2.0 % | +8.0 % |"


def test_row_without_a_column_fails():
    with pytest.raises(KeyError):
        check.row("nmos | 0.14", {"id": 1.0}, check.LENGTH_COLUMNS)
