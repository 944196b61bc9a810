"""regora STEP DESIGN: the steps of the flow one by one.

Bad input (missing file, unknown key, a size below the kit's minimum) stops with one line
naming the file and the field, exit 2, and nothing written.
"""
from __future__ import annotations

import argparse
import os
import sys

from regora import design, frontend, model, spice, tables

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOT_BUILT = {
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


def _netlist(args):
    from regora import netlist
    d = design.load(args.design)
    out = args.out or os.path.join("netlist", d.name)
    command = f"regora netlist {args.design} --out {out}"
    for path in netlist.write(d, out, command, args.cells or netlist.CELLS):
        print(f"regora netlist: wrote {path}")


MODEL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# how the design file names the reference the sizer applied (the path alone would differ by clone)
REFERENCE_NAME = "tables/reference_spread.csv, the plain beta multiplier's measured spread"


def _model_options(args):
    """An option off its range stops `regora model` with one line naming it, before any output."""
    v_top = float(min(tables.GRID["vgs"][0][-1], tables.GRID["vds"][0][-1]))
    t_low, t_high = float(tables.GRID["t"][0][0]), float(tables.GRID["t"][0][-1])
    corners = MODEL_CORNERS + tuple(f"mos_{c}" for c in MODEL_CORNERS)
    why = None
    if args.steps < 2:
        why = f"--steps {args.steps}: want at least 2 (the two ends of the vctrl range)"
    elif args.corner is not None and args.corner not in corners:
        why = f"--corner {args.corner}: want one of {', '.join(MODEL_CORNERS)} (or mos_tt and its kin)"
    elif not 0 < args.vdd <= v_top:
        why = f"--vdd {args.vdd:g}: want above 0 up to {v_top:g} V (the device tables' voltage grid)"
    elif not t_low <= args.temp <= t_high:
        why = (f"--temp {args.temp:g}: want {t_low:g} to {t_high:g} C "
               f"(the device tables' temperature grid)")
    if why:
        print(f"regora model: {why}", file=sys.stderr)
        sys.exit(2)


def _model(args):
    _model_options(args)
    d = design.load(args.design)
    if args.wiring_ff is None:
        from regora import wiring
        try:
            args.wiring_ff = wiring.per_node(d) * 1e15
        except wiring.WiringError as e:
            raise wiring.WiringError(f"{e}; give --wiring-ff") from None
    m = model.Model(d, wiring_f=args.wiring_ff * 1e-15, margin=args.margin)
    points = [(args.corner, args.vdd, args.temp)] if args.corner else list(model.DECIDING_POINTS)
    print(f"{d.name}: {model.N_STAGES} stages, wiring {args.wiring_ff:g} fF a node, "
          f"loop gain at least {model.GAIN_MIN * (1 + args.margin):.3f}")
    front = d.has_ctrl
    inputs = f"{'vctrl':>6} {'vr':>6} {'vg':>6}" if front else f"{'vg':>6}"
    print(f"{'corner':7} {'vdd':>5} {'T':>5} {inputs} {'f MHz':>8} {'form':15} "
          f"{'regime':19} {'swing':>6} {'gain':>6} {'CL fF':>6} {'ring uA':>8} {'idd uA':>7}")
    for corner, vdd, temp in points:
        for p in m.steps(corner, vdd, temp, args.steps, args.res):
            f = f"{p.f / 1e6:8.1f}" if p.live else f"{'dead':>8}"
            at = f"{p.vctrl:6.3f} {p.vr:6.3f} {p.vg:6.3f}" if front else f"{p.vg:6.3f}"
            print(f"{p.corner:7} {vdd:5.2f} {temp:5g} {at} {f} {p.form:15} {p.regime:19} "
                  f"{p.swing:6.3f} {p.gain:6.2f} {p.cl * 1e15:6.1f} "
                  f"{p.idd_parts['ring'] * 1e6:8.1f} {p.idd * 1e6:7.1f}")


def _size(args):
    from regora import reference, search, signoff_files, spec, wiring
    if args.trials < 1:
        raise spec.SpecError(f"--trials {args.trials}: want at least 1")
    s = spec.load(args.spec)
    out = args.out or os.path.join("designs", f"{s.name}.yaml")
    spread = reference.Spread.load()
    command = f"regora size {args.spec} --trials {args.trials} --seed {args.seed}"
    # a sign-off file that must not be overwritten stops the run before the search
    signoff_files.plan(s, command, args.signoff)
    tty = sys.stderr.isatty()

    def progress(done, trials, best, met):
        if tty or done % 50 == 0 or done == trials:
            state = "none scored" if best is None else f"best {best:.3f}" + (" mA" if met else " (misses)")
            start = "\r" if tty else ""
            print(f"{start}regora size: {done}/{trials} trials, {state}",
                  end="" if tty and done < trials else "\n", file=sys.stderr, flush=True)

    result = search.size(s, args.trials, args.seed, reference=spread, wiring=wiring.per_node,
                         progress=progress)
    pruned = ", ".join(f"{n} {cause}" for cause, n in result.pruned.items())
    print(f"regora size: {result.met} of {args.trials} trials met {args.spec}; pruned: {pruned}", flush=True)
    if not result.verdict.met:
        raise search.SearchError(f"{args.spec}: no trial met the specification; nearest "
                                 f"(trial {result.best_trial}): {search.nearest(result)}")
    text = search.render(result, command, wiring.per_node(result.design) * 1e15, REFERENCE_NAME)
    files = signoff_files.plan(s, command, args.signoff)
    design.write_atomic(out, text)
    print(f"regora size: wrote {out} (trial {result.best_trial}, "
          f"{result.verdict.idd_fmax * 1e3:.3f} mA at fmax)")
    for path, body in files:
        design.write_atomic(path, body)
        print(f"regora size: wrote {path}")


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
    mo = sub.add_parser("model", help="the ring's f, swing, loop gain and current from the tables")
    mo.add_argument("design")
    mo.add_argument("--corner", help="tt, ss, ff, sf or fs (default the five deciding points)")
    mo.add_argument("--vdd", type=float, default=1.2)
    mo.add_argument("--temp", type=float, default=27.0)
    mo.add_argument("--steps", type=int, default=3, help="equal steps of vctrl over the range")
    mo.add_argument("--res", choices=("typ", "bcs", "wcs"), default="typ",
                    help="rppd corner of the control path's resistor")
    mo.add_argument("--wiring-ff", type=float, default=None,
                    help="wiring a ring node (fF; default the fit on extracted rings for these sizes)")
    mo.add_argument("--margin", type=float, default=0.0, help="loop-gain margin (0.2 is 20 %%)")
    mo.set_defaults(func=_model)
    ne = sub.add_parser("netlist", help="write a design point's cells as SPICE (jinja2 templates)")
    ne.add_argument("design")
    ne.add_argument("--out", help="folder (default netlist/NAME)")
    ne.add_argument("--cells", nargs="*", help="dcell, ring, ctrl (default every cell the design has)")
    ne.set_defaults(func=_netlist)
    si = sub.add_parser("size", help="size a design point for a specification (optuna over the model)")
    si.add_argument("spec")
    si.add_argument("--trials", type=int, default=400)
    si.add_argument("--seed", type=int, default=1)
    si.add_argument("--out", help="design file (default designs/NAME.yaml)")
    si.add_argument("--signoff", default="signoff",
                    help="folder of the sign-off files NAME.toml and NAME.limits.toml (default signoff)")
    si.set_defaults(func=_size)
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
    from regora import reference, search, spec, wiring
    try:
        args.func(args)
    except (design.DesignError, tables.TablesError, tables.OffGrid, spice.SpiceError,
            model.ModelError, frontend.FrontEndError, spec.SpecError, search.SearchError,
            reference.SpreadError, wiring.WiringError) as e:
        print(f"regora {args.step}: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
