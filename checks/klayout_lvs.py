"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on one of our own cells.

run_lvs.py exits 0 on a mismatch, because it only looks for a report file, so we judge its exit
code and the deck's own log together.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")

# the deck's own words, as its logger writes them
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
END = "LVS Total Run time "
HEADER = "# Logfile created on "
LOG_LINE = re.compile(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (.*)")

# kit MOS models that the deck's reader builds only from M lines
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# everything run_lvs.py and this check leave in a run folder
RUN_FILES = re.compile(r".*\.(log|lvsdb|spice|out)|.*_extracted\.cir")

PASS, MISMATCHED, CANT_RUN = 0, 1, 2


class CantRun(Exception):
    """The deck can't be run or judged: str() is the one line shown."""


def judge(returncode, log_path):
    """(code, reason) for one run of run_lvs.py from its exit code and the deck's log."""
    if returncode != 0:
        return CANT_RUN, f"run_lvs.py exited {returncode}"
    if not os.path.isfile(log_path):
        return CANT_RUN, f"no deck log {log_path}"
    with open(log_path, errors="replace") as f:
        text = f.read()
    if not text:
        return CANT_RUN, f"empty deck log {log_path}"
    if not text.endswith("\n"):
        return CANT_RUN, f"deck log {log_path} ends in the middle of a line"

    lines = text.split("\n")[:-1]
    if not lines[0].startswith(HEADER):
        return CANT_RUN, f"deck log {log_path} does not start with the logger's header"
    messages = []
    for number, line in enumerate(lines[1:], start=2):
        found = LOG_LINE.fullmatch(line)
        if not found:
            return CANT_RUN, f"deck log {log_path} line {number} unparsed: {line[:60]!r}"
        messages.append(found.group(1))

    verdicts = [m for m in messages if m in (MATCH, MISMATCH)]
    if not verdicts:
        return CANT_RUN, f"no verdict in deck log {log_path}"
    if len(verdicts) > 1:
        return CANT_RUN, f"{len(verdicts)} verdicts in deck log {log_path}"
    if not messages[-1].startswith(END):
        return CANT_RUN, f"deck log {log_path} stops before the deck's run time line"
    if verdicts[0] == MISMATCH:
        return MISMATCHED, "netlists don't match"
    return PASS, "netlists match"


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def prepare_netlist(cell, netlist_path, out_path):
    """Write the reference netlist in the form the deck reads: the deck's reader builds a kit
    MOS only from an M line, and an X line to a kit model would become an empty subcircuit, so
    the device would silently drop out of the reference."""
    if not os.path.isfile(netlist_path):
        raise CantRun(f"no netlist {netlist_path}")
    with open(netlist_path, errors="replace") as f:
        lines = logical_lines(f.read())

    subckts = {ln.split()[1].lower() for ln in lines
               if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    if cell.lower() not in subckts:
        raise CantRun(f"{netlist_path} has no .subckt {cell}")

    body = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            model = [w for w in words[1:] if "=" not in w]
            model = model[-1].lower() if len(model) > 1 else ""
            if model in KIT_MOS:
                line = "M" + line
            elif model not in subckts:
                raise CantRun(f"{netlist_path}: {words[0]} calls {model or 'nothing'}, "
                              "neither a kit MOS nor a subcircuit of the file")
        body.append(line)

    with open(out_path, "w") as f:
        f.write(f"* Written by checks/klayout_lvs.py from {netlist_path}: kit MOS instances as M lines.\n")
        f.write("\n".join(body) + "\n")


def empty_run_dir(run_dir):
    # Refuse a folder that holds anything an LVS run would not write, so that a wrong
    # --run-dir can't wipe out other work.
    if os.path.isdir(run_dir):
        for name in sorted(os.listdir(run_dir)):
            path = os.path.join(run_dir, name)
            if os.path.isdir(path) or not RUN_FILES.fullmatch(name):
                raise CantRun(f"won't empty {run_dir}: it holds {name}, which no LVS run writes")
        shutil.rmtree(run_dir)
    elif os.path.exists(run_dir):
        raise CantRun(f"run folder {run_dir} is not a folder")
    os.makedirs(run_dir)


def unmatched(lvsdb_path, limit=3):
    """Short descriptions of the devices the comparison left unpaired or unequal, or failing
    those, of the unmatched nets."""
    def describe(device):
        cls = device.device_class()
        values = " ".join(f"{p.name}={device.parameter(p.name):g}"
                          for p in cls.parameter_definitions() if p.name in ("W", "L"))
        nets = " ".join(f"{t.name}={device.net_for_terminal(t.id()).expanded_name()}"
                        if device.net_for_terminal(t.id()) else f"{t.name}=open"
                        for t in cls.terminal_definitions())
        return f"{device.expanded_name()} {cls.name} {values} {nets}"

    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb_path)
    xref = lvs.xref()
    found = []
    for pair in xref.each_circuit_pair():
        circuit = (pair.first() or pair.second()).name
        for devices in xref.each_device_pair(pair):
            # a device paired by its nets but unequal in W or L is a match with warning
            if devices.status() == db.NetlistCrossReference.Match:
                continue
            layout, schematic = devices.first(), devices.second()
            sides = []
            if layout:
                sides.append("layout " + describe(layout))
            if schematic:
                sides.append("schematic " + describe(schematic))
            if not (layout and schematic):
                sides.append("unpaired")
            found.append(f"in {circuit}, " + " / ".join(sides))
    if not found:
        for pair in xref.each_circuit_pair():
            circuit = (pair.first() or pair.second()).name
            found += [f"in {circuit}, net {(n.first() or n.second()).expanded_name()}"
                      for n in xref.each_net_pair(pair)
                      if n.status() != db.NetlistCrossReference.Match]
    more = f" and {len(found) - limit} more" if len(found) > limit else ""
    return "; ".join(found[:limit]) + more


def run(cell, gds, netlist, run_dir, pdk_root, pdk, python=None):
    """(code, one line) for the kit deck on one cell."""
    deck = os.path.join(pdk_root, pdk, DECK)
    try:
        if not os.path.isfile(deck):
            raise CantRun(f"no kit LVS script {deck}")
        if not os.path.isfile(gds):
            raise CantRun(f"no GDS {gds} (make gds)")
        if not os.path.isfile(netlist):
            raise CantRun(f"no netlist {netlist}")
        empty_run_dir(run_dir)
        reference = os.path.join(run_dir, f"{cell}.spice")
        prepare_netlist(cell, netlist, reference)
    except CantRun as e:
        return CANT_RUN, f"{cell}: {e}"

    # run_lvs.py names its log and report after the GDS file, up to the first dot
    stem = os.path.basename(gds).split(".")[0]
    log_path = os.path.join(run_dir, f"{stem}.log")
    command = [python or os.environ.get("PYTHON_EXE") or sys.executable, deck,
               f"--layout={os.path.abspath(gds)}", f"--netlist={os.path.abspath(reference)}",
               f"--run_dir={os.path.abspath(run_dir)}", f"--topcell={cell}", "--run_mode=deep"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as out:
        try:
            returncode = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                        cwd=run_dir, env=env).returncode
        except OSError as e:
            return CANT_RUN, f"{cell}: run_lvs.py can't be started ({e})"
    seconds = time.monotonic() - started

    code, reason = judge(returncode, log_path)
    if returncode != 0:
        with open(os.path.join(run_dir, "run_lvs.out"), errors="replace") as f:
            errors = [ln.strip() for ln in f if ln.startswith("ERROR:")]
        reason += f" ({errors[0]})" if errors else " (see run_lvs.out)"
    if code == MISMATCHED:
        try:
            detail = unmatched(os.path.join(run_dir, f"{stem}.lvsdb"))
        except Exception as e:
            detail = f"report unreadable ({type(e).__name__})"
        if detail:
            reason += f" ({detail})"
    inside = os.path.commonpath([run_dir, ROOT]) == ROOT
    where = os.path.relpath(run_dir, ROOT) if inside else run_dir
    return code, f"{cell}: {reason}; kit deck, deep mode, {seconds:.1f} s, in {where}"


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m checks.klayout_lvs",
                                description=__doc__.splitlines()[0],
                                epilog="Exit 0 on a clean match, 1 on a mismatch, 2 when the deck "
                                       "can't run or its log can't be judged.")
    p.add_argument("cell")
    p.add_argument("--gds", help="default build/gds/CELL.gds")
    p.add_argument("--netlist", help="default netlist/CELL.spice")
    p.add_argument("--run-dir", help="default build/lvs_klayout/CELL")
    p.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    p.add_argument("--pdk", default="ihp-sg13g2")
    args = p.parse_args(argv)

    cell = args.cell
    gds = args.gds or os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    netlist = args.netlist or os.path.join(ROOT, "netlist", f"{cell}.spice")
    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "lvs_klayout", cell))

    code, line = run(cell, gds, netlist, run_dir, args.pdk_root, args.pdk)
    print(f"klayout_lvs: {line}", file=sys.stderr if code == CANT_RUN else sys.stdout)
    return code


if __name__ == "__main__":
    sys.exit(main())
