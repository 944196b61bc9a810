"""Cell generators; each draws one cell from a design point."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def standalone(cell, argv):
    """python layout/cells/CELL.py DESIGN.yaml [OUT_DIR], the same as
    `regora layout DESIGN.yaml --out OUT_DIR --cells CELL`."""
    from regora import cli
    if len(argv) not in (2, 3):
        print(f"usage: {cell}.py DESIGN.yaml [OUT_DIR]", file=sys.stderr)
        return 2
    out = argv[2] if len(argv) == 3 else os.path.join(ROOT, "build", "gds")
    cli.main(["layout", argv[1], "--out", out, "--cells", cell])
    return 0
