import argparse
import json
import sys
from pathlib import Path

from . import corners, kit, netlist, spec, spice
from .sizing import bias

FAILURES = (spec.SpecError, bias.SizingError, spice.SimulationError, kit.KitError, corners.CornerError,
            netlist.NetlistError, FileNotFoundError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="basalt")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells from a specification file")
    size.add_argument("spec")
    size.add_argument("--out", default="build/stup")
    views = commands.add_parser("netlist", help="write cell netlists and benches from the sizes")
    views.add_argument("--sizes", default="build/stup/sizes.json")
    views.add_argument("--cells", default="build/cells")
    views.add_argument("--benches", default="build/benches")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except FAILURES as error:
        print(f"basalt {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


def run(arguments):
    if arguments.command == "size":
        folder = Path(arguments.out)
        sizes, report = bias.size(spec.load(arguments.spec), folder / "runs")
        (folder / "sizes.json").write_text(json.dumps({"bias": sizes, "bias_report": report}, indent=1) + "\n")
    elif arguments.command == "netlist":
        for path in netlist.write(arguments.sizes, arguments.cells, arguments.benches):
            print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
