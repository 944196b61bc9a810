"""Plots of the device tables for doc/tables.md: gm/ID against current density, and the PMOS
load's triode conductance against VSG, at the five corners.

    .venv/bin/python studies/tables/plot.py      (needs build/tables from `make tables`)
"""
from __future__ import annotations

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from regora import tables  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DOC = os.path.join(ROOT, "doc")
COMMAND = "python studies/tables/plot.py"
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
VDS = 0.6
LENGTHS = (0.13, 0.5)
LOAD_L = 0.5
SWINGS = (0.2, 0.4)


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "no commit"
    return head + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def stamp(fig):
    fig.text(0.01, 0.01, f"{COMMAND} at {commit()}", fontsize=6, color="0.4")


def gm_id():
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=110, sharey=True)
    vgs = tables.GRID["vgs"][0][5:]
    for ax, device in zip(axes, tables.DEVICES):
        for corner in CORNERS:
            t = tables.Table(device, corner)
            for l, style in zip(LENGTHS, ("-", "--")):
                density = t.id_w(vgs, VDS, l)
                ax.semilogx(density * 1e6, t.gm_id(vgs, VDS, l), style, lw=1,
                            color=f"C{CORNERS.index(corner)}",
                            label=f"{corner[4:]}" if l == LENGTHS[0] else None)
        ax.set_title(f"{device}, |VDS| {VDS} V, 27 C", fontsize=8)
        ax.set_xlabel("id/W (uA/um)", fontsize=8)
        ax.grid(True, which="both", lw=0.3)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("gm/ID (1/V)", fontsize=8)
    axes[0].legend(fontsize=7, title=f"L {LENGTHS[0]} um solid, {LENGTHS[1]} um dashed",
                   title_fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(fig)
    path = os.path.join(DOC, "tables_gmid.png")
    fig.savefig(path)
    return path


def triode():
    fig, ax = plt.subplots(figsize=(4.6, 3.0), dpi=110)
    vsg = tables.GRID["vgs"][0][15:]
    for corner in CORNERS:
        t = tables.Table("sg13_lv_pmos", corner)
        for swing, style in zip(SWINGS, ("-", "--")):
            g = tables.triode_conductance(t, vsg, swing, LOAD_L)
            ax.plot(vsg, g * 1e6, style, lw=1, color=f"C{CORNERS.index(corner)}",
                    label=corner[4:] if swing == SWINGS[0] else None)
    ax.set_title(f"sg13_lv_pmos load, L {LOAD_L} um, 27 C: I/VSD per um", fontsize=8)
    ax.set_xlabel("VSG = VDD - vg (V)", fontsize=8)
    ax.set_ylabel("I/VSD (uS/um)", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7, title=f"swing {SWINGS[0]} V solid, {SWINGS[1]} V dashed", title_fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    stamp(fig)
    path = os.path.join(DOC, "tables_triode.png")
    fig.savefig(path)
    return path


if __name__ == "__main__":
    try:
        for p in (gm_id(), triode()):
            print(f"plot: wrote {p}")
    except tables.TablesError as e:
        sys.exit(f"plot: {e}")
