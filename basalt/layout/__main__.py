from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from . import CELLS
from .netlist import NetlistError
from .primitives import LayoutError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m basalt.layout", description="Draw cells from their netlists into GDS.")
    parser.add_argument("cells", nargs="+", choices=CELLS, metavar="CELL", help=f"one of {', '.join(CELLS)}")
    parser.add_argument("--netlist", help="the cell's netlist (default cells/CELL.spice); one cell only")
    parser.add_argument("--out", help="the GDS to write (default build/gds/CELL.gds); one cell only")
    args = parser.parse_args(argv)
    if (args.netlist or args.out) and len(args.cells) > 1:
        parser.error("--netlist and --out take one cell")
    for name in args.cells:
        module = importlib.import_module(f".{name}", __package__)
        netlist = Path(args.netlist or f"cells/{name}.spice")
        out = Path(args.out or f"build/gds/{name}.gds")
        try:
            written = module.write(netlist, out)
        except (NetlistError, LayoutError) as error:
            print(f"basalt.layout: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
