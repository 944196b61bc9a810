"""regora STEP DESIGN: the steps of the flow one by one.

Bad input (missing file, unknown key, a size below the kit's minimum) stops with one line
naming the file and the field, exit 2, and nothing written.
"""
from __future__ import annotations

import argparse
import os
import sys

from regora import design, spice, tables

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOT_BUILT = {
    "size": "Release 1 (the sizer) is not built yet",
    "netlist": "Release 1 (the jinja2 netlist writer) is not built yet",
    "report": "Release 1 (the 20-case report) is not built yet",
    "views": "Release 2 (views) is not built yet",
}


def _annotate(args):
    from regora import annotate
    d = design.load(args.design)
    for path in annotate.annotate(d, args.xschem):
        print(f"regora annotate: wrote {path}")


def _layout(args):
    import importlib
    d = design.load(args.design)
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    cells = args.cells or ["dcell"]
    built = []
    for cell in cells:
        if not os.path.isfile(os.path.join(ROOT, "layout", "cells", f"{cell}.py")):
            raise design.DesignError(f"layout/cells/{cell}.py: cell: no layout script for cell {cell}")
        built.append((cell, importlib.import_module(f"layout.cells.{cell}").build(d)))
    os.makedirs(args.out, exist_ok=True)
    for cell, ly in built:
        out = os.path.join(args.out, f"{cell}.gds")
        design.write_atomic(out, ly.write)
        print(f"regora layout: wrote {out}")


def _tables(args):
    for path in tables.main(args):
        print(f"regora tables: wrote {path}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="regora", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="step", required=True)
    a = sub.add_parser("annotate", help="write the design point's sizes into the xschem drawings")
    a.add_argument("design")
    a.add_argument("--xschem", default=os.path.join(ROOT, "xschem"))
    a.set_defaults(func=_annotate)
    lay = sub.add_parser("layout", help="draw the cells of a design point into GDS")
    lay.add_argument("design")
    lay.add_argument("--out", default=os.path.join(ROOT, "build", "gds"))
    lay.add_argument("--cells", nargs="*")
    lay.set_defaults(func=_layout)
    t = sub.add_parser("tables", help="device tables per cornerMOSlv corner (one ngspice run each)")
    t.add_argument("--devices", nargs="*", help="sg13_lv_nmos, sg13_lv_pmos (default both)")
    t.add_argument("--corners", nargs="*", help="sections of cornerMOSlv.lib (default all)")
    t.add_argument("--jobs", type=int, help="ngspice runs at once (default nproc)")
    t.add_argument("--out", default=os.path.join(ROOT, "build", "tables"))
    t.add_argument("--runs", default=os.path.join(ROOT, "build", "runs", "tables"))
    t.add_argument("--manifest", default=os.path.join(ROOT, "tables", "manifest.json"))
    t.add_argument("--reuse", action="store_true",
                   help="read the raw files already in the run folders; run no ngspice")
    t.set_defaults(func=_tables)
    for step, why in NOT_BUILT.items():
        s = sub.add_parser(step, help=f"not built yet: {why}")
        s.add_argument("design", nargs="?")
        s.set_defaults(func=lambda args, why=why: (print(f"regora {args.step}: {why}", file=sys.stderr),
                                                    sys.exit(3)))
    args = p.parse_args(argv)
    try:
        args.func(args)
    except (design.DesignError, tables.TablesError, spice.SpiceError) as e:
        print(f"regora {args.step}: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
